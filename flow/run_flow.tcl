# Calibration logic through OpenROAD

set flow_dir [file normalize [file dirname [info script]]]
set root [file dirname $flow_dir]

proc fail {message} {
    puts "flow failed: $message"
    exit 1
}

# Locate the flow and the work folder
if {![info exists ::env(FLOW_HOME)] || ![file exists $::env(FLOW_HOME)/Makefile]} {
    fail "no OpenROAD-flow-scripts in FLOW_HOME"
}
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work
set platform ihp-sg13g2
set results [file join $work results $platform dulcet_cal base]
set reports [file join $work reports $platform dulcet_cal base]
set logs    [file join $work logs $platform dulcet_cal base]
set start [clock seconds]

# Run the stock flow to the final database, two threads at most
puts "running the OpenROAD flow in $work"
set make_log [open [file join $work flow.log] w]
set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir config.mk] \
    WORK_HOME=$work NUM_CORES=2 finish]
set pipe [open "|$command 2>@1" r]
while {[gets $pipe line] >= 0} {
    puts $make_log $line
    if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
        puts "  $stage ([expr {[clock seconds] - $start}] s)"
        flush stdout
    }
}
close $make_log
if {[catch {close $pipe} message]} {
    fail "make stopped, see [file join $work flow.log]"
}
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "no $name"
    }
}

# Count routing, DRC and antenna violations after detailed routing
proc last_match {path pattern} {
    if {![file exists $path]} {
        fail "no [file tail $path]"
    }
    set channel [open $path]
    set value ""
    while {[gets $channel line] >= 0} {
        regexp $pattern $line -> value
    }
    close $channel
    if {$value eq ""} {
        fail "no line matching '$pattern' in [file tail $path]"
    }
    return $value
}
set route_log [file join $logs 5_2_route.log]
set drc_count [last_match $route_log {DRT-0199\]\s+Number of violations = (\d+)}]
set antenna_nets [last_match $route_log {ANT-0002\] Found (\d+) net violations}]
set antenna_pins [last_match $route_log {ANT-0001\] Found (\d+) pin violations}]
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    fail "no 5_route_drc.rpt"
}
set channel [open $drc_report]
set report_count [regexp -all -line {violation type:} [read $channel]]
close $channel
if {$report_count > $drc_count} {
    set drc_count $report_count
}
puts "  router $drc_count, antenna nets $antenna_nets, antenna pins $antenna_pins"

# Time the final database one Liberty corner at a time
set lib_dir [file join $::env(FLOW_HOME) platforms $platform lib]
set corners [dict create \
    slow [file join $lib_dir sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $lib_dir sg13g2_stdcell_fast_1p32V_m40C.lib]]
foreach corner {slow fast} {
    puts "timing the $corner corner"
    set ::env(DULCET_LIB)  [dict get $corners $corner]
    set ::env(DULCET_ODB)  [file join $results 6_final.odb]
    set ::env(DULCET_SPEF) [file join $results 6_final.spef]
    set ::env(DULCET_SDC)  [file join $flow_dir constraint.sdc]
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 2 -exit [file join $flow_dir sta.tcl] \
            >& $sta_log}]} {
        fail "timing at the $corner corner stopped, see $sta_log"
    }
    set setup($corner) [last_match $sta_log {^corner setup slack (-?[0-9.]+)$}]
    set hold($corner)  [last_match $sta_log {^corner hold slack (-?[0-9.]+)$}]
    puts "  setup $setup($corner) ns, hold $hold($corner) ns"
}

puts "flow finished in [expr {[clock seconds] - $start}] s"
puts "route_violations = [expr {$drc_count + $antenna_nets + $antenna_pins}]"
puts "setup_slack_ns = $setup(slow)"
puts "hold_slack_ns = $hold(fast)"
