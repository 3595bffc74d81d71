#!/usr/bin/env tclsh
# Count judge

package require Tcl 8.6

set attribution_ns 10.0
set window_before_ns 0.3
set window_after_ns 0.05
set coincidence_ns 0.05
set guard_ns 2.0
set longest_pulse_ns 50.0
set mark_threshold 0.5

proc fail {message} {
    puts stderr "judge_counts: $message"
    exit 1
}

proc report {message} {
    puts "judge_counts: $message"
    flush stdout
}

proc ns_text {t} {
    if {$t == Inf} {
        return never
    }
    return [format "%.3f ns" [expr {$t * 1e9}]]
}

proc is_number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {$text == $text && abs($text) < 1e30}]
}

# Options
set options [dict create --record {} --wave {} --vex {} --vdd 1.2]
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    if {![dict exists $options $option]} {
        fail "unknown option '$option'; use --record FILE --wave FILE --vex V \[--vdd V\]"
    }
    if {[llength $arguments] == 0} {
        fail "$option needs a value"
    }
    set arguments [lassign $arguments value]
    dict set options $option $value
}
foreach option {--record --wave --vex} {
    if {[dict get $options $option] eq ""} {
        fail "$option is required"
    }
}
foreach option {--vex --vdd} {
    set value [dict get $options $option]
    if {![is_number $value] || $value <= 0} {
        fail "$option must be a positive voltage: '$value'"
    }
}
set vex [dict get $options --vex]
set vdd [dict get $options --vdd]

# Read the record
proc read_record {path} {
    if {![file readable $path]} {
        fail "cannot read record $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set headers 0
    set arrivals {}
    set gate {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {![string is list $text]} {
            fail "record line $number cannot be parsed: $text"
        }
        set keyword [lindex $text 0]
        if {$keyword eq "record" && [llength $text] >= 2} {
            incr headers
        } elseif {$keyword eq "arrival" && [llength $text] == 3
                && [is_number [lindex $text 1]] && [lindex $text 1] >= 0
                && [lindex $text 2] in {photon dark}} {
            lappend arrivals [list [expr {double([lindex $text 1])}] [lindex $text 2]]
        } elseif {$keyword eq "gate" && [llength $text] == 3 && [lindex $text 1] in {open close}
                && [is_number [lindex $text 2]] && [lindex $text 2] >= 0} {
            lappend gate [list [expr {double([lindex $text 2])}] [lindex $text 1]]
        } else {
            fail "record line $number cannot be parsed: $text"
        }
    }
    if {$headers != 1} {
        fail "record $path has $headers header lines, expected one"
    }
    if {[llength $gate] == 0} {
        fail "record $path has no gate line"
    }

    # Check gate sequence
    # A gate line at time 0 gives the state at the start, otherwise the gate starts in the other state.
    lassign [lindex $gate 0] first_time first_state
    if {$first_time == 0} {
        set initial $first_state
        set gate [lrange $gate 1 end]
    } else {
        set initial [expr {$first_state eq "open" ? "close" : "open"}]
    }
    set state $initial
    set previous 0.0
    foreach edge $gate {
        lassign $edge t next
        if {$t <= $previous || $next eq $state} {
            fail "record $path: gate lines are not alternating edges in time order at $t s"
        }
        set previous $t
        set state $next
    }
    return [list [lsort -real -index 0 $arrivals] $initial $gate]
}

# Read the waveform
proc find_column {names pattern exclude} {
    set found {}
    set index 0
    foreach name $names {
        set lower [string tolower $name]
        if {[string first $pattern $lower] >= 0 && ($exclude eq "" || [string first $exclude $lower] < 0)} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] == 0} {
        fail "wave has no column for '$pattern' among: $names"
    }
    if {[llength $found] > 1} {
        fail "wave has more than one column for '$pattern': $names"
    }
    return [lindex $found 0]
}

proc read_wave {path} {
    if {![file readable $path]} {
        fail "cannot read wave $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header [string trim [lindex $lines 0]]
    if {$header eq "" || ![string is list $header] || [is_number [lindex $header 0]]} {
        fail "wave $path has no header line of vector names"
    }
    set width [llength $header]
    set time_column [lsearch -exact [string tolower $header] time]
    if {$time_column < 0} {
        fail "wave has no time column among: $header"
    }
    set columns [dict create time $time_column]
    dict set columns pulse [find_column $header pulse afterpulse]
    dict set columns anode [find_column $header anode ""]
    dict set columns fire [find_column $header fire ""]
    dict set columns afterpulse [find_column $header afterpulse ""]
    dict set columns ready [find_column $header ready ""]

    # Match each row against one pattern, which is faster than testing every field
    set number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set row_pattern "^$number_pattern"
    for {set i 1} {$i < $width} {incr i} {
        append row_pattern "\\s+$number_pattern"
    }
    append row_pattern {$}
    set keys [dict keys $columns]
    set indices [dict values $columns]
    foreach key $keys {
        set column($key) {}
    }
    set previous -Inf
    set rows 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set text [string trim $line]
        if {$text eq ""} {
            continue
        }
        if {![regexp $row_pattern $text]} {
            if {[catch {llength $text} count] || $count != $width} {
                fail "wave line $number does not have $width fields"
            }
            fail "wave line $number has a field that is not a number: $text"
        }
        set t [lindex $text $time_column]
        if {$t < $previous} {
            fail "wave time goes backward at line $number"
        }

        # Skip a repeated time point
        # ngspice can write one time point several times over, with the same values.
        if {$t == $previous} {
            continue
        }
        set previous $t
        foreach key $keys index $indices {
            lappend column($key) [lindex $text $index]
        }
        incr rows
    }
    if {$rows < 2} {
        fail "wave $path has fewer than two rows"
    }
    return [array get column]
}

# Threshold crossings
proc crossings {times values threshold} {
    set rising {}
    set falling {}
    set previous_value [lindex $values 0]
    set previous_time [lindex $times 0]
    set initial_high [expr {$previous_value >= $threshold}]
    foreach t [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous_value < $threshold && $value >= $threshold} {
            lappend rising [expr {$previous_time + ($threshold - $previous_value) * ($t - $previous_time) / ($value - $previous_value)}]
        } elseif {$previous_value >= $threshold && $value < $threshold} {
            lappend falling [expr {$previous_time + ($threshold - $previous_value) * ($t - $previous_time) / ($value - $previous_value)}]
        }
        set previous_value $value
        set previous_time $t
    }
    return [list $initial_high $rising $falling]
}

proc onsets {times values threshold} {
    lassign [crossings $times $values $threshold] initial_high rising
    if {$initial_high} {
        set rising [linsert $rising 0 [lindex $times 0]]
    }
    return $rising
}

proc first_index_at_or_after {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# First time below a level
proc first_below {times values start level limit} {
    set index [first_index_at_or_after $times $start]
    set previous_time $start
    set previous_value ""
    if {$index > 0} {
        set t0 [lindex $times [expr {$index - 1}]]
        set v0 [lindex $values [expr {$index - 1}]]
        set t1 [lindex $times $index]
        set v1 [lindex $values $index]
        if {$t1 ne "" && $t1 > $t0} {
            set v_start [expr {$v0 + ($v1 - $v0) * ($start - $t0) / ($t1 - $t0)}]
            if {$v_start < $level} {
                return $start
            }
            set previous_value $v_start
        }
    }
    set count [llength $times]
    for {} {$index < $count} {incr index} {
        set t [lindex $times $index]
        set value [lindex $values $index]
        if {$value < $level} {
            if {$previous_value eq "" || $previous_value == $value} {
                return $t
            }
            return [expr {$previous_time + ($level - $previous_value) * ($t - $previous_time) / ($value - $previous_value)}]
        }
        if {$t > $limit} {
            return ""
        }
        set previous_time $t
        set previous_value $value
    }
    return ""
}

proc gate_open_at {initial edges t} {
    set state $initial
    foreach edge $edges {
        lassign $edge edge_time next
        if {$edge_time > $t} {
            break
        }
        set state $next
    }
    return [expr {$state eq "open"}]
}

proc near_any {times t margin} {
    foreach other $times {
        if {abs($other - $t) <= $margin} {
            return 1
        }
    }
    return 0
}

# Inputs
lassign [read_record [dict get $options --record]] record_arrivals gate_initial gate_edges
set photons 0
set darks 0
foreach arrival $record_arrivals {
    if {[lindex $arrival 1] eq "photon"} {
        incr photons
    } else {
        incr darks
    }
}
report "record: $photons photon and $darks dark arrivals, [llength $gate_edges] gate edges, gate at start $gate_initial"

set wave [read_wave [dict get $options --wave]]
set times [dict get $wave time]
report "wave: [llength $times] rows from [ns_text [lindex $times 0]] to [ns_text [lindex $times end]]"

# Find edges
set ns 1e-9
set end_time [lindex $times end]
lassign [crossings $times [dict get $wave pulse] [expr {$vdd / 2}]] pulse_high_at_start pulse_rises pulse_falls
if {$pulse_high_at_start} {
    set pulse_rises [linsert $pulse_rises 0 [lindex $times 0]]
}
set pulses {}
foreach rise $pulse_rises {
    set fall $end_time
    foreach candidate $pulse_falls {
        if {$candidate > $rise} {
            set fall $candidate
            break
        }
    }
    lappend pulses [list $rise $fall]
}
set firings [onsets $times [dict get $wave fire] $mark_threshold]
set afterpulse_marks [onsets $times [dict get $wave afterpulse] $mark_threshold]
set ready_onsets [onsets $times [dict get $wave ready] [expr {$vdd / 2}]]
set ready_time [expr {[llength $ready_onsets] > 0 ? [lindex $ready_onsets 0] : Inf}]
report "wave: [llength $pulses] pulses, [llength $firings] firings, [llength $afterpulse_marks] afterpulse marks, READY at [ns_text $ready_time]"

set errors {}
proc add_error {t cause} {
    global errors
    lappend errors [list $t $cause]
}

# Attribute firings to arrivals
# Each arrival is a list of time, kind and the indices of its pulses.
set arrivals {}
foreach arrival $record_arrivals {
    lappend arrivals [list {*}$arrival {}]
}
set firing_arrival {}
set used_marks {}
foreach f $firings {
    set owner -1
    set index 0
    foreach mark $afterpulse_marks {
        if {abs($mark - $f) <= $coincidence_ns * $ns} {
            lappend arrivals [list $mark afterpulse {}]
            set owner [expr {[llength $arrivals] - 1}]
            lappend used_marks $index
            break
        }
        incr index
    }
    if {$owner < 0} {
        set index 0
        foreach arrival $record_arrivals {
            set a [lindex $arrival 0]
            if {$a >= $f - $window_before_ns * $ns && $a <= $f + $window_after_ns * $ns} {
                set owner $index
            }
            incr index
        }
    }
    if {$owner < 0} {
        add_error $f "firing with no arrival"
    }
    lappend firing_arrival $owner
}
set index 0
foreach mark $afterpulse_marks {
    if {$index ni $used_marks} {
        add_error $mark "afterpulse mark with no firing"
    }
    incr index
}

# Attribute pulses to firings
# Each pulse keeps the start and end of its dead window.
set windows {}
set pulse_index 0
set early_pulses 0
foreach pulse $pulses {
    lassign $pulse rise fall
    set firing -1
    set index 0
    foreach f $firings {
        if {$f > $rise} {
            break
        }
        if {$rise - $f <= $attribution_ns * $ns} {
            set firing $index
        }
        incr index
    }
    if {$rise < $ready_time} {
        add_error $rise "pulse before READY"
        incr early_pulses
    } elseif {$firing < 0} {
        add_error $rise "pulse with no firing"
    }

    # Bound the pulse width
    # A pulse stuck high would otherwise hide every later arrival inside its own dead window.
    if {$fall - $rise > $longest_pulse_ns * $ns} {
        add_error $rise "pulse longer than $longest_pulse_ns ns"
    }
    set owner -1
    set start $rise
    if {$firing >= 0} {
        set start [lindex $firings $firing]
        set owner [lindex $firing_arrival $firing]
        if {$owner >= 0} {
            lset arrivals $owner 2 [concat [lindex $arrivals $owner 2] $pulse_index]
        }
    }

    # Find the dead-time end
    set limit [expr {$fall + $attribution_ns * $ns}]
    set finish [first_below $times [dict get $wave anode] $fall [expr {0.1 * $vex}] $limit]
    foreach f $firings {
        if {$f > $fall} {
            if {$finish eq "" || $f < $finish} {
                set finish $f
            }
            break
        }
    }
    if {$finish eq "" || $finish > $limit} {
        set finish $limit
    }
    lappend windows [list $start $finish $owner]
    incr pulse_index
}

# Judge arrivals
set dead_ends {}
foreach window $windows {
    lappend dead_ends [lindex $window 1]
}
set gate_times {}
foreach edge $gate_edges {
    lappend gate_times [lindex $edge 0]
}

# READY's rise opens the channel as a gate edge does
# An arrival before READY is expected to give no pulse, and one within the guard of its rise is not judged.
if {$ready_time > [lindex $times 0]} {
    lappend gate_times $ready_time
}
set judged 0
set not_judged 0
set afterpulses 0
set index 0
foreach arrival $arrivals {
    lassign $arrival a kind pulse_list
    if {$kind eq "afterpulse"} {
        incr afterpulses
    }
    if {[near_any $dead_ends $a [expr {$guard_ns * $ns}]] || [near_any $gate_times $a [expr {$guard_ns * $ns}]]} {
        incr not_judged
        incr index
        continue
    }
    incr judged
    set dead 0
    foreach window $windows {
        lassign $window start finish owner
        if {$owner != $index && $start <= $a && $a < $finish} {
            set dead 1
            break
        }
    }
    set expected [expr {!$dead && $a >= $ready_time && [gate_open_at $gate_initial $gate_edges $a]}]
    set count [llength $pulse_list]
    if {$expected && $count != 1} {
        add_error $a "$kind arrival expected to count gave $count pulses"
    } elseif {!$expected && $count > 0} {
        add_error $a "$kind arrival expected to give no pulse gave $count pulses"
    }
    incr index
}

# Report
foreach error [lsort -real -index 0 $errors] {
    lassign $error t cause
    puts "error at [ns_text $t]: $cause"
}
puts "count_errors = [llength $errors]"
puts "arrivals = $photons"
puts "judged = $judged"
puts "not_judged = $not_judged"
puts "afterpulses = $afterpulses"
puts "pulses_before_ready = $early_pulses"
