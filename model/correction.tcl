# Count-rate correction

namespace eval correction {
    namespace export real_value
    variable figure_names {counts elapsed_s firings photon_firings dark_firings afterpulse_firings
        dead_time_ns rearm_time_ns rate_hz dcr_hz p_ap}
}

# Check inputs
proc correction::real_value {name value {lowest positive}} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name is not a number: \"$value\""
    }
    set number [expr {double($value)}]
    if {$lowest eq "positive" && $number <= 0.0} {
        error "$name must be positive, got $value"
    }
    if {$lowest eq "zero" && $number < 0.0} {
        error "$name must not be negative, got $value"
    }
    return $number
}

proc correction::count_value {name value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "$name is not a positive count: \"$value\""
    }
    return $value
}

proc correction::probability {name value} {
    set number [real_value $name $value zero]
    if {$number >= 1.0} {
        error "$name must be below 1, got $value"
    }
    return $number
}

# Find the measured rate and live fraction
proc correction::live_fraction {counts elapsed_s tau_s} {
    set counts [count_value counts $counts]
    set elapsed [real_value elapsed_s $elapsed_s]
    set tau [real_value tau_s $tau_s]
    set measured [expr {$counts / $elapsed}]
    set live [expr {1.0 - $measured * $tau}]
    if {$live <= 0.0} {
        error [format "measured rate %.6g Hz times dead time %.6g s is %.6g, not below 1" \
            $measured $tau [expr {$measured * $tau}]]
    }
    return [list $measured $live]
}

# Estimate the photon rate
# A firing re-arms before its afterpulse window opens (30 to 80 ns), so a release finds the SPAD armed
# about as often as a photon does, the live fraction L = 1 - r tau. Firings then follow
# r = (n + dcr) L + p_ap r L, which gives n = r / L - p_ap r - dcr.
proc corrected_rate {counts elapsed_s tau_s p_ap dcr_hz} {
    lassign [correction::live_fraction $counts $elapsed_s $tau_s] measured live
    set afterpulse [correction::probability p_ap $p_ap]
    set dark [correction::real_value dcr_hz $dcr_hz zero]
    return [expr {$measured / $live - $afterpulse * $measured - $dark}]
}

proc rate_error_pct {corrected_hz rate_hz} {
    set corrected [correction::real_value corrected_hz $corrected_hz any]
    set input [correction::real_value rate_hz $rate_hz]
    return [expr {100.0 * ($corrected - $input) / $input}]
}

# Estimate the one-sigma error
# With the count fixed, the intervals are the dead time plus an exponential, whose coefficient of
# variation is the live fraction; so sigma(r) / r = L / sqrt(counts), carried through dn/dr. Without
# afterpulses and dark counts this is 1 / sqrt(counts) at any rate.
proc rate_sigma_pct {counts elapsed_s tau_s {p_ap 0} {dcr_hz 0}} {
    lassign [correction::live_fraction $counts $elapsed_s $tau_s] measured live
    set afterpulse [correction::probability p_ap $p_ap]
    set corrected [corrected_rate $counts $elapsed_s $tau_s $p_ap $dcr_hz]
    if {$corrected <= 0.0} {
        error [format "corrected rate %.6g Hz is not positive" $corrected]
    }
    set slope [expr {1.0 / ($live * $live) - $afterpulse}]
    set sigma [expr {$slope * $measured * $live / sqrt($counts)}]
    return [expr {100.0 * $sigma / $corrected}]
}

# Pick the largest error magnitude
# Each point is a list that ends with its error in percent, such as {rate error}.
proc worst_error_pct {points} {
    if {[llength $points] == 0} {
        error "no points to compare"
    }
    set worst -1.0
    foreach point $points {
        if {[llength $point] == 0} {
            error "empty point in the list"
        }
        set error [correction::real_value error [lindex $point end] any]
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    return $worst
}

# Name a rate for a figure
proc rate_name {rate_hz} {
    set rate [correction::real_value rate_hz $rate_hz]
    foreach {scale unit} {1e9 ghz 1e6 mhz 1e3 khz 1.0 hz} {
        if {$rate >= $scale || $unit eq "hz"} {
            set text [string trimright [string trimright [format %.3f [expr {$rate / $scale}]] 0] .]
            return [string map {. p} $text]$unit
        }
    }
}

# Read the bench's figures
proc correction::read_figures {text} {
    variable figure_names
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $figure_names {
        if {![dict exists $figures $name]} {
            error "bench output has no $name"
        }
        if {$name in {counts firings photon_firings dark_firings afterpulse_firings}} {
            if {![regexp {^[0-9]+$} [dict get $figures $name]]} {
                error "bench figure $name is not a count: [dict get $figures $name]"
            }
        } else {
            real_value $name [dict get $figures $name] any
        }
    }
    return $figures
}

# Judge one bench point against its input rate
proc correction::judge_point {figures {tau_name dead_time_ns}} {
    set arguments [list [dict get $figures counts] [dict get $figures elapsed_s] \
        [expr {[dict get $figures $tau_name] * 1.0e-9}] [dict get $figures p_ap] [dict get $figures dcr_hz]]
    set corrected [corrected_rate {*}$arguments]
    return [dict create \
        corrected_hz $corrected \
        error_percent [rate_error_pct $corrected [dict get $figures rate_hz]] \
        sigma_percent [rate_sigma_pct {*}$arguments]]
}
