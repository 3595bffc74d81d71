# Arrival-by-arrival comparison
# Times are in seconds throughout; the model's output gives them in ns and is scaled on reading.

namespace eval arrivals {
    variable number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Attribution windows of the count judge
    variable arrival_before_s 0.3e-9
    variable arrival_after_s 0.05e-9
    variable attribution_s 10e-9
}

proc arrivals::is_number {text} {
    variable number_pattern
    return [regexp "^$number_pattern\$" $text]
}

proc arrivals::ns {t} {
    return [format %.3f [expr {$t * 1e9}]]
}

# Read the replay record
# Returns a dict of the gate's state at the start, its edges as {time state} and the arrival times.
proc arrivals::read_record {text} {
    set headers 0
    set gate {}
    set times {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words keyword first second
        if {$keyword eq "record" && [llength $words] >= 2} {
            incr headers
        } elseif {$keyword eq "gate" && [llength $words] == 3 && $first in {open close}
                && [is_number $second] && $second >= 0} {
            lappend gate [list [expr {double($second)}] $first]
        } elseif {$keyword eq "arrival" && [llength $words] == 3 && [is_number $first] && $first >= 0
                && $second eq "photon"} {
            lappend times [expr {double($first)}]
        } else {
            error "record line $number cannot be read: $line"
        }
    }
    if {$headers != 1} {
        error "the record has $headers header lines, not one"
    }
    if {[llength $gate] == 0 || [lindex $gate 0 0] != 0} {
        error "the record does not give the gate at time 0"
    }
    if {[llength $times] == 0} {
        error "the record has no arrival"
    }

    # Check order
    set initial [lindex $gate 0 1]
    set state $initial
    set previous 0.0
    foreach edge [lrange $gate 1 end] {
        lassign $edge t next
        if {$t <= $previous || $next eq $state} {
            error "gate lines are not alternating edges in time order at [ns $t] ns"
        }
        set previous $t
        set state $next
    }
    set previous -1.0
    foreach t $times {
        if {$t <= $previous} {
            error "arrivals are not in time order at [ns $t] ns"
        }
        set previous $t
    }
    return [dict create gate_initial $initial gate [lrange $gate 1 end] arrivals $times]
}

# Read the transistors' waveform
# ngspice's wrdata with one time column; a repeated time point is skipped.
proc arrivals::read_wave {text} {
    variable number_pattern
    set lines [split [string trim $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] == 0 || [is_number [lindex $header 0]]} {
        error "the wave has no header line of vector names"
    }
    set columns [dict create]
    foreach name {time v(pulse) v(anode) v(fire)} {
        set index [lsearch -exact -all [string tolower $header] $name]
        if {[llength $index] != 1} {
            error "the wave has [llength $index] columns named $name, not one"
        }
        dict set columns $name [lindex $index 0]
    }
    set width [llength $header]
    set row_pattern "^$number_pattern[string repeat "\\s+$number_pattern" [expr {$width - 1}]]\$"
    set values [dict create]
    foreach name [dict keys $columns] {
        dict set values $name {}
    }
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {![regexp $row_pattern $line]} {
            error "wave line $number is not $width numbers: $line"
        }
        set fields [regexp -all -inline {\S+} $line]
        set t [lindex $fields [dict get $columns time]]
        if {$t < $previous} {
            error "wave time goes backward at line $number"
        }
        if {$t == $previous} {
            continue
        }
        set previous $t
        dict for {name index} $columns {
            dict lappend values $name [lindex $fields $index]
        }
    }
    if {[llength [dict get $values time]] < 2} {
        error "the wave has fewer than two rows"
    }
    return [dict create time [dict get $values time] pulse [dict get $values v(pulse)] \
        anode [dict get $values v(anode)] fire [dict get $values v(fire)]]
}

# Find threshold crossings
# Returns the rising and the falling crossings, each interpolated between samples.
proc arrivals::crossings {times values threshold} {
    set rising {}
    set falling {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$v0 < $threshold && $v >= $threshold} {
            lappend rising [expr {$t0 + ($threshold - $v0) * ($t - $t0) / ($v - $v0)}]
        } elseif {$v0 >= $threshold && $v < $threshold} {
            lappend falling [expr {$t0 + ($threshold - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return [list $rising $falling]
}

# Take firings, pulses and anode-back times from the waveform
# A pulse's dead time ends where the anode first falls below 10% of the excess bias after the pulse
# falls, as in the count judge.
proc arrivals::wave_events {wave vdd vex} {
    foreach {name value} [list vdd $vdd vex $vex] {
        if {![is_number $value] || $value <= 0} {
            error "$name must be a positive voltage: \"$value\""
        }
    }
    variable attribution_s
    set times [dict get $wave time]
    if {[lindex [dict get $wave fire] 0] >= 0.5 || [lindex [dict get $wave pulse] 0] >= $vdd / 2.0} {
        error "the wave starts with the SPAD firing or PULSE high"
    }
    set fires [lindex [crossings $times [dict get $wave fire] 0.5] 0]
    lassign [crossings $times [dict get $wave pulse] [expr {$vdd / 2.0}]] pulses pulse_falls
    set anode_falls [lindex [crossings $times [dict get $wave anode] [expr {0.1 * $vex}]] 1]
    set backs {}
    foreach fall $pulse_falls {
        foreach back $anode_falls {
            if {$back >= $fall} {
                if {$back <= $fall + $attribution_s} {
                    lappend backs $back
                }
                break
            }
        }
    }
    return [dict create fires $fires pulses $pulses backs $backs]
}

# Take the same events from the model's output
proc arrivals::model_events {text} {
    set fires {}
    set pulses {}
    set backs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [regexp {^- \S+:[0-9]+: Verilog \$finish$} $line]} {
            continue
        }
        lassign $words keyword first second third fourth
        if {$keyword eq "fire" && [llength $words] in {4 5} && [is_number $first] && $second eq "back"
                && [is_number $third] && $fourth in {"" held}} {
            lappend fires [expr {$first * 1e-9}]
            lappend backs [expr {$third * 1e-9}]
        } elseif {$keyword eq "pulse" && [llength $words] == 2 && [is_number $first]} {
            lappend pulses [expr {$first * 1e-9}]
        } elseif {[llength $words] == 3 && $first eq "=" && [regexp {^[a-z_]+$} $keyword]
                && [is_number $second]} {
            continue
        } else {
            error "model output line $number cannot be read: $line"
        }
    }
    if {[llength $fires] == 0} {
        error "the model output has no firing"
    }
    return [dict create fires $fires pulses $pulses backs $backs]
}

# Give each arrival its firing and pulses
# A firing belongs to the latest arrival from 0.05 ns after it to 0.3 ns before it, and a pulse to the
# latest firing up to 10 ns before it, as in the count judge. Returns one {fired pulses} a arrival
# and the firings and pulses that belong to none, as {time what}.
proc arrivals::outcomes {times events} {
    variable arrival_before_s
    variable arrival_after_s
    variable attribution_s
    set fired [lrepeat [llength $times] 0]
    set pulses [lrepeat [llength $times] {}]
    set strays {}
    set owners {}
    foreach f [dict get $events fires] {
        set owner -1
        set index 0
        foreach a $times {
            if {$a >= $f - $arrival_before_s && $a <= $f + $arrival_after_s} {
                set owner $index
            }
            incr index
        }
        if {$owner < 0} {
            lappend strays [list $f "firing with no arrival"]
        } else {
            lset fired $owner 1
        }
        lappend owners $owner
    }
    foreach p [dict get $events pulses] {
        set owner -1
        set found 0
        foreach f [dict get $events fires] firing_owner $owners {
            if {$f <= $p && $p - $f <= $attribution_s} {
                set owner $firing_owner
                set found 1
            }
        }
        if {!$found} {
            lappend strays [list $p "pulse with no firing"]
        } elseif {$owner >= 0} {
            lset pulses $owner [concat [lindex $pulses $owner] $p]
        }
    }
    set result {}
    foreach f $fired p $pulses {
        lappend result [list $f $p]
    }
    return [list $result $strays]
}

proc arrivals::describe {a outcome} {
    lassign $outcome fired pulses
    if {!$fired} {
        set text "no firing"
    } else {
        set text "fired"
    }
    if {[llength $pulses] == 0} {
        append text ", no pulse"
    } else {
        foreach p $pulses {
            append text ", pulse [format %.3f [expr {($p - $a) * 1e9}]] ns after"
        }
    }
    return $text
}

proc arrivals::near_any {times t margin} {
    foreach other $times {
        if {abs($other - $t) <= $margin} {
            return 1
        }
    }
    return 0
}

# Compare the two sides
# An arrival within the guard of a dead-time end on either side or of a gate edge is not judged.
# A judged arrival disagrees when it fired on one side only, gave a different number of pulses, or
# gave its pulse more than the tolerance apart. A firing or pulse that belongs to no arrival is a
# disagreement wherever it falls. Returns a dict of judged, not_judged and disagreements, each
# disagreement as {time text}.
proc arrivals::compare {record transistors model tolerance_s guard_s} {
    foreach {name value} [list tolerance_s $tolerance_s guard_s $guard_s] {
        if {![is_number $value] || $value <= 0} {
            error "$name must be a positive time: \"$value\""
        }
    }
    set times [dict get $record arrivals]
    lassign [outcomes $times $transistors] transistor_outcomes transistor_strays
    lassign [outcomes $times $model] model_outcomes model_strays
    set guarded [concat [dict get $transistors backs] [dict get $model backs]]
    foreach edge [dict get $record gate] {
        lappend guarded [lindex $edge 0]
    }

    set judged 0
    set not_judged 0
    set disagreements {}
    foreach a $times transistor $transistor_outcomes modelled $model_outcomes {
        if {[near_any $guarded $a $guard_s]} {
            incr not_judged
            continue
        }
        incr judged
        lassign $transistor transistor_fired transistor_pulses
        lassign $modelled model_fired model_pulses
        set agree [expr {$transistor_fired == $model_fired
            && [llength $transistor_pulses] == [llength $model_pulses]}]
        foreach p $transistor_pulses q $model_pulses {
            if {$agree && abs($p - $q) > $tolerance_s} {
                set agree 0
            }
        }
        if {!$agree} {
            lappend disagreements [list $a "arrival at [ns $a] ns: transistors [describe $a $transistor];\
                model [describe $a $modelled]"]
        }
    }
    foreach {side strays} [list transistors $transistor_strays model $model_strays] {
        foreach stray $strays {
            lassign $stray t what
            lappend disagreements [list $t "$side: $what at [ns $t] ns"]
        }
    }
    if {$judged < 0.5 * [llength $times]} {
        error "only $judged of [llength $times] arrivals are clear of dead-time ends and gate edges"
    }
    return [dict create judged $judged not_judged $not_judged \
        disagreements [lsort -real -index 0 $disagreements]]
}
