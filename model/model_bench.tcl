#!/usr/bin/env tclsh
# Channel model bench

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model correction.tcl]
source [file join $root model parameters.tcl]
source [file join $root model arrivals.tcl]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc say {message} {
    puts "model_bench: $message"
    flush stdout
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDDH SIGNOFF_VEX} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this bench from signoff"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        fail "$name names no readable file: $env($name)"
    }
}
set run_dir $env(SIGNOFF_DIR)
set binary [file join $root build model Vrate_bench]
set replay_binary [file join $root build model Vreplay_bench]
foreach path [list $binary $replay_binary] {
    if {![file executable $path]} {
        fail "no model binary at $path; run make first"
    }
}
set replay_record [file join $root tests cases replay.record.txt]
set kit_cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {![file readable $kit_cells]} {
    fail "no kit cell netlist at $kit_cells"
}

# List the cells that signoff supplies
set supplied {}
foreach line [split [read_text $env(SIGNOFF_NETLIST)] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
        lappend supplied [string tolower $name]
    }
}
if {[llength $supplied] == 0} {
    fail "the cell netlist defines no subcircuit"
}

# Inline a deck's includes
# A file that defines a cell which signoff supplies is left out whole, with the files it includes, so
# every listed cell comes from the netlist of this run (the drawn core as extracted).
proc defines_supplied {text} {
    global supplied
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $supplied} {
            return 1
        }
    }
    return 0
}

proc inline {path {first 0}} {
    set text [read_text $path]
    set out {}
    foreach line [lrange [split $text \n] $first end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set included [file normalize [file join [file dirname $path] $name]]
            set body [read_text $included]
            if {[defines_supplied $body]} {
                lappend out "* $name: supplied by the run's cell netlist"
            } else {
                lappend out "* $name" [inline $included]
            }
        } elseif {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend out $line
        }
    }
    return [join $out \n]
}

# Write a deck for this corner and run it
proc run_deck {name source parameters figures} {
    global root run_dir env kit_cells
    set path [file join $root $source]
    set lines [split [read_text $path] \n]
    set deck [list [lindex $lines 0] \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $kit_cells"]
    dict for {key value} $parameters {
        lappend deck ".param $key=$value"
    }
    lappend deck [inline $path 1] ".end"
    write_text [file join $run_dir $name.sp] "[join $deck \n]\n"

    say "running $name ($source)"
    set started [clock milliseconds]
    set log [file join $run_dir $name.log]
    if {[catch {exec -ignorestderr sh -c "cd '$run_dir' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        fail "ngspice stopped on $name: $message (log $log)"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set text [read_text $log]
    if {[regexp -line {^.*(Error|error:|Timestep too small).*$} $text line]} {
        fail "$name: $line (log $log)"
    }
    if {[catch {parameters::read_deck_figures $text $figures} values]} {
        fail "$name: $values (log $log)"
    }
    say [format "%s took %.0f s" $name $seconds]
    return $values
}

# Write ngspice's start-up file for the run folder
set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    append init "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi\n"
}
write_text [file join $run_dir .spiceinit] $init

# Bias block, then core block
# The bias currents are read first at nominal levels, then again with the ramp line at half the
# core's VTH and the threshold line at VTH, so that IR and ITH are those of this corner's ramp.
set bias_figures {ir_ua ith_ua icmp_ua vq_v vcasc_v refok_v c_ir_ff}
set bias [run_deck model_bias benches/model_bias.sp {v_ir 0.22 v_ith 0.45} $bias_figures]
if {[dict get $bias refok_v] < 0.5 * $env(SIGNOFF_VDD)} {
    fail "the reference did not raise refok in the bias run"
}
set core_figures {t_gate_ns t_det_ns t_h_ns t_cmp_ns t_logic_ns t_shift_ns t_rch_ns t_rearm_ns vth_v
    core_dead_time_ns t_tail_ns t_out_ns held_ns t_release_ns}
set core [run_deck model_core benches/model_core.sp [dict remove $bias c_ir_ff] $core_figures]

# Held firing
# The core run's second arrival fires as the recharge re-arms the SPAD. If the recharge gate was
# already off by then, no firing can be held at this corner, and the release time is never used.
if {[dict get $core held_ns] <= 0} {
    say "the recharge gate fell before the SPAD re-armed, so no firing is held at this corner"
    dict set core t_release_ns 0
}
say [format "recharge tail %.3f ns, held firing released %.3f ns after the recharge gate falls" \
    [dict get $core t_tail_ns] [dict get $core t_release_ns]]
set vth [dict get $core vth_v]
if {[catch {parameters::threshold_resistance_kohm $vth [dict get $bias ith_ua]} rth_kohm]} {
    fail "core run: $rth_kohm"
}
set ramp_bias $bias
set bias [run_deck model_bias_vth benches/model_bias.sp [list v_ir [expr {$vth / 2}] v_ith $vth] $bias_figures]

# Ramp capacitance
# CH is the charge that IR gives the core's ramp from DET to the crossing, over VTH, so the reset
# switch's charge injection and the comparator's input capacitance, which falls as the ramp nears VTH,
# count in it. The bias block's own capacitance on the ramp line comes on top.
if {[catch {parameters::ramp_capacitance_pf [dict get $ramp_bias ir_ua] [dict get $core t_h_ns] $vth \
        [dict get $bias c_ir_ff]} ch_pf]} {
    fail "ramp capacitance: $ch_pf"
}

# Channel on transistors
set channel [run_deck model_channel benches/deadtime.sp {} {dead_time_ns t_arm_ns}]

# Model inputs
set parameters [dict create \
    t_det_ns [dict get $core t_det_ns] \
    ir_ua [dict get $bias ir_ua] \
    ith_ua [dict get $bias ith_ua] \
    rth_kohm $rth_kohm \
    ch_pf $ch_pf \
    t_cmp_ns [dict get $core t_cmp_ns] \
    t_logic_ns [dict get $core t_logic_ns] \
    t_shift_ns [dict get $core t_shift_ns] \
    t_rch_ns [dict get $core t_rch_ns] \
    t_rearm_ns [dict get $core t_rearm_ns] \
    t_tail_ns [dict get $core t_tail_ns] \
    t_release_ns [dict get $core t_release_ns] \
    t_out_ns [dict get $core t_out_ns] \
    t_gate_ns [dict get $core t_gate_ns]]
set text "# Channel model inputs at $env(SIGNOFF_CORNER), written by the model bench from its block runs\n"
dict for {key value} $parameters {
    append text "$key $value\n"
}
write_text [file join $run_dir model.params] $text
set plusargs {}
dict for {key value} $parameters {
    lappend plusargs "+$key=$value"
}

# Arrival replay on transistors
# The replay record opens the gate once and keeps it open, which is all the model's replay bench
# drives.
if {[catch {arrivals::read_record [read_text $replay_record]} record]} {
    fail "replay record: $record"
}
if {[dict get $record gate_initial] ne "close" || [llength [dict get $record gate]] != 1
        || [lindex [dict get $record gate] 0 1] ne "open"} {
    fail "the replay record must open the gate once and never close it"
}
set replay [run_deck model_replay benches/model_replay.sp {} {replay_points}]
if {[catch {arrivals::read_wave [read_text [file join $run_dir replay.dat]]} wave]} {
    fail "replay wave: $wave"
}
if {[catch {arrivals::wave_events $wave $env(SIGNOFF_VDD) $env(SIGNOFF_VEX)} transistor_events]} {
    fail "replay wave: $transistor_events"
}

# Same arrivals in the model
# The model's own dark counts and afterpulses are off, since the record has neither.
set list "# Arrival times in ns from $replay_record\n"
foreach t [dict get $record arrivals] {
    append list [format "%.3f\n" [expr {$t * 1e9}]]
}
write_text [file join $run_dir replay.arrivals] $list
set replay_arguments [list +arrivals=replay.arrivals \
    +gate_open_ns=[format %.3f [expr {[lindex [dict get $record gate] 0 0] * 1e9}]] \
    +end_ns=[format %.3f [expr {[lindex [dict get $wave time] end] * 1e9}]] +dcr_hz=0 +p_ap=0]
if {[catch {exec sh -c "cd '$run_dir' && '$replay_binary' [join $plusargs] [join $replay_arguments] +verilator+quiet"} output]} {
    fail "the model stopped in the replay: $output"
}
write_text [file join $run_dir replay.model.txt] "$output\n"
if {[catch {arrivals::model_events $output} model_events]} {
    fail "model replay: $model_events"
}

# Compare arrival by arrival
# A pulse may come up to 1 ns apart. Pulses of free firings agree within 0.01 ns, but the core block's
# recharge tail is about 0.2 ns longer than the channel's, so a held pulse comes 0.1 to 0.4 ns late in
# the model, and 0.8 ns late after two held firings in a row (ss_cold). A firing held on one side
# only moves its pulse by the rest of the tail, which exceeds 1 ns unless it fired in the tail's
# last nanosecond.
set tolerance_ns 1.0
if {[catch {arrivals::compare $record $transistor_events $model_events [expr {$tolerance_ns * 1e-9}] 2e-9} \
        comparison]} {
    fail "arrival comparison: $comparison"
}
set disagreements [dict get $comparison disagreements]
say [format "replay: %d arrivals, %d judged, %d within 2 ns of a dead-time end or gate edge, %d disagree" \
    [llength [dict get $record arrivals]] [dict get $comparison judged] [dict get $comparison not_judged] \
    [llength $disagreements]]
foreach disagreement $disagreements {
    say "disagreement, [lindex $disagreement 1]"
}

# Rate sweep
# The top points take more counts, since the correction magnifies their counting error.
set points {
    1e3 200000 1e4 200000 1e5 200000 1e6 200000 3e6 200000 10e6 200000 20e6 1000000 30e6 1000000
    50e6 1000000
}
set rows {}
set csv "rate_hz,counts,elapsed_s,measured_hz,corrected_hz,error_pct,sigma_pct\n"
set seed 20261221
foreach {rate counts} $points {
    set started [clock milliseconds]
    if {[catch {exec $binary {*}$plusargs +rate_hz=$rate +counts=$counts +seed=$seed +verilator+quiet} output]} {
        fail "the model stopped at $rate Hz: $output"
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[catch {correction::read_figures $output} result]} {
        fail "at $rate Hz: $result"
    }
    if {[dict get $result rate_hz] != $rate || [dict get $result counts] != $counts} {
        fail "the model ran [dict get $result rate_hz] Hz and [dict get $result counts] counts, not $rate and $counts"
    }
    set judged [correction::judge_point $result]
    set measured [expr {[dict get $result counts] / [dict get $result elapsed_s]}]
    set error [dict get $judged error_percent]
    lappend rows [list $rate $counts $error]
    append csv [format "%g,%d,%.6g,%.6g,%.6g,%.4f,%.4f\n" $rate $counts [dict get $result elapsed_s] \
        $measured [dict get $judged corrected_hz] $error [dict get $judged sigma_percent]]
    say [format "%g Hz: %d counts, measured %.6g Hz, corrected %.6g Hz, error %+.3f%%, sigma %.3f%%, %.1f s" \
        $rate $counts $measured [dict get $judged corrected_hz] $error [dict get $judged sigma_percent] $seconds]
    incr seed
}
write_text [file join $run_dir model.sweep.csv] $csv

# Figures
# The model's dead time comes from its parameters alone, so every point prints the same one.
set model_dead [dict get $result dead_time_ns]
set transistor_dead [dict get $channel dead_time_ns]
set in_band {}
set in_band_counts {}
set top {}
foreach row $rows {
    lassign $row rate counts error
    if {$rate <= 30e6} {
        lappend in_band [list $rate $error]
        lappend in_band_counts $counts
    } else {
        lappend top [list $rate $error]
    }
}
set least [tcl::mathfunc::min {*}$in_band_counts]
foreach row $rows {
    lassign $row rate counts error
    puts [format "error_%s_pct = %.4f" [rate_name $rate] $error]
}
puts [format "model_dead_time_ns = %.4f" $model_dead]
puts [format "transistor_dead_time_ns = %.4f" $transistor_dead]
puts [format "core_dead_time_ns = %.4f" [dict get $core core_dead_time_ns]]
puts [format "model_rearm_time_ns = %.4f" [dict get $result rearm_time_ns]]
puts [format "transistor_rearm_time_ns = %.4f" [dict get $channel t_arm_ns]]
puts [format "rate_error_pct = %.4f" [worst_error_pct $in_band]]
puts [format "least_counts = %d" $least]
puts [format "rate_error_50mhz_pct = %.4f" [worst_error_pct $top]]
puts [format "dead_time_error_pct = %.4f" [parameters::dead_time_error_pct $model_dead $transistor_dead]]
puts [format "replay_points = %.0f" [dict get $replay replay_points]]
puts [format "model_arrivals_judged = %d" [dict get $comparison judged]]
puts [format "model_arrival_disagreements = %d" [llength $disagreements]]

# CPU time of the bench and every simulation it waited for
set stat [split [lindex [split [read_text /proc/self/stat] )] end]]
set ticks [expr {[lindex $stat 12] + [lindex $stat 13] + [lindex $stat 14] + [lindex $stat 15]}]
say [format "CPU time %.0f s" [expr {double($ticks) / [exec getconf CLK_TCK]}]]
