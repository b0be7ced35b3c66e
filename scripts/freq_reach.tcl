#!/usr/bin/env tclsh
# Frequency reach over the specification's ranges

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work build/freq_reach
set config $work/reach.toml
set out $work/sim
set iunit 0.3625
set margin 8

# Pass -corners a,b to run a few corners, -jobs N for the cores, -reuse to report the last run again.
set only {}
set reuse 0
set jobs 2
for {set index 0} {$index < [llength $argv]} {incr index} {
    switch -- [lindex $argv $index] {
        -corners { incr index; set only [split [lindex $argv $index] ,] }
        -reuse { set reuse 1 }
        -jobs { incr index; set jobs [lindex $argv $index] }
        default { puts stderr "freq_reach: unknown argument [lindex $argv $index]"; exit 2 }
    }
}

# list the combinations
set passives {typical typrc wcs slowrc bcs fastrc}
set corners {}
foreach process {tt ss ff sf fs} {
    foreach {kind label} $passives {
        foreach {vdd vlabel} {1.08 lowv 1.32 highv} {
            foreach {temp tlabel} {0 cold 85 hot} {
                set name ${process}_${label}_${vlabel}_${tlabel}
                dict set corners $name [list $process $kind $vdd $temp]
            }
        }
    }
}

# write the configuration
file mkdir $work
set toml [open $config w]
puts $toml {# Every combination of device corner, passives, supply and temperature, for the frequency reach
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "an analog IP with a calibration state machine; its rows judge SPICE benches, not Liberty timing"
}
dict for {name setting} $corners {
    lassign $setting process kind vdd temp
    puts $toml "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
    if {$kind ne "typical"} {
        puts $toml "res = \"$kind\"\ncap = \"$kind\"\nhbt = \"$kind\""
    }
    puts $toml "params = {vddd = $vdd}\n"
}
puts $toml {[library]
cells = ["ota_cell", "biquad_net", "bias", "fdac", "qdac"]
schematic = "spice/{cell}.spice"

[spice]
options = "method=gear reltol=1e-4 cshunt=1e-15"

[[bench]]
name = "freq_reach"
deck = "benches/freq_reach.sp"

[[bench]]
name = "freq_reach_dac"
deck = "benches/freq_reach_dac.sp"

[[spec]]
name = "reach_f0"
figure = "freq_reach.f0_mhz"
min = 0
unit = "MHz"
about = "f0 at the nominal loop tail, biquad core with wire loads"

[[spec]]
name = "reach_dac_low"
figure = "freq_reach_dac.idac0_ua"
min = 0
unit = "uA"
about = "Frequency DAC output at code 0 from the bias"

[[spec]]
name = "reach_dac_high"
figure = "freq_reach_dac.idac127_ua"
min = 0
unit = "uA"
about = "Frequency DAC output at code 127 from the bias"}
close $toml
puts "freq_reach: wrote $config with [dict size $corners] corners"

# run the sweep
set names [dict keys $corners]
if {[llength $only]} { set names $only }
if {!$reuse} {
    puts "freq_reach: simulating [llength $names] corners"
    set start [clock seconds]
    set command [list signoff sim $config freq_reach freq_reach_dac --schematic -j $jobs --out $out --corner [join $names ,]]
    set status [catch {exec sh -c {"$@" > "$0/signoff.log" 2>&1; status=$?; times > "$0/times.log"; exit $status} $work {*}$command} message]
    set wall [expr {[clock seconds] - $start}]
    set cpu 0
    set times [open $work/times.log]
    gets $times
    gets $times children
    close $times
    foreach part [lrange $children 0 1] {
        regexp {([0-9]+)m([0-9.]+)s} $part -> minutes seconds
        set cpu [expr {$cpu + 60*$minutes + $seconds}]
    }
    puts [format "freq_reach: simulations took %d s, %.0f CPU s" $wall $cpu]
    if {$status} { puts "freq_reach: signoff sim reported failures, see $work/signoff.log" }
}

# read one corner's figures
proc figures {file} {
    set result {}
    if {![file exists $file]} { return $result }
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([a-z0-9_]+) = ([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set result $key $value
        }
        if {[regexp -nocase {no band found|only .* responses|no DAC range} $line]} { dict set result error $line }
    }
    close $handle
    return $result
}

# interpolate ln f0 over ln scale through three points
proc lnf0 {points x} {
    set total 0.0
    foreach {xi yi} $points {
        set term $yi
        foreach {xj yj} $points {
            if {$xj != $xi} { set term [expr {$term*($x - $xj)/($xi - $xj)}] }
        }
        set total [expr {$total + $term}]
    }
    return $total
}

# solve for the scale that gives f0 = target MHz
proc scale_for {points target} {
    set low [expr {log(0.25)}]
    set high [expr {log(4.0)}]
    set goal [expr {log($target)}]
    if {[lnf0 $points $low] > $goal || [lnf0 $points $high] < $goal} { return "" }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high)/2}]
        if {[lnf0 $points $middle] < $goal} { set low $middle } else { set high $middle }
    }
    return [expr {exp(($low + $high)/2)}]
}

# turn each corner into a lock code
set rows {}
set failures 0
set missing 0
foreach name $names {
    lassign [dict get $corners $name] process kind vdd temp
    set run [dict merge [figures $out/spec/freq_reach/$name/run.log] \
        [figures $out/spec/freq_reach_dac/$name/run.log]]
    set need {f0_mhz f0_low_mhz f0_high_mhz f0_wire_mhz idac0_ua idac127_ua}
    set complete [expr {![dict exists $run error]}]
    foreach key $need { if {![dict exists $run $key]} { set complete 0 } }
    if {!$complete} {
        puts "freq_reach: $name has no complete result"
        lappend rows [list $name $process $kind $vdd $temp - - - - - - fail]
        incr missing
        continue
    }
    dict with run {}
    set low [expr {[dict exists $run scale_low] ? $scale_low : 0.6}]
    set high [expr {[dict exists $run scale_high] ? $scale_high : 1.5}]
    set points [list [expr {log($low)}] [expr {log($f0_low_mhz)}] 0.0 [expr {log($f0_mhz)}] \
        [expr {log($high)}] [expr {log($f0_high_mhz)}]]
    set scale [scale_for $points 1.0]
    set wire [expr {$f0_wire_mhz/$f0_mhz}]
    set scalewire [scale_for $points [expr {1.0/$wire}]]
    set lsb [expr {($idac127_ua - $idac0_ua)/127.0}]
    if {$scale eq "" || $scalewire eq "" || $lsb <= 0} {
        lappend rows [list $name $process $kind $vdd $temp $f0_mhz $idac0_ua $idac127_ua - - - fail]
        incr missing
        continue
    }
    set code [expr {($scale*$iunit - $idac0_ua)/$lsb}]
    set codewire [expr {($scalewire*$iunit - $idac0_ua)/$lsb}]
    set shift [expr {$codewire - $code}]
    set inside [expr {min($code, 127 - $code)}]
    set verdict [expr {$inside >= $margin ? "pass" : "fail"}]
    if {$verdict eq "fail"} { incr failures }
    lappend rows [list $name $process $kind $vdd $temp $f0_mhz $idac0_ua $idac127_ua $scale $code $shift $verdict]
}

# print the table
puts ""
puts "| Combination | Devices | Passives | Supply (V) | Temperature (C) | f0 at nominal tail (MHz) | DAC code 0 (uA) | DAC code 127 (uA) | Tail for 1 MHz (x nominal) | Lock code | Codes for +100 fF on BP, LP | Result |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
set f0s {}
set codes {}
set shifts {}
foreach row $rows {
    lassign $row name process kind vdd temp f0 low high scale code shift verdict
    if {$code eq "-"} {
        puts "| $name | $process | $kind | $vdd | $temp | $f0 | $low | $high | - | - | - | $verdict |"
        continue
    }
    lappend f0s $f0
    lappend codes $code
    lappend shifts $shift
    puts [format "| %s | %s | %s | %s | %s | %.4f | %.4f | %.4f | %.3f | %.1f | %+.1f | %s |" \
        $name $process $kind $vdd $temp $f0 $low $high $scale $code $shift $verdict]
}
puts ""
if {[llength $codes]} {
    set f0min [tcl::mathfunc::min {*}$f0s]
    set f0max [tcl::mathfunc::max {*}$f0s]
    set codemin [tcl::mathfunc::min {*}$codes]
    set codemax [tcl::mathfunc::max {*}$codes]
    foreach row $rows {
        lassign $row name - - - - f0 - - - code
        if {$code eq "-"} continue
        if {$code == $codemin} { set lowname $name }
        if {$code == $codemax} { set highname $name }
    }
    puts [format "f0 at the nominal tail spans %.4f to %.4f MHz, a ratio of %.3f." $f0min $f0max [expr {$f0max/$f0min}]]
    puts [format "The lock code spans %.1f (%s) to %.1f (%s), %.1f and %.1f codes inside the ends." \
        $codemin $lowname $codemax $highname $codemin [expr {127 - $codemax}]]
    puts [format "100 fF more on BP and LP moves the lock by %+.1f to %+.1f codes." \
        [tcl::mathfunc::min {*}$shifts] [tcl::mathfunc::max {*}$shifts]]
}
puts "freq_reach: [llength $rows] combinations, $failures lock fewer than $margin codes inside an end, $missing without a result"
exit [expr {$failures + $missing > 0}]
