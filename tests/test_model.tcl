#!/usr/bin/env tclsh
# Channel model and count-rate correction tests

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set bench [file join $root build model Vrate_bench]
set replay_bench [file join $root build model Vreplay_bench]
source [file join $root model correction.tcl]
source [file join $root model parameters.tcl]
source [file join $root model arrivals.tcl]
source [file join $root tests harness.tcl]

proc near {name script expected tolerance} {
    if {[catch {uplevel 1 [list expr $script]} got]} {
        result $name 0 "error: $got"
        return
    }
    set ok [expr {[string is double -strict $got] && abs($got - $expected) <= $tolerance}]
    result $name $ok "got $got, expected $expected within $tolerance"
}

proc refused {name script} {
    set failed [catch {uplevel 1 $script} message]
    result $name $failed "returned $message"
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc run_bench {arguments} {
    global bench
    return [run_command $bench {*}$arguments +verilator+quiet]
}

# Run one bench point and judge its corrected rate within 4 sigma
# Returns the bench's figures, or an empty dict when the run failed.
proc judged_point {label arguments} {
    lassign [run_bench $arguments] status output
    set ok [expr {$status == 0 && ![catch {correction::read_figures $output} figures]}]
    result "bench runs $label" $ok "exit $status: [string range $output 0 300]"
    if {!$ok} {
        return {}
    }
    if {[catch {correction::judge_point $figures} judged]} {
        set judged {error_percent 100.0 sigma_percent 0.0}
    }
    set error [dict get $judged error_percent]
    set sigma [dict get $judged sigma_percent]
    puts [format "      error %.3f %%, sigma %.3f %%" $error $sigma]
    result "corrected rate within 4 sigma, $label" [expr {abs($error) < 4.0 * $sigma}] \
        [format "error %.3f %%, sigma %.3f %%" $error $sigma]
    dict set figures output $output
    return $figures
}

puts "test_model: model parameters from block runs"

# Read a deck's log
set deck_log [read_text [file join $cases model_deck.txt]]
set deck_figures [parameters::read_deck_figures $deck_log {t_h_ns vth_v ir_ua}]
near "deck figure t_h_ns" {[dict get $deck_figures t_h_ns]} 20.20236 1e-9
near "deck figure given twice, same value" {[dict get $deck_figures vth_v]} 0.440942 1e-9
near "deck figure ir_ua, not the measure ir_a" {[dict get $deck_figures ir_ua]} 1.975605 1e-9
refused "deck figure missing" {parameters::read_deck_figures $deck_log {t_h_ns t_cmp_ns}}
refused "deck figure only with trailing words" {parameters::read_deck_figures $deck_log {ir_a}}
refused "deck figure garbled" {parameters::read_deck_figures [read_text [file join $cases model_deck_garbled.txt]] {ir_ua}}
refused "deck figure given twice, two values" {parameters::read_deck_figures [read_text [file join $cases model_deck_conflict.txt]] {vth_v}}
refused "no deck figures asked for" {parameters::read_deck_figures $deck_log {}}

# Derive RTH and CH
# 0.45 V over 2 uA is 225 kohm; 2 uA for 20 ns over 0.4 V is 100 fF, and 8 fF of line makes 108 fF.
near "RTH from VTH and ITH" {[parameters::threshold_resistance_kohm 0.45 2.0]} 225.0 1e-9
near "RTH halves with twice ITH" {[parameters::threshold_resistance_kohm 0.45 4.0]} 112.5 1e-9
near "CH of the core alone" {[parameters::ramp_capacitance_pf 2.0 20.0 0.4 0]} 0.100 1e-12
near "CH with the bias line" {[parameters::ramp_capacitance_pf 2.0 20.0 0.4 8.0]} 0.108 1e-12
near "CH doubles with twice the ramp time" {[parameters::ramp_capacitance_pf 2.0 40.0 0.4 0]} 0.200 1e-12
refused "RTH with no current" {parameters::threshold_resistance_kohm 0.45 0}
refused "RTH with a negative threshold" {parameters::threshold_resistance_kohm -0.45 2.0}
refused "CH with a garbled ramp time" {parameters::ramp_capacitance_pf 2.0 2x 0.4 0}
refused "CH with a negative line" {parameters::ramp_capacitance_pf 2.0 20.0 0.4 -1}

# Compare dead times
near "agreement, model long" {[parameters::dead_time_error_pct 26.25 25.0]} 5.0 1e-9
near "agreement, model short" {[parameters::dead_time_error_pct 23.75 25.0]} 5.0 1e-9
near "agreement against the transistors, not the model" {[parameters::dead_time_error_pct 25.0 20.0]} 25.0 1e-9
refused "agreement with no transistor figure" {parameters::dead_time_error_pct 25.0 {}}
refused "agreement with a zero model" {parameters::dead_time_error_pct 0 25.0}

puts "test_model: correction known answers"

# Check exact corrections
# 20,000 counts in 1 ms against 25 ns give r tau = 0.5, so the live fraction is one half.
near "dead time alone doubles the rate at half live" \
    {[corrected_rate 20000 1.0e-3 25e-9 0 0]} 40.0e6 1.0
near "afterpulses and dark counts come off the doubled rate" \
    {[corrected_rate 20000 1.0e-3 25e-9 0.01 1000]} 39.799e6 1.0
near "error against a higher input" {[rate_error_pct 40.0e6 50.0e6]} -20.0 1e-9
near "error against a lower input" {[rate_error_pct 40.0e6 32.0e6]} 25.0 1e-9
near "sigma at half live is one over root counts" \
    {[rate_sigma_pct 20000 1.0e-3 25e-9]} [expr {100.0 / sqrt(20000)}] 1e-6
near "sigma with afterpulses and dark counts" \
    {[rate_sigma_pct 20000 1.0e-3 25e-9 0.01 1000]} 0.708901 1e-5
near "sigma at low rate is one over root counts" {[rate_sigma_pct 10000 10.0 25e-9]} 1.0 1e-3

# Check the worst of several points
near "worst of a small then a large negative" {[worst_error_pct {{1e3 0.5} {1e6 -1.5}}]} 1.5 0
near "worst of a large negative then a small" {[worst_error_pct {{1e6 -1.5} {1e3 0.5}}]} 1.5 0
near "worst of a large positive then a small negative" {[worst_error_pct {1.2 -0.3 0.1}]} 1.2 0
near "worst of a small negative then a large positive" {[worst_error_pct {0.1 -0.3 1.2}]} 1.2 0

# Check figure names
foreach {rate name} {1e3 1khz 1e5 100khz 1e6 1mhz 3e6 3mhz 50e6 50mhz 2.5e6 2p5mhz 500 500hz} {
    set got [expr {[catch {rate_name $rate} text] ? "error: $text" : $text}]
    result "rate $rate is named $name" [expr {$got eq $name}] "got $got"
}

puts "test_model: correction refusals"

# Check refused inputs
refused "missing input" {corrected_rate 20000 1.0e-3 25e-9 0.01}
refused "garbled count" {corrected_rate 2e4 1.0e-3 25e-9 0.01 100}
refused "zero count" {corrected_rate 0 1.0e-3 25e-9 0.01 100}
refused "garbled time" {corrected_rate 20000 1.0.0 25e-9 0.01 100}
refused "empty time" {corrected_rate 20000 {} 25e-9 0.01 100}
refused "zero time" {corrected_rate 20000 0 25e-9 0.01 100}
refused "negative dead time" {corrected_rate 20000 1.0e-3 -25e-9 0.01 100}
refused "afterpulse probability of one" {corrected_rate 20000 1.0e-3 25e-9 1 100}
refused "negative dark rate" {corrected_rate 20000 1.0e-3 25e-9 0.01 -100}
refused "zero input rate" {rate_error_pct 40.0e6 0}
refused "garbled corrected rate" {rate_error_pct nan 40.0e6}
refused "r tau of one" {corrected_rate 40000 1.0e-3 25e-9 0 0}
refused "r tau above one" {corrected_rate 50000 1.0e-3 25e-9 0 0}
refused "empty list of errors" {worst_error_pct {}}
refused "garbled error in a list" {worst_error_pct {{1e3 0.5} {1e6 x}}}
refused "sigma of a rate that dark counts swamp" {rate_sigma_pct 100 1.0 25e-9 0 1000}
refused "name of a zero rate" {rate_name 0}

puts "test_model: bench figures"

# Read written figures
set written [file join $cases model_figures.txt]
near "figures give the exact corrected rate" \
    {[dict get [correction::judge_point [correction::read_figures [read_text $written]]] corrected_hz]} \
    39.799e6 1.0
near "figures give the exact error" \
    {[dict get [correction::judge_point [correction::read_figures [read_text $written]]] error_percent]} \
    -0.5025 1e-9
refused "figures without elapsed_s" {correction::read_figures [read_text [file join $cases model_figures_missing.txt]]}
refused "figures with a garbled elapsed_s" {correction::read_figures [read_text [file join $cases model_figures_garbled.txt]]}
refused "no figures at all" {correction::read_figures ""}

puts "test_model: bench runs"

# Check the bench's dead time
if {![file executable $bench]} {
    result "bench is built" 0 "no $bench; run make build/model/Vrate_bench"
} else {
    lassign [run_bench {+rate_hz=1e5 +counts=10}] status output
    set ok [expr {$status == 0 && ![catch {correction::read_figures $output} figures]}]
    result "bench runs a short point" $ok "exit $status: [string range $output 0 300]"
    if {$ok} {
        near "typical dead time sums its terms" {[dict get $figures dead_time_ns]} 24.555 1e-6
        near "typical re-arm comes 0.1 ns after the dead time" {[dict get $figures rearm_time_ns]} 24.655 1e-6
    }

    # Check the ramp equation
    lassign [run_bench {+rate_hz=1e5 +counts=10 +ch_pf=0.1884}] status output
    set ok [expr {$status == 0 && ![catch {correction::read_figures $output} figures]}]
    result "bench runs with double CH" $ok "exit $status"
    if {$ok} {
        near "double CH doubles t_h" {[dict get $figures dead_time_ns]} 45.750 1e-6
    }
    lassign [run_bench {+rate_hz=1e5 +counts=10 +ir_ua=4}] status output
    set ok [expr {$status == 0 && ![catch {correction::read_figures $output} figures]}]
    result "bench runs with double IR" $ok "exit $status"
    if {$ok} {
        near "double IR halves t_h" {[dict get $figures dead_time_ns]} 13.9575 1e-6
    }

    # Check refused plusargs
    foreach {name arguments} {
        "bench refuses a missing rate" {+counts=100}
        "bench refuses a missing count" {+rate_hz=1e6}
        "bench refuses a zero rate" {+rate_hz=0 +counts=100}
        "bench refuses a negative rate" {+rate_hz=-1e6 +counts=100}
        "bench refuses a garbled rate" {+rate_hz=1e6x +counts=100}
        "bench refuses a zero count" {+rate_hz=1e6 +counts=0}
        "bench refuses a garbled count" {+rate_hz=1e6 +counts=1e3}
        "bench refuses a garbled seed" {+rate_hz=1e6 +counts=100 +seed=x}
        "bench refuses a zero CH" {+rate_hz=1e6 +counts=100 +ch_pf=0}
    } {
        lassign [run_bench $arguments] status
        result $name [expr {$status != 0}] "exit $status"
    }

    # Check strong afterpulsing and dark counts
    # At p_ap 0.2 and a dark rate a tenth of the photon rate, a sign or a factor of 2 in either term
    # moves the corrected rate by 10% or more, against a sigma near 1.6%.
    set figures [judged_point "with strong afterpulsing" {+rate_hz=1e6 +counts=4000 +p_ap=0.2 +dcr_hz=1e5 +seed=5}]
    if {[dict size $figures] > 0} {
        set firings [dict get $figures firings]
        set live [expr {1.0 - [dict get $figures counts] / [dict get $figures elapsed_s]
            * [dict get $figures dead_time_ns] * 1.0e-9}]
        set expected [expr {0.2 * $firings * $live}]
        set afterpulses [dict get $figures afterpulse_firings]
        result "afterpulse firings near p_ap times live fraction" \
            [expr {abs($afterpulses - $expected) < 4.0 * sqrt($expected)}] \
            [format "%d against %.1f" $afterpulses $expected]
    }

    # Check a corrected point
    set point {+rate_hz=1e6 +counts=4000 +seed=20240611}
    set figures [judged_point "4000 counts at 1 MHz" $point]
    if {[dict size $figures] > 0} {
        set output [dict get $figures output]
        set sum [expr {[dict get $figures photon_firings] + [dict get $figures dark_firings]
            + [dict get $figures afterpulse_firings]}]
        result "firings split into their sources" [expr {$sum == [dict get $figures firings]}] \
            "$sum against [dict get $figures firings]"
        # Check the seed
        lassign [run_bench $point] status again
        result "same seed gives the same figures" [expr {$status == 0 && $again eq $output}] "exit $status"
        lassign [run_bench {+rate_hz=1e6 +counts=4000 +seed=7}] status other
        result "another seed gives other figures" [expr {$status == 0 && $other ne $output}] "exit $status"
    }
}

puts "test_model: arrival comparison"

# Read the hand-written pair
# The pair's arrivals at 60, 100 and 170 ns disagree (a count in the model alone, a pulse 1.52 ns
# late in the model, a firing without its pulse in the transistors), and the transistors give a
# pulse at 200 ns with no firing. The arrival at 46.5 ns would disagree but is 1 ns after a dead-time
# end, and the held one at 130 ns is 0.35 ns apart, inside the tolerance.
set pair_record [arrivals::read_record [read_text [file join $cases replay_pair.record.txt]]]
set pair_wave [arrivals::read_wave [read_text [file join $cases replay_pair.wave.txt]]]
set pair_transistors [arrivals::wave_events $pair_wave 1.2 2.0]
set pair_model [arrivals::model_events [read_text [file join $cases replay_pair.model.txt]]]
proc ns_list {times} {
    set text {}
    foreach t $times {
        lappend text [format %.3f [expr {$t * 1e9}]]
    }
    return $text
}
proc compared {record transistors model {tolerance 1e-9} {guard 2e-9}} {
    if {[catch {arrivals::compare $record $transistors $model $tolerance $guard} comparison]} {
        return [dict create judged -1 not_judged -1 disagreements [list [list 0 "error: $comparison"]]]
    }
    return $comparison
}
proc disagreement_times {comparison} {
    set times {}
    foreach disagreement [dict get $comparison disagreements] {
        lappend times [format %.3f [expr {[lindex $disagreement 0] * 1e9}]]
    }
    return $times
}
proc expect_list {name got expected} {
    result $name [expr {$got eq $expected}] "got {$got}, expected {$expected}"
}

expect_list "pair record arrivals" [ns_list [dict get $pair_record arrivals]] \
    {20.000 30.000 46.500 60.000 100.000 130.000 170.000}
expect_list "pair record gate" [list [dict get $pair_record gate_initial] \
    [ns_list [lmap edge [dict get $pair_record gate] {lindex $edge 0}]] \
    [lmap edge [dict get $pair_record gate] {lindex $edge 1}]] {close 10.000 open}
expect_list "transistor firings, one repeated row skipped" [ns_list [dict get $pair_transistors fires]] \
    {20.030 46.530 100.030 130.030 170.030}
expect_list "transistor pulses" [ns_list [dict get $pair_transistors pulses]] \
    {20.750 47.250 100.780 133.400 200.000}
expect_list "transistor dead-time ends, none without a falling pulse" \
    [ns_list [dict get $pair_transistors backs]] {45.500 71.500 125.500 158.500}
foreach {label back expected} {"anode back 9 ns after the pulse falls" 29 {29.000} \
        "anode back 11 ns after the pulse falls ends no dead time" 31 {}} {
    set text " time v(pulse) v(anode) v(fire)\n 0 0 0 0\n 1e-9 0 0 1\n 2e-9 1.2 2 1\n 19.99e-9 1.2 2 0\n"
    append text " 20.01e-9 0 2 0\n [expr {$back - 0.01}]e-9 0 0.4 0\n [expr {$back + 0.01}]e-9 0 0 0\n 40e-9 0 0 0\n"
    expect_list $label [ns_list [dict get [arrivals::wave_events [arrivals::read_wave $text] 1.2 2.0] backs]] $expected
}
set pulses [dict get [arrivals::wave_events $pair_wave 1 2] pulses]
result "a whole-volt vdd is halved as a real" [expr {[llength $pulses] == 5}] "got [ns_list $pulses]"
expect_list "model firings" [ns_list [dict get $pair_model fires]] {20.000 60.000 100.000 130.000 170.000}
expect_list "model pulses" [ns_list [dict get $pair_model pulses]] {20.700 60.750 102.300 133.750 170.750}
expect_list "model dead-time ends" [ns_list [dict get $pair_model backs]] {45.600 85.600 125.600 158.850 195.600}

set comparison [compared $pair_record $pair_transistors $pair_model]
expect_list "pair judged and not judged" [list [dict get $comparison judged] [dict get $comparison not_judged]] {6 1}
expect_list "pair disagrees at four times" [disagreement_times $comparison] {60.000 100.000 170.000 200.000}
set texts [lmap disagreement [dict get $comparison disagreements] {lindex $disagreement 1}]
expect_list "count in the model alone names each side" [lindex $texts 0] \
    "arrival at 60.000 ns: transistors no firing, no pulse; model fired, pulse 0.750 ns after"
expect_list "late pulse gives both times" [lindex $texts 1] \
    "arrival at 100.000 ns: transistors fired, pulse 0.780 ns after; model fired, pulse 2.300 ns after"
expect_list "stray pulse names its side" [lindex $texts 3] "transistors: pulse with no firing at 200.000 ns"

# Swap the sides
set swapped [compared $pair_record $pair_model $pair_transistors]
expect_list "swapped pair disagrees at the same times" [disagreement_times $swapped] {60.000 100.000 170.000 200.000}
set texts [lmap disagreement [dict get $swapped disagreements] {lindex $disagreement 1}]
expect_list "swapped, count in the transistors alone" [lindex $texts 0] \
    "arrival at 60.000 ns: transistors fired, pulse 0.750 ns after; model no firing, no pulse"
expect_list "swapped, stray pulse on the model side" [lindex $texts 3] "model: pulse with no firing at 200.000 ns"

# Shift one pulse
# The held arrival's model pulse is moved to either side of the transistors' pulse at 133.4 ns, by
# just over or just under the tolerance.
foreach {label pulse expected} {
    "model pulse 1.01 ns late" 134.41 5
    "model pulse 1.01 ns early" 132.39 5
    "model pulse 0.99 ns late" 134.39 4
    "model pulse 0.99 ns early" 132.41 4
} {
    set shifted $pair_model
    dict set shifted pulses [lreplace [dict get $pair_model pulses] 3 3 [expr {$pulse * 1e-9}]]
    set count [llength [dict get [compared $pair_record $pair_transistors $shifted] disagreements]]
    result "$label gives $expected disagreements" [expr {$count == $expected}] "got $count"
    set count [llength [dict get [compared $pair_record $shifted $pair_transistors] disagreements]]
    result "$label, sides swapped, gives $expected disagreements" [expr {$count == $expected}] "got $count"
}
set count [llength [dict get [compared $pair_record $pair_transistors $pair_model 0.3e-9] disagreements]]
result "a 0.3 ns tolerance also flags the held arrival" [expr {$count == 5}] "got $count"

# Move the guards
set comparison [compared $pair_record $pair_transistors $pair_model 1e-9 0.5e-9]
expect_list "a 0.5 ns guard judges the arrival at 46.5 ns" [disagreement_times $comparison] \
    {46.500 60.000 100.000 170.000 200.000}
set early_gate $pair_record
dict set early_gate gate {{19e-9 open}}
set comparison [compared $early_gate $pair_transistors $pair_model]
expect_list "a gate edge 1 ns before an arrival keeps it from being judged" \
    [list [dict get $comparison judged] [dict get $comparison not_judged]] {5 2}
set model_guard $pair_model
dict set model_guard backs [lreplace [dict get $pair_model backs] 2 2 128.5e-9]
set comparison [compared $pair_record $pair_transistors $model_guard]
expect_list "a model dead-time end 1.5 ns after an arrival keeps it from being judged" \
    [list [dict get $comparison judged] [dict get $comparison not_judged]] {5 2}

# Refuse broken inputs
refused "record with a garbled arrival" {arrivals::read_record [read_text [file join $cases replay_pair_garbled.record.txt]]}
refused "empty record" {arrivals::read_record ""}
refused "record with two headers" {arrivals::read_record "record a\nrecord b\ngate close 0\narrival 1e-8 photon"}
refused "record without the gate at time 0" {arrivals::read_record "record a\ngate open 1e-8\narrival 2e-8 photon"}
refused "record with a dark arrival" {arrivals::read_record "record a\ngate close 0\narrival 2e-8 dark"}
refused "record with arrivals out of order" {arrivals::read_record "record a\ngate close 0\narrival 2e-8 photon\narrival 1e-8 photon"}
refused "record with no arrival" {arrivals::read_record "record a\ngate close 0\ngate open 1e-8"}
refused "wave without a fire column" {arrivals::read_wave [read_text [file join $cases replay_pair_no_fire.wave.txt]]}
refused "wave with a garbled number" {arrivals::read_wave [read_text [file join $cases replay_pair_garbled.wave.txt]]}
refused "empty wave" {arrivals::read_wave ""}
refused "wave with time going back" {arrivals::read_wave " time v(pulse) v(anode) v(fire)\n 2e-9 0 0 0\n 1e-9 0 0 0"}
refused "wave events with a garbled vex" {arrivals::wave_events $pair_wave 1.2 2.0.0}
refused "wave events without vdd" {arrivals::wave_events $pair_wave {} 2.0}
refused "model output with a garbled line" {arrivals::model_events [read_text [file join $cases replay_pair_garbled.model.txt]]}
refused "model output with a garbled figure" {arrivals::model_events "fire 1.0 back 25.0\nfirings = x"}
refused "empty model output" {arrivals::model_events ""}
refused "comparison with no tolerance" {arrivals::compare $pair_record $pair_transistors $pair_model 0 2e-9}
refused "comparison with a garbled guard" {arrivals::compare $pair_record $pair_transistors $pair_model 1e-9 x}
refused "comparison that judges under half the arrivals" {arrivals::compare $pair_record $pair_transistors $pair_model 1e-9 50e-9}

puts "test_model: model replay"

proc run_replay {arguments} {
    global replay_bench
    return [run_command $replay_bench +gate_open_ns=100 +end_ns=400 +dcr_hz=0 +p_ap=0 {*}$arguments +verilator+quiet]
}

# Replay the held arrivals
# With the typical terms a firing at 200 ns re-arms at 224.655 ns and its recharge gate falls at
# 228.815 ns; the arrival at 226 ns is held and its DET comes 0.61 ns after that, its pulse 0.25 ns
# later.
proc replay_events {label arguments} {
    lassign [run_replay $arguments] status output
    set ok [expr {$status == 0 && ![catch {arrivals::model_events $output} events]}]
    result "replay runs $label" $ok "exit $status: [string range $output 0 300]"
    if {!$ok} {
        return [dict create fires {} pulses {} backs {}]
    }
    return $events
}
if {![file executable $replay_bench]} {
    result "replay bench is built" 0 "no $replay_bench; run make build/model/Vreplay_bench"
} else {
    set held [file join $cases replay_held.arrivals.txt]
    set late [file join $cases replay_late.arrivals.txt]
    set events [replay_events "with typical terms" [list +arrivals=$held]]
    expect_list "held replay firings skip the hold-off" [ns_list [dict get $events fires]] {200.000 226.000 300.000}
    expect_list "held replay pulses" [ns_list [dict get $events pulses]] {200.750 229.675 300.750}
    expect_list "held replay dead-time ends" [ns_list [dict get $events backs]] {224.555 253.480 324.555}
    set events [replay_events "without a tail" [list +arrivals=$held +t_tail_ns=0]]
    expect_list "no tail, no held pulse" [ns_list [dict get $events pulses]] {200.750 226.750 300.750}
    set events [replay_events "with a short release" [list +arrivals=$held +t_release_ns=0.1]]
    expect_list "a short release moves the held pulse" [ns_list [dict get $events pulses]] {200.750 229.165 300.750}
    set events [replay_events "with a late held firing" [list +arrivals=$late +t_release_ns=0.1]]
    expect_list "a held pulse never comes before t_det" [ns_list [dict get $events pulses]] {200.750 229.450}
    set events [replay_events "with PULSE at DET" [list +arrivals=$held +t_out_ns=0]]
    expect_list "t_out moves every pulse" [ns_list [dict get $events pulses]] {200.500 229.425 300.500}

    # Refuse broken replays
    foreach {name arguments} [list \
        "replay refuses a garbled arrival" [list +arrivals=[file join $cases replay_garbled.arrivals.txt]] \
        "replay refuses arrivals going back" [list +arrivals=[file join $cases replay_falling.arrivals.txt]] \
        "replay refuses a missing list" [list +arrivals=[file join $cases no_such.arrivals.txt]] \
        "replay refuses a list with a rate" [list +arrivals=$held +rate_hz=1e6] \
        "replay refuses no list" {} \
        "replay refuses a negative tail" [list +arrivals=$held +t_tail_ns=-1] \
    ] {
        lassign [run_replay $arguments] status
        result $name [expr {$status != 0}] "exit $status"
    }
    lassign [run_command $replay_bench +arrivals=$held +end_ns=400 +verilator+quiet] status
    result "replay refuses no gate opening" [expr {$status != 0}] "exit $status"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
