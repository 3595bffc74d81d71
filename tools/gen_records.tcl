#!/usr/bin/env tclsh
# Arrival record generator

package require Tcl 8.6
package require fileutil

set root [file dirname [file dirname [file normalize [info script]]]]
set script_name tools/gen_records.tcl
set record_names {counting gate_glitch gate_arrival gate_short replay}
set default_seed(counting) 20261219
set default_seed(replay) 20261221
set mask64 0xFFFFFFFFFFFFFFFF

proc fail {message} {
    puts stderr "gen_records: $message"
    exit 1
}

# Seeded generator
# The generator is xorshift64* seeded through one splitmix64 step, so the records never depend on Tcl's rand.
proc seed_generator {seed} {
    global generator mask64
    set z [expr {($seed + 0x9E3779B97F4A7C15) & $mask64}]
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask64}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask64}]
    set z [expr {$z ^ ($z >> 31)}]
    if {$z == 0} {
        set z 1
    }
    set generator $z
}

proc next_uniform {} {
    global generator mask64
    set x $generator
    set x [expr {$x ^ ($x >> 12)}]
    set x [expr {$x ^ (($x << 25) & $mask64)}]
    set x [expr {$x ^ ($x >> 27)}]
    set generator $x
    set out [expr {($x * 0x2545F4914F6CDD1D) & $mask64}]
    return [expr {($out >> 11) / 9007199254740992.0}]
}

proc exponential_ps {mean_ps} {
    return [expr {round(-log(1.0 - [next_uniform]) * $mean_ps)}]
}

# Time helpers
# Times are integer picoseconds inside the script and are written exactly.
proc seconds {ps} {
    return [format %.12g [expr {$ps * 1e-12}]]
}

proc spice_time {ps} {
    return [format %.3fn [expr {$ps / 1000.0}]]
}

proc clear_of {times t margin} {
    foreach other $times {
        if {abs($other - $t) < $margin} {
            return 0
        }
    }
    return 1
}

proc gate_times {record} {
    set times {}
    foreach edge [dict get $record gate] {
        lappend times [lindex $edge 0]
    }
    return $times
}

proc arrival_times {record} {
    set times {}
    foreach arrival [dict get $record arrivals] {
        lappend times [lindex $arrival 0]
    }
    return $times
}

proc new_record {name seed command start length gate_initial} {
    return [dict create name $name seed $seed command $command start $start length $length \
        gate_initial $gate_initial gate {} arrivals {} releases {}]
}

proc sort_arrivals {record} {
    dict set record arrivals [lsort -integer -index 0 [dict get $record arrivals]]
    return $record
}

# Counting record
proc build_counting {seed command} {
    seed_generator $seed

    # Draw photon arrivals
    # Every gap gets 0.2 ns added and the exponential part 0.2 ns less, so pulses never merge and the mean stays 50 ns.
    set photons {}
    set t 300000
    for {set i 0} {$i < 200} {incr i} {
        incr t [expr {200 + [exponential_ps 49800]}]
        lappend photons $t
    }

    # End the record at least 200 ns after the last arrival
    set length [expr {max(11000000, (([lindex $photons end] + 299999) / 100000) * 100000)}]
    set record [new_record counting $seed $command awake $length close]
    set gate [list [list 200000 open]]

    # Place the closing during a hold-off
    set found 0
    for {set i 50} {$i < [llength $photons]} {incr i} {
        set arrival [lindex $photons $i]
        set closing [expr {$arrival + 10000}]
        set reopening [expr {$closing + 100000}]
        if {$arrival - [lindex $photons [expr {$i - 1}]] >= 40000
                && [clear_of $photons $closing 3000] && [clear_of $photons $reopening 3000]} {
            lappend gate [list $closing close] [list $reopening open]
            set found 1
            break
        }
    }
    if {!$found} {
        fail "counting: no arrival is clear for the closing during a hold-off"
    }

    # Place the 3 ns closing in a quiet stretch
    set found 0
    for {set i 120} {$i < [llength $photons]} {incr i} {
        set closing [expr {[lindex $photons [expr {$i - 1}]] + 40000}]
        set reopening [expr {$closing + 3000}]
        if {[lindex $photons $i] - $reopening >= 20000} {
            lappend gate [list $closing close] [list $reopening open]
            set found 1
            break
        }
    }
    if {!$found} {
        fail "counting: no quiet stretch for the 3 ns closing"
    }
    dict set record gate $gate

    # Draw dark counts
    # A dark count that lands within 0.2 ns of another event is dropped, since its pulse would merge.
    set busy [concat $photons [gate_times $record]]
    set darks {}
    set t 0
    while 1 {
        incr t [exponential_ps 10000000000]
        if {$t >= $length - 200000} {
            break
        }
        if {[clear_of $busy $t 200]} {
            lappend darks $t
            lappend busy $t
        }
    }
    foreach t $photons {
        dict lappend record arrivals [list $t photon 0]
    }
    foreach t $darks {
        dict lappend record arrivals [list $t dark 0]
    }
    set record [sort_arrivals $record]

    # Draw afterpulse tags and releases
    # A release delay is drawn again when it lands within 0.2 ns of another event.
    set arrivals {}
    foreach arrival [dict get $record arrivals] {
        lassign $arrival t kind tagged
        if {[next_uniform] < 0.01} {
            set placed 0
            for {set try 0} {$try < 100} {incr try} {
                set release [expr {$t + 30000 + round([next_uniform] * 50000)}]
                if {[clear_of $busy $release 200]} {
                    dict lappend record releases $release
                    lappend busy $release
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                fail "counting: no clear release time for the arrival at [seconds $t] s"
            }
            set tagged 1
        }
        lappend arrivals [list $t $kind $tagged]
    }
    dict set record arrivals $arrivals
    dict set record releases [lsort -integer [dict get $record releases]]
    return $record
}

# Replay record
# The model bench replays these arrivals on the transistors and in the model, so the record stays
# short: 60 photons at a 35 MHz mean, the gate open from 0.1 us to the end, and no dark counts or
# afterpulse tags, which the model would draw from its own generator.
proc build_replay {seed command} {
    seed_generator $seed

    # Draw photon arrivals
    # Every gap gets 0.2 ns added and the exponential part 0.2 ns less, so the mean stays 28.6 ns.
    set photons {}
    set t 120000
    for {set i 0} {$i < 60} {incr i} {
        incr t [expr {200 + [exponential_ps 28371]}]
        lappend photons $t
    }

    set length [expr {max(2000000, (([lindex $photons end] + 199999) / 100000) * 100000)}]
    set record [new_record replay $seed $command awake $length close]
    dict set record gate [list [list 100000 open]]
    foreach t $photons {
        dict lappend record arrivals [list $t photon 0]
    }
    return $record
}

# Gate glitch record
proc build_gate_glitch {command} {
    # The gate opens once, 0.1 us after the awake start, since the hold-off timer's latches are only
    # defined at the operating point while the gate is closed.
    set record [new_record gate_glitch none $command awake 1050000 close]
    dict lappend record gate [list 100000 open]
    set closing 200000
    foreach width {500 1000 1500 2000 2500 3000 3500 4000} {
        set reopening [expr {$closing + $width}]
        dict lappend record gate [list $closing close] [list $reopening open]
        dict lappend record arrivals [list [expr {$reopening + 40000}] photon 0]
        incr closing 100000
    }
    return $record
}

# Gate arrival record
proc build_gate_arrival {command} {
    set record [new_record gate_arrival none $command awake 1250000 close]
    for {set k 0} {$k <= 6} {incr k} {
        set opening [expr {180000 + 150000 * $k}]
        dict lappend record gate [list $opening open] [list [expr {$opening + 100000}] close]
        dict lappend record arrivals [list [expr {$opening + 1000 + 500 * $k}] photon 0]
        dict lappend record arrivals [list [expr {$opening + 40000}] photon 0]
    }
    return [sort_arrivals $record]
}

# Short gate record
# Each window holds one arrival 2.2 to 2.95 ns after its opening, and the 92 to 97 ns closings
# between windows let the anode settle at VDDH.
proc build_gate_short {command} {
    set record [new_record gate_short none $command awake 700000 close]
    set k 0
    foreach width {3000 4000 5000 6000 7000 8000} {
        set opening [expr {100000 + 100000 * $k}]
        dict lappend record gate [list $opening open] [list [expr {$opening + $width}] close]
        dict lappend record arrivals [list [expr {$opening + 2200 + 150 * $k}] photon 0]
        incr k
    }
    return $record
}

# Waveform points
proc arrival_points {record} {
    set points [list 0 0]
    foreach arrival [dict get $record arrivals] {
        lassign $arrival t kind tagged
        set level [expr {$tagged ? 2 : 1}]
        lappend points [expr {$t - 10}] 0 [expr {$t + 10}] $level [expr {$t + 90}] $level [expr {$t + 110}] 0
    }
    return $points
}

proc release_points {record} {
    set points [list 0 0]
    foreach t [dict get $record releases] {
        lappend points [expr {$t - 10}] 0 [expr {$t + 10}] 1 [expr {$t + 90}] 1 [expr {$t + 110}] 0
    }
    return $points
}

proc gate_points {record} {
    set level(open) "{vdd}"
    set level(close) 0
    set state [dict get $record gate_initial]
    set points [list 0 $level($state)]
    foreach edge [dict get $record gate] {
        lassign $edge t next
        lappend points [expr {$t - 50}] $level($state) [expr {$t + 50}] $level($next)
        set state $next
    }
    return $points
}

# Self-check
proc check_record {record expected_photons} {
    set name [dict get $record name]
    set length [dict get $record length]

    # Check arrival counts and order
    set photons 0
    set previous -1
    foreach arrival [dict get $record arrivals] {
        lassign $arrival t kind
        if {$t <= $previous} {
            fail "$name: arrivals out of order at [seconds $t] s"
        }
        if {$kind eq "photon"} {
            incr photons
        }
        set previous $t
    }
    if {$photons != $expected_photons} {
        fail "$name: $photons photon arrivals, expected $expected_photons"
    }

    # Check gate edges
    set state [dict get $record gate_initial]
    set previous 0
    foreach edge [dict get $record gate] {
        lassign $edge t next
        if {$t <= $previous} {
            fail "$name: gate edges not monotonic at [seconds $t] s"
        }
        if {$next eq $state} {
            fail "$name: gate edge at [seconds $t] s does not change the gate"
        }
        set previous $t
        set state $next
    }

    # Check spacing and range
    set events [lsort -integer [concat [arrival_times $record] [dict get $record releases] [gate_times $record]]]
    for {set i 1} {$i < [llength $events]} {incr i} {
        set gap [expr {[lindex $events $i] - [lindex $events [expr {$i - 1}]]}]
        if {$gap < 200} {
            fail "$name: events [seconds [lindex $events $i]] s and its predecessor are closer than 0.2 ns"
        }
    }
    if {[lindex $events 0] < 1000} {
        fail "$name: first event before 1 ns"
    }
    set last_particle [lindex [lsort -integer [concat [arrival_times $record] [dict get $record releases]]] end]
    if {$last_particle > $length - 60000} {
        fail "$name: last arrival or release less than 60 ns before the end"
    }
    if {[lindex $events end] >= $length} {
        fail "$name: event after the end of the record"
    }

    # Check waveform points
    foreach source {arrival release gate} {
        set previous -1
        foreach {t level} [${source}_points $record] {
            if {$t <= $previous} {
                fail "$name: $source waveform not increasing at [seconds $t] s"
            }
            set previous $t
        }
    }
}

# Output files
proc pwl_source {instance node points length} {
    set last_level [lindex $points end]
    if {[lindex $points end-1] < $length} {
        lappend points $length $last_level
    }
    set text "$instance $node 0 pwl(\n"
    set line "+"
    set count 0
    foreach {t level} $points {
        append line " [spice_time $t] $level"
        incr count
        if {$count == 4} {
            append text "$line\n"
            set line "+"
            set count 0
        }
    }
    if {$count > 0} {
        append text "$line\n"
    }
    append text "+ )\n"
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc write_record {record folder} {
    set name [dict get $record name]
    set length [dict get $record length]
    set banner "generated by [dict get $record command]"

    set darks 0
    set tagged 0
    set photons 0
    foreach arrival [dict get $record arrivals] {
        lassign $arrival t kind is_tagged
        if {$kind eq "dark"} {
            incr darks
        } else {
            incr photons
        }
        incr tagged $is_tagged
    }

    # Write the sources fragment
    set text "* $banner\n"
    append text [pwl_source varrival arrival [arrival_points $record] $length]
    append text [pwl_source vrelease release [release_points $record] $length]
    append text [pwl_source vgate_src gate_src [gate_points $record] $length]
    write_file [file join $folder $name.sources.spice] $text

    # Write the judge's record
    set text "# $banner\n"
    append text "record $name seed [dict get $record seed] start [dict get $record start]"
    append text " length [seconds $length] photons $photons darks $darks tagged $tagged\n"
    set lines [list [list 0 0 "gate [dict get $record gate_initial] 0"]]
    foreach edge [dict get $record gate] {
        lassign $edge t state
        lappend lines [list $t 1 "gate $state [seconds $t]"]
    }
    foreach arrival [dict get $record arrivals] {
        lassign $arrival t kind
        lappend lines [list $t 2 "arrival [seconds $t] $kind"]
    }
    foreach line [lsort -integer -index 0 [lsort -integer -index 1 $lines]] {
        append text "[lindex $line 2]\n"
    }
    write_file [file join $folder $name.record.txt] $text
    puts "gen_records: $name: $photons photon, $darks dark, $tagged tagged, [seconds $length] s, written to $folder"
}

# Options
proc parse_options {arguments} {
    set options [dict create records {} seed {} out {} check 0]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --record - --seed - --out {
                if {[llength $arguments] == 0} {
                    fail "$option needs a value"
                }
                set arguments [lassign $arguments value]
                switch -- $option {
                    --record {
                        if {$value ni $::record_names} {
                            fail "unknown record '$value', known: $::record_names"
                        }
                        dict set options records $value
                    }
                    --seed {
                        if {![string is wideinteger -strict $value] || $value < 0} {
                            fail "seed must be a non-negative integer: '$value'"
                        }
                        dict set options seed $value
                    }
                    --out {
                        dict set options out $value
                    }
                }
            }
            --check {
                dict set options check 1
            }
            default {
                fail "unknown option '$option'; use --record NAME, --seed N, --out DIR or --check"
            }
        }
    }
    return $options
}

proc build_record {name options} {
    global script_name default_seed
    set command "tclsh $script_name --record $name"
    if {$name ni {counting replay} && [dict get $options seed] ne ""} {
        fail "$name has a fixed schedule and takes no seed"
    }
    if {$name in {counting replay}} {
        set seed [dict get $options seed]
        if {$seed eq ""} {
            set seed $default_seed($name)
        }
        append command " --seed $seed"
    }
    switch -- $name {
        counting {
            set record [build_counting $seed $command]
            set expected 200
        }
        replay {
            set record [build_replay $seed $command]
            set expected 60
        }
        gate_glitch {
            set record [build_gate_glitch $command]
            set expected 8
        }
        gate_arrival {
            set record [build_gate_arrival $command]
            set expected 14
        }
        gate_short {
            set record [build_gate_short $command]
            set expected 6
        }
    }
    check_record $record $expected
    return $record
}

# Regenerate and compare
# Each committed record is rebuilt from the command on its first line, so retuned offsets still compare.
proc check_committed {} {
    global root record_names script_name
    set cases [file join $root tests cases]
    set scratch [file join [fileutil::tempdir] gen_records.[pid]]
    file delete -force $scratch
    file mkdir $scratch
    set differences 0
    foreach name $record_names {
        set committed [file join $cases $name.record.txt]
        if {![file exists $committed]} {
            puts "gen_records: check $name: missing $committed"
            incr differences
            continue
        }
        set channel [open $committed r]
        set first [gets $channel]
        close $channel
        if {![regexp "^# generated by tclsh [string map {. \\.} $script_name] (.*)\$" $first -> arguments]} {
            puts "gen_records: check $name: first line does not name the command"
            incr differences
            continue
        }
        set options [parse_options $arguments]
        if {[dict get $options records] ne $name || [dict get $options check]
                || [dict get $options out] ne ""} {
            puts "gen_records: check $name: first line names another command: $arguments"
            incr differences
            continue
        }
        write_record [build_record $name $options] $scratch
        foreach suffix {sources.spice record.txt} {
            set file_name $name.$suffix
            set old [file join $cases $file_name]
            set new [file join $scratch $file_name]
            if {![file exists $old]} {
                puts "gen_records: check $name: missing $old"
                incr differences
            } elseif {[fileutil::cat -translation binary $old] ne [fileutil::cat -translation binary $new]} {
                puts "gen_records: check $name: $file_name differs from a fresh run"
                incr differences
            } else {
                puts "gen_records: check $name: $file_name matches"
            }
        }
    }
    file delete -force $scratch
    if {$differences > 0} {
        fail "$differences committed files differ or are missing"
    }
    puts "gen_records: every committed record matches"
}

# Main
set options [parse_options $argv]
if {[dict get $options check]} {
    if {[llength $argv] != 1} {
        fail "--check takes no other option"
    }
    check_committed
    exit 0
}
set names [dict get $options records]
if {$names eq ""} {
    set names $record_names
    if {[dict get $options seed] ne ""} {
        fail "--seed needs --record"
    }
}
set out [dict get $options out]
if {$out eq ""} {
    set out [file join $root tests cases]
}
file mkdir $out
foreach name $names {
    write_record [build_record $name $options] $out
}
