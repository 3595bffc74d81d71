# Test harness

set passed 0
set failed 0

# Run a command and return its exit status and output
proc run_command {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        }
    }
    return [list $status $output]
}

# Count and print one result
proc result {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}
