# Model parameters from block runs

namespace eval parameters {}

proc parameters::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name is not a positive number: \"$value\""
    }
    return $value
}

# Read the named figures of a deck's log
# A figure may stand more than once as 'name = number' on a line of its own (a measure's line and a
# print of it), but every line must give the same number.
proc parameters::read_deck_figures {text figures} {
    if {[llength $figures] == 0} {
        error "no figures asked for"
    }
    set values [dict create]
    foreach figure $figures {
        set found {}
        foreach {line value} [regexp -all -inline -line "^$figure\\s*=\\s*(\\S+)\\s*$" $text] {
            if {![string is double -strict $value]} {
                error "$figure is not a number: \"$value\""
            }
            lappend found $value
        }
        if {[llength $found] == 0} {
            error "the log has no line for $figure"
        }
        set first [lindex $found 0]
        foreach value $found {
            if {abs($value - $first) > 1e-6 * max(abs($first), 1e-30)} {
                error "the log gives $figure as both $first and $value"
            }
        }
        dict set values $figure $first
    }
    return $values
}

# Return RTH in kohm from VTH and ITH
proc parameters::threshold_resistance_kohm {vth_v ith_ua} {
    positive vth_v $vth_v
    positive ith_ua $ith_ua
    return [expr {$vth_v / $ith_ua * 1e3}]
}

# Return CH in pF
# The core's share is the charge that IR gives the ramp from DET to the crossing over VTH; the bias
# block's capacitance on the ramp line comes on top.
proc parameters::ramp_capacitance_pf {ir_ua t_h_ns vth_v line_ff} {
    positive ir_ua $ir_ua
    positive t_h_ns $t_h_ns
    positive vth_v $vth_v
    if {![string is double -strict $line_ff] || $line_ff < 0} {
        error "line_ff is not a capacitance: \"$line_ff\""
    }
    return [expr {$ir_ua * $t_h_ns / $vth_v * 1e-3 + $line_ff * 1e-3}]
}

# Return the model's dead time against the transistors' in percent
proc parameters::dead_time_error_pct {model_ns transistor_ns} {
    positive model_ns $model_ns
    positive transistor_ns $transistor_ns
    return [expr {100.0 * abs($model_ns - $transistor_ns) / $transistor_ns}]
}
