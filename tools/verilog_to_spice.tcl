#!/usr/bin/env tclsh
# Verilog netlist to SPICE subcircuit

proc fail {message} {
    puts stderr "verilog_to_spice: error: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the kit's subcircuit ports
# Take pin order from the kit's .subckt lines, not its Verilog: sg13g2_slgcp_1
# lists GATE and CLK in opposite orders in the two.
proc read_cell_ports {path} {
    set ports [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
            dict set ports $cell [regexp -all -inline {\S+} $pins]
        }
    }
    if {[dict size $ports] == 0} {
        fail "no .subckt line in $path"
    }
    return $ports
}

# Split the netlist into tokens
proc tokenize {text} {
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {[regexp -start $position {\A(\s+)} $text -> space]} {
            incr line [regexp -all {\n} $space]
            incr position [string length $space]
        } elseif {[regexp -start $position {\A(/\*.*?\*/)} $text -> comment]} {
            incr line [regexp -all {\n} $comment]
            incr position [string length $comment]
        } elseif {[regexp -start $position {\A(//[^\n]*)} $text -> comment]} {
            incr position [string length $comment]
        } elseif {[regexp -start $position {\A(\\\S+)} $text -> name]} {
            lappend tokens [list name [string range $name 1 end] $line]
            incr position [string length $name]
        } elseif {[regexp -start $position {\A([A-Za-z_][A-Za-z0-9_$]*)} $text -> name]} {
            lappend tokens [list name $name $line]
            incr position [string length $name]
        } elseif {[regexp -start $position {\A([0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)} $text -> number]} {
            lappend tokens [list constant $number $line]
            incr position [string length $number]
        } elseif {[regexp -start $position {\A([0-9]+)} $text -> number]} {
            lappend tokens [list number $number $line]
            incr position [string length $number]
        } elseif {[regexp -start $position {\A([][(),;:.=])} $text -> mark]} {
            lappend tokens [list mark $mark $line]
            incr position
        } else {
            fail "line $line: cannot read '[string range $text $position [expr {$position + 20}]]'"
        }
    }
    lappend tokens [list end {} $line]
    return $tokens
}

# Token cursor
proc peek {} {
    global tokens cursor
    return [lindex $tokens $cursor]
}

proc next_token {} {
    global tokens cursor
    set token [lindex $tokens $cursor]
    incr cursor
    return $token
}

proc expect {kind {value ""}} {
    set token [next_token]
    lassign $token got text line
    if {$got ne $kind || ($value ne "" && $text ne $value)} {
        set wanted [expr {$value ne "" ? "'$value'" : $kind}]
        fail "line $line: expected $wanted, found '$text'"
    }
    return $text
}

proc at_mark {value} {
    lassign [peek] kind text
    return [expr {$kind eq "mark" && $text eq $value}]
}

# Parse an optional [msb:lsb] and return the width
proc parse_range {} {
    if {![at_mark "\["]} {
        return 1
    }
    expect mark "\["
    set msb [expect number]
    expect mark ":"
    set lsb [expect number]
    expect mark "\]"
    return [expr {abs($msb - $lsb) + 1}]
}

# Parse a net name with an optional bit select
proc parse_net {} {
    global widths
    lassign [peek] kind text line
    if {$kind eq "constant"} {
        fail "line $line: constant $text in place of a net; map constants to tie cells"
    }
    set name [expect name]
    if {![dict exists $widths $name]} {
        fail "line $line: net $name is not declared"
    }
    if {[at_mark "\["]} {
        expect mark "\["
        set bit [expect number]
        expect mark "\]"
        return "$name\[$bit\]"
    }
    if {[dict exists $widths $name] && [dict get $widths $name] != 1} {
        fail "line $line: whole bus $name used as one net"
    }
    return $name
}

# Declare nets of a direction or wire statement
proc parse_declaration {kind} {
    global widths directions
    set width [parse_range]
    while 1 {
        set name [expect name]
        if {[dict exists $widths $name] && [dict get $widths $name] != $width} {
            lassign [peek] - - line
            fail "line $line: $name declared with two widths"
        }
        dict set widths $name $width
        if {$kind ne "wire"} {
            dict set directions $name $kind
        }
        if {[at_mark ","]} {
            expect mark ","
            continue
        }
        expect mark ";"
        return
    }
}

# Merge two nets joined by an assign
proc find_net {net} {
    global alias
    while {[dict exists $alias $net]} {
        set net [dict get $alias $net]
    }
    return $net
}

proc join_nets {left right line} {
    global alias module_ports
    set left [find_net $left]
    set right [find_net $right]
    if {$left eq $right} {
        return
    }
    set left_is_port [expr {[lsearch -exact $module_ports $left] >= 0}]
    set right_is_port [expr {[lsearch -exact $module_ports $right] >= 0}]
    if {$left_is_port && $right_is_port} {
        fail "line $line: assign joins ports $left and $right, which a subcircuit cannot hold"
    }
    if {$right_is_port} {
        dict set alias $left $right
    } else {
        dict set alias $right $left
    }
}

# Legal SPICE node and instance names
proc spice_name {name} {
    regsub -all {\[([0-9]+)\]} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name {_} name
    if {[string tolower $name] in {0 gnd}} {
        set name "net_$name"
    }
    return $name
}

# Read the arguments
if {$argc != 3} {
    puts stderr "usage: tclsh verilog_to_spice.tcl NETLIST.v CELLS.spice OUT.spice"
    exit 2
}
lassign $argv netlist_path cells_path output_path

puts "verilog_to_spice: reading $cells_path"
set cell_ports [read_cell_ports $cells_path]
puts "verilog_to_spice: reading $netlist_path"
set tokens [tokenize [read_text $netlist_path]]
set cursor 0
set widths [dict create]
set directions [dict create]
set alias [dict create]
set instances {}

# Parse the module
expect name module
set module [expect name]
set module_ports {}
expect mark "("
if {![at_mark ")"]} {
    while 1 {
        lappend module_ports [expect name]
        if {![at_mark ","]} break
        expect mark ","
    }
}
expect mark ")"
expect mark ";"

while 1 {
    lassign [peek] kind text line
    if {$kind eq "end"} {
        fail "line $line: missing endmodule"
    }
    if {$kind ne "name"} {
        fail "line $line: unexpected '$text'"
    }
    if {$text eq "endmodule"} {
        next_token
        break
    }
    if {$text in {input output inout wire}} {
        next_token
        parse_declaration $text
        continue
    }
    if {$text eq "assign"} {
        next_token
        set left [parse_net]
        expect mark "="
        set right [parse_net]
        expect mark ";"
        join_nets $left $right $line
        continue
    }

    # Cell instance
    set cell [expect name]
    if {![dict exists $cell_ports $cell]} {
        fail "line $line: cell $cell has no subcircuit in $cells_path"
    }
    set instance [expect name]
    set pins [dict create]
    expect mark "("
    while 1 {
        expect mark "."
        set pin [expect name]
        expect mark "("
        if {[at_mark ")"]} {
            fail "line $line: pin $pin of $instance is not connected"
        }
        if {[dict exists $pins $pin]} {
            fail "line $line: pin $pin of $instance connected twice"
        }
        dict set pins $pin [parse_net]
        expect mark ")"
        if {![at_mark ","]} break
        expect mark ","
    }
    expect mark ")"
    expect mark ";"
    lappend instances [list $cell $instance $pins $line]
}
lassign [peek] kind text line
if {$kind ne "end"} {
    fail "line $line: only one module is converted, found '$text' after endmodule"
}

# Check the ports
foreach port $module_ports {
    if {![dict exists $directions $port]} {
        fail "port $port has no direction"
    }
    if {[dict get $widths $port] != 1} {
        fail "port $port is a bus; only single-bit ports are converted"
    }
    if {[string tolower $port] in {vdd vss}} {
        fail "port $port clashes with the appended supply"
    }
}

# Name every node once
set node_names [dict create]
set taken [dict create vdd VDD vss VSS]
proc node {net} {
    global node_names taken
    set net [find_net $net]
    if {[dict exists $node_names $net]} {
        return [dict get $node_names $net]
    }
    set name [spice_name $net]
    set key [string tolower $name]
    if {[dict exists $taken $key]} {
        fail "nets $net and [dict get $taken $key] both become node $name"
    }
    dict set taken $key $net
    dict set node_names $net $name
    return $name
}
set subckt_ports {}
foreach port $module_ports {
    lappend subckt_ports [node $port]
}

# Put each instance's nets in the kit's pin order
set lines {}
set instance_names [dict create]
foreach entry $instances {
    lassign $entry cell instance pins line
    set cell_pins [dict get $cell_ports $cell]
    if {[lrange $cell_pins end-1 end] ne {VDD VSS}} {
        fail "line $line: $cell does not end in VDD and VSS"
    }
    set nodes {}
    foreach pin [lrange $cell_pins 0 end-2] {
        if {![dict exists $pins $pin]} {
            fail "line $line: pin $pin of $instance ($cell) is not connected"
        }
        lappend nodes [node [dict get $pins $pin]]
        dict unset pins $pin
    }
    lappend nodes VDD VSS
    if {[dict size $pins] > 0} {
        fail "line $line: $cell has no pin [join [dict keys $pins] {, }]"
    }

    # Name the instance after the net it drives
    # The kit lists each cell's output first, and register outputs keep their RTL names, so benches
    # can set a flop's state by a name that survives a new synthesis.
    set name "x[lindex $nodes 0]"
    set key [string tolower $name]
    if {[dict exists $instance_names $key]} {
        fail "line $line: instances $instance and [dict get $instance_names $key] both become $name"
    }
    dict set instance_names $key $instance
    lappend lines "$name [join $nodes { }] $cell"
}
if {[llength $lines] == 0} {
    fail "module $module holds no cell"
}

# Write the subcircuit
set temporary "$output_path.partial"
set channel [open $temporary w]
puts $channel "* $module, kit cells"
puts $channel ".subckt $module [join $subckt_ports { }] VDD VSS"
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends $module"
close $channel
file rename -force $temporary $output_path
puts "verilog_to_spice: wrote $output_path with [llength $lines] instances"
