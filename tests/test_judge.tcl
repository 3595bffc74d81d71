#!/usr/bin/env tclsh
# Count judge and record generator tests

package require Tcl 8.6
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set judge [file join $root tools judge_counts.tcl]
set generator [file join $root tools gen_records.tcl]
set scratch [file join [fileutil::tempdir] test_judge.[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root tests harness.tcl]

proc run_tool {script arguments} {
    return [run_command [info nameofexecutable] $script {*}$arguments]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\[0-9\]+)\$" $output -> value]} {
        return $value
    }
    return ""
}

# Judge a case and compare every figure and the listed error lines
proc expect_figures {name record wave expected {error_lines {}}} {
    global judge
    lassign [run_tool $judge [list --record $record --wave $wave --vex 2.25]] status output
    set seen {}
    set ok [expr {$status == 0}]
    foreach key {count_errors arrivals judged not_judged afterpulses pulses_before_ready} value $expected {
        set got [figure $output $key]
        lappend seen "$key $got"
        if {$got ne $value} {
            set ok 0
        }
    }
    set printed [lsearch -all -inline -glob [split $output \n] {error at *}]
    if {[llength $printed] != [lindex $expected 0]} {
        set ok 0
    }
    foreach line $error_lines {
        if {$line ni $printed} {
            set ok 0
        }
    }
    result $name $ok "exit $status, got [join $seen {, }], expected $expected, error lines: $printed"
}

# Judge a broken input, which must stop without a figure
proc expect_refusal {name arguments} {
    global judge
    lassign [run_tool $judge $arguments] status output
    set ok [expr {$status != 0 && [string first count_errors $output] < 0}]
    result $name $ok "exit $status with output: [string range $output 0 300]"
}

proc write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc read_lines {path} {
    return [split [string trimright [fileutil::cat $path] \n] \n]
}

# Rewrite one column of a wave with an expression of its value x
proc transform_column {source target column expression} {
    set lines [read_lines $source]
    set header [lindex $lines 0]
    set index [lsearch -exact $header $column]
    set text "$header\n"
    foreach line [lrange $lines 1 end] {
        set x [lindex $line $index]
        set row [lreplace $line $index $index [format %.8e [expr $expression]]]
        append text " [join $row {  }]\n"
    }
    write_text $target $text
}

set clean_wave [file join $cases judge_clean.dat]
set clean_record [file join $cases judge_clean.record.txt]

puts "test_judge: known answers"

# Check known answers
# Figures are count_errors, arrivals, judged, not_judged, afterpulses and pulses_before_ready.
expect_figures "clean record gives no error" $clean_record $clean_wave {0 5 6 1 1 0}
expect_figures "two pulses a count give one error a count" $clean_record [file join $cases judge_double.dat] {4 5 6 1 1 0}
expect_figures "pulse goes to the later of two firings" \
    [file join $cases judge_latest.record.txt] [file join $cases judge_latest.dat] {1 2 2 0 0 0} \
    {{error at 100.000 ns: photon arrival expected to count gave 0 pulses}}
expect_figures "pulse between two firings goes to the earlier" \
    [file join $cases judge_latest.record.txt] [file join $cases judge_earlier.dat] {0 2 2 0 0 0}
expect_figures "dead time ends at the anode before a later firing" \
    [file join $cases judge_end_anode.record.txt] [file join $cases judge_end_anode.dat] {1 3 3 0 0 0}
expect_figures "dead time ends at a firing before the anode recovers" \
    [file join $cases judge_end_firing.record.txt] [file join $cases judge_end_firing.dat] {1 3 2 1 0 0}
expect_figures "pulses before READY, without a firing and stuck high" \
    [file join $cases judge_ready.record.txt] [file join $cases judge_ready.dat] {4 4 4 0 0 1} {
    {error at 20.000 ns: photon arrival expected to give no pulse gave 1 pulses}
    {error at 21.000 ns: pulse before READY}
    {error at 60.000 ns: pulse with no firing}
    {error at 201.000 ns: pulse longer than 50.0 ns}
}
expect_figures "arrivals before READY give no pulse, one within 2 ns of its rise is not judged" \
    [file join $cases judge_wake.record.txt] [file join $cases judge_wake.dat] {1 4 3 1 0 0} \
    {{error at 150.000 ns: photon arrival expected to count gave 0 pulses}}
expect_figures "firing goes to the later of two arrivals in its window" \
    [file join $cases judge_window.record.txt] [file join $cases judge_window.dat] {1 1 2 0 0 0} \
    {{error at 99.800 ns: dark arrival expected to count gave 0 pulses}}
expect_figures "thresholds on a slow anode, a runt fire mark and a runt pulse" \
    [file join $cases judge_levels.record.txt] [file join $cases judge_levels.dat] {0 2 2 0 0 0}
expect_figures "short gate windows: a pulse after the closing counts, a held arrival does not" \
    [file join $cases judge_short.record.txt] [file join $cases judge_short.dat] {1 3 2 1 0 0} \
    {{error at 202.500 ns: photon arrival expected to count gave 0 pulses}}

# Check swapped edges
set inverted_pulse [file join $scratch inverted_pulse.dat]
transform_column $clean_wave $inverted_pulse v(pulse) {1.2 - $x}
expect_figures "inverted PULSE gives errors" $clean_record $inverted_pulse {8 5 6 1 1 0}
set inverted_fire [file join $scratch inverted_fire.dat]
transform_column $clean_wave $inverted_fire v(fire) {1.0 - $x}
expect_figures "inverted fire mark gives errors" $clean_record $inverted_fire {9 5 5 1 0 0}

# Check that columns are found by name
set lines [read_lines $clean_wave]
set text " time  v(xdut.ready)  v(xspad.afterpulse)  v(xspad.fire)  v(xdut.anode)  v(xdut.pulse)\n"
foreach line [lrange $lines 1 end] {
    lassign $line t pulse anode fire afterpulse ready
    append text " $t  $ready  $afterpulse  $fire  $anode  $pulse\n"
}
set permuted [file join $scratch permuted.dat]
write_text $permuted $text
expect_figures "columns in another order with hierarchical names" $clean_record $permuted {0 5 6 1 1 0}

puts "test_judge: inputs that must be refused"

# Build broken waves
proc broken_wave {name edit} {
    global clean_wave scratch
    set lines [read_lines $clean_wave]
    set lines [apply [list lines $edit] $lines]
    set path [file join $scratch $name.dat]
    write_text $path "[join $lines \n]\n"
    return $path
}
set missing_column [broken_wave missing_column {
    lset lines 0 [string map {v(anode) v(node)} [lindex $lines 0]]
    return $lines
}]
set doubled_column [broken_wave doubled_column {
    lset lines 0 [string map {v(ready) v(fire2)} [lindex $lines 0]]
    return $lines
}]
set garbled_number [broken_wave garbled_number {
    lset lines 5 [string map {e-07 e-0x7} [lindex $lines 5]]
    return $lines
}]
set short_row [broken_wave short_row {
    lset lines 6 [lrange [lindex $lines 6] 0 end-1]
    return $lines
}]
set backward_time [broken_wave backward_time {
    set row [lindex $lines 8]
    lset lines 8 [lindex $lines 9]
    lset lines 9 $row
    return $lines
}]
set repeated_row [broken_wave repeated_row {
    return [linsert $lines 9 [lindex $lines 9] [lindex $lines 9]]
}]
set no_header [broken_wave no_header {
    return [lrange $lines 1 end]
}]
set empty_wave [file join $scratch empty.dat]
write_text $empty_wave ""

# Build broken records
set record_lines [read_lines $clean_record]
set broken_records {
    misspelt_keyword {arival 1e-07 photon}
    unknown_kind {arrival 1e-07 foton}
    missing_time {arrival photon}
    garbled_time {arrival 1e-0x7 photon}
    extra_field {arrival 1e-07 photon 2}
    garbled_gate {gate opened 3e-07}
}
foreach {name line} $broken_records {
    set path [file join $scratch $name.record.txt]
    write_text $path "[join [linsert $record_lines 4 $line] \n]\n"
    set record_path($name) $path
}
set no_header_record [file join $scratch no_header.record.txt]
write_text $no_header_record "[join [lsearch -all -inline -not -glob $record_lines record*] \n]\n"
set repeated_gate [file join $scratch repeated_gate.record.txt]
write_text $repeated_gate "[join [linsert $record_lines 4 {gate open 1.5e-07}] \n]\n"

# Check refusals
set good [list --record $clean_record --vex 2.25]
expect_refusal "missing wave file" [list {*}$good --wave [file join $scratch absent.dat]]
expect_refusal "missing record file" [list --record [file join $scratch absent.txt] --wave $clean_wave --vex 2.25]
expect_refusal "missing column" [list {*}$good --wave $missing_column]
expect_refusal "two columns for one signal" [list {*}$good --wave $doubled_column]
expect_refusal "garbled number" [list {*}$good --wave $garbled_number]
expect_refusal "row with a field missing" [list {*}$good --wave $short_row]
expect_refusal "time going backward" [list {*}$good --wave $backward_time]
expect_figures "a repeated time point is read once" $clean_record $repeated_row {0 5 6 1 1 0}
expect_refusal "wave without header" [list {*}$good --wave $no_header]
expect_refusal "empty wave" [list {*}$good --wave $empty_wave]
foreach {name line} $broken_records {
    expect_refusal "record line '$line'" [list --record $record_path($name) --wave $clean_wave --vex 2.25]
}
expect_refusal "record without header line" [list --record $no_header_record --wave $clean_wave --vex 2.25]
expect_refusal "record with a gate opened twice" [list --record $repeated_gate --wave $clean_wave --vex 2.25]
expect_refusal "missing --vex" [list --record $clean_record --wave $clean_wave]
expect_refusal "garbled --vex" [list --record $clean_record --wave $clean_wave --vex 2.2.5]

puts "test_judge: record generator"

# Generate counting records
proc generate {folder arguments} {
    global generator
    file mkdir $folder
    return [run_tool $generator [list --record counting {*}$arguments --out $folder]]
}
proc arrival_lines {path} {
    return [lsearch -all -inline -glob [read_lines $path] arrival*]
}
set first [file join $scratch first]
set second [file join $scratch second]
set other [file join $scratch other]
lassign [generate $first {}] status_first
lassign [generate $second {}] status_second
lassign [generate $other {--seed 7}] status_other
set same 1
foreach suffix {sources.spice record.txt} {
    set a [file join $first counting.$suffix]
    set b [file join $second counting.$suffix]
    if {$status_first != 0 || $status_second != 0 || ![file exists $a]
            || [fileutil::cat -translation binary $a] ne [fileutil::cat -translation binary $b]} {
        set same 0
    }
}
result "same seed gives the same bytes" $same "runs exited $status_first and $status_second"
set default_arrivals [arrival_lines [file join $first counting.record.txt]]
set other_arrivals [arrival_lines [file join $other counting.record.txt]]
result "another seed gives other arrivals" \
    [expr {$status_other == 0 && [llength $other_arrivals] > 0 && $other_arrivals ne $default_arrivals}] \
    "exit $status_other"
set committed [arrival_lines [file join $cases counting.record.txt]]
set photons [llength [lsearch -all -glob $committed {* photon}]]
result "committed counting record holds 200 photon arrivals" [expr {$photons == 200}] "found $photons"
set other_photons [llength [lsearch -all -glob $other_arrivals {* photon}]]
result "another seed still gives 200 photon arrivals" [expr {$other_photons == 200}] "found $other_photons"

# Check the short gate schedule
# Six windows of 3 to 8 ns, one arrival 2 to 3 ns after each opening, and closings of at least 50 ns.
set openings {}
set closings {}
set short_arrivals {}
foreach line [read_lines [file join $cases gate_short.record.txt]] {
    switch -glob -- $line {
        "gate open *" {lappend openings [expr {round([lindex $line 2] * 1e12)}]}
        "gate close *" {lappend closings [expr {round([lindex $line 2] * 1e12)}]}
        "arrival *" {lappend short_arrivals [expr {round([lindex $line 1] * 1e12)}]}
    }
}
set closings [lrange $closings 1 end]
set widths {}
set offsets_ok [expr {[llength $short_arrivals] == [llength $openings]}]
set rests_ok 1
foreach opening $openings closing $closings arrival $short_arrivals next [lrange $openings 1 end] {
    lappend widths [expr {$closing - $opening}]
    if {$arrival eq "" || $arrival - $opening < 2000 || $arrival - $opening > 3000} {
        set offsets_ok 0
    }
    if {$next ne "" && $next - $closing < 50000} {
        set rests_ok 0
    }
}
result "gate_short windows are 3 to 8 ns" [expr {$widths eq {3000 4000 5000 6000 7000 8000}}] "widths $widths ps"
result "gate_short arrivals come 2 to 3 ns after each opening" $offsets_ok "openings $openings, arrivals $short_arrivals ps"
result "gate_short closings last at least 50 ns" $rests_ok "openings $openings, closings $closings ps"

# Check the committed replay record
# The model bench replays it with the gate opened once, so it must hold no closing, dark count or tag.
set replay_lines [read_lines [file join $cases replay.record.txt]]
set photons [llength [lsearch -all -glob $replay_lines {arrival * photon}]]
result "committed replay record holds 60 photon arrivals" [expr {$photons == 60}] "found $photons"
set edges [lsearch -all -inline -glob $replay_lines {gate *}]
result "committed replay record opens the gate once" [expr {$edges eq {{gate close 0} {gate open 1e-07}}}] \
    "found $edges"
result "committed replay record has no dark count or tag" \
    [expr {[llength [lsearch -all -glob $replay_lines {arrival * dark}]] == 0
        && [string match {*darks 0 tagged 0} [lindex $replay_lines 1]]}] [lindex $replay_lines 1]
lassign [run_tool $generator [list --record replay --seed 7 --out [file join $scratch replay]]] status
set other [arrival_lines [file join $scratch replay replay.record.txt]]
result "another replay seed gives 60 other arrivals" \
    [expr {$status == 0 && [llength $other] == 60 && $other ne [lsearch -all -inline -glob $replay_lines arrival*]}] \
    "exit $status"

# Check garbled options and committed records
lassign [run_tool $generator {--record counting --seed x}] status
result "generator refuses a garbled seed" [expr {$status != 0}] "exit $status"
lassign [run_tool $generator {--check}] status output
result "committed records match a fresh run" [expr {$status == 0}] [string range $output 0 300]

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
