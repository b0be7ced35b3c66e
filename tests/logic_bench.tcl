# Calibration logic bench

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts "logic bench failed: $message"
    exit 1
}

# Work in the run folder, or in build/ outside signoff
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] logic]
} else {
    set work [file join $root build logic_bench]
}
file delete -force $work
file mkdir $work
set start [clock milliseconds]

# Compile both testbenches
set rtl [file join $root rtl dulcet_cal.sv]
set benches [dict create \
    tb_logic [list $rtl [file join $root model dulcet_model.sv] [file join $root tests tb_logic.sv]] \
    tb_reset [list $rtl [file join $root tests tb_reset.sv]]]
dict for {name sources} $benches {
    foreach source $sources {
        if {![file exists $source]} {
            fail "no [file tail $source]"
        }
    }
    puts "compiling $name"
    if {[catch {exec iverilog -g2012 -o [file join $work $name.vvp] {*}$sources 2>@1} message]} {
        fail "iverilog on $name: $message"
    }
}

# Run one testbench, echo its lines and keep its log
proc simulate {work name} {
    puts "running $name"
    flush stdout
    set log [open [file join $work $name.log] w]
    set pipe [open "|vvp -n [list [file join $work $name.vvp]] 2>@1" r]
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $log $line
        puts "  $line"
        flush stdout
        lappend lines $line
    }
    close $log
    if {[catch {close $pipe} message]} {
        fail "vvp on $name stopped: $message"
    }
    return $lines
}

# Read the result line of each testbench
proc result {lines pattern name} {
    foreach line $lines {
        if {[regexp $pattern $line -> first second]} {
            return [list $first $second]
        }
    }
    fail "no result line from $name"
}

lassign [result [simulate $work tb_logic] {^result logic failures (\d+) cases (\d+)$} tb_logic] \
    logic_failures cases
lassign [result [simulate $work tb_reset] {^result reset failures (\d+) unknown (\d+)$} tb_reset] \
    reset_failures unknown

if {$cases == 0} {
    fail "tb_logic ran no case"
}
puts "logic bench finished in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
puts "failures = [expr {$logic_failures + $reset_failures}]"
puts "unknown_after_reset = $unknown"
