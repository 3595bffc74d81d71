# Model parameters from block runs
# The checks on each input are those of the count-rate correction, which is sourced first.

namespace eval parameters {
    namespace import ::correction::real_value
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
    return [expr {[real_value vth_v $vth_v] / [real_value ith_ua $ith_ua] * 1e3}]
}

# Return CH in pF
# The core's share is the charge that IR gives the ramp from DET to the crossing over VTH; the bias
# block's capacitance on the ramp line comes on top.
proc parameters::ramp_capacitance_pf {ir_ua t_h_ns vth_v line_ff} {
    set core [expr {[real_value ir_ua $ir_ua] * [real_value t_h_ns $t_h_ns] / [real_value vth_v $vth_v]}]
    return [expr {($core + [real_value line_ff $line_ff zero]) * 1e-3}]
}

# Return the model's dead time against the transistors' in percent
proc parameters::dead_time_error_pct {model_ns transistor_ns} {
    set model [real_value model_ns $model_ns]
    set transistor [real_value transistor_ns $transistor_ns]
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}
