# Ring-down fit tests

source [file join [file dirname [info script]] .. scripts ringdown.tcl]

set passed 0
set failed 0
set pi [expr {acos(-1.0)}]

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name"
    }
}

# build a bandpass step response of known f0 and Q on a 5 ns grid
proc synthetic {f0 q amplitude offset tstart {tend 20e-6}} {
    global pi
    set alpha [expr {$pi * $f0 / $q}]
    set wd [expr {sqrt((2.0 * $pi * $f0) ** 2 - $alpha ** 2)}]
    set times {}
    set values {}
    for {set i 0} {$i * 5e-9 <= $tend} {incr i} {
        set t [expr {$i * 5e-9}]
        set v $offset
        if {$t > $tstart} {
            set tau [expr {$t - $tstart}]
            set v [expr {$v + $amplitude * exp(-$alpha * $tau) * sin($wd * $tau)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# build the response to a rectangular pulse as the difference of two step responses
proc synthetic_pulse {f0 q amplitude offset tstart width {tend 20e-6} {grid 5e-9}} {
    global pi
    set alpha [expr {$pi * $f0 / $q}]
    set wd [expr {sqrt((2.0 * $pi * $f0) ** 2 - $alpha ** 2)}]
    set times {}
    set values {}
    for {set i 0} {$i * $grid <= $tend} {incr i} {
        set t [expr {$i * $grid}]
        set v $offset
        foreach edge [list $tstart [expr {$tstart + $width}]] sign {1.0 -1.0} {
            if {$t > $edge} {
                set tau [expr {$t - $edge}]
                set v [expr {$v + $sign * $amplitude * exp(-$alpha * $tau) * sin($wd * $tau)}]
            }
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# known answers, with f0 and Q unequal in both orders
foreach {f0 q} {1.0e6 4.0  0.8e6 8.0  1.25e6 2.0  1.25e6 9.0  0.7e6 1.6} {
    puts "fitting f0 = $f0, Q = $q"
    lassign [synthetic $f0 $q 0.02 3e-3 5e-6] times values
    set result [ringdown::fit $times $values 5e-6]
    set f_fit [dict get $result f0]
    set q_fit [dict get $result q]
    check "f0 of $f0/$q within 0.1%" {abs($f_fit - $f0) / $f0 < 1e-3}
    check "Q of $f0/$q within 1%" {abs($q_fit - $q) / $q < 1e-2}
}

# known answers after a 100 ns pulse, both signs
foreach {f0 q amplitude} {1.0e6 4.0 0.02  0.8e6 8.0 -0.02  1.25e6 2.0 0.02  0.7e6 9.0 -0.02} {
    puts "fitting a pulse response, f0 = $f0, Q = $q"
    lassign [synthetic_pulse $f0 $q $amplitude 1e-3 5e-6 100e-9] times values
    set result [ringdown::fit $times $values 5e-6 100e-9]
    set f_fit [dict get $result f0]
    set q_fit [dict get $result q]
    check "pulse f0 of $f0/$q within 0.1%" {abs($f_fit - $f0) / $f0 < 1e-3}
    check "pulse Q of $f0/$q within 1%" {abs($q_fit - $q) / $q < 1e-2}
}

# a negative pulse width is refused
lassign [synthetic_pulse 1.0e6 4.0 0.02 0.0 5e-6 100e-9] times values
check "negative pulse width fails" {[catch {ringdown::fit $times $values 5e-6 -100e-9}]}

# the damped frequency alone would miss f0 by 3.2% at Q = 2
lassign [synthetic 1.0e6 2.0 0.02 0.0 5e-6] times values
set result [ringdown::fit $times $values 5e-6]
check "f0 is not the ringing frequency" {[dict get $result f0] - [dict get $result fd] > 0.02e6}

# an inverted response gives the same figures
lassign [synthetic 1.0e6 4.0 -0.02 -1e-3 5e-6] times values
set result [ringdown::fit $times $values 5e-6]
check "sign of the step does not matter" {abs([dict get $result q] - 4.0) < 0.04}

# a growing response is refused
set refused [catch {ringdown::fit {*}[synthetic 1.0e6 -4.0 0.001 0.0 5e-6 8e-6] 5e-6}]
check "growing response fails" {$refused}

# a flat record is refused
set times {}
set values {}
for {set i 0} {$i < 2000} {incr i} { lappend times [expr {$i * 5e-9}]; lappend values 0.0 }
check "flat record fails" {[catch {ringdown::fit $times $values 5e-6}]}

# a missing and a garbled file are refused
set directory [file join [pwd] build tests]
file mkdir $directory
check "missing file fails" {[catch {ringdown::read_wrdata [file join $directory no_such_file.txt]}]}
set garbled [file join $directory garbled.txt]
set fh [open $garbled w]
puts $fh " 0.0  1.0e-3"
puts $fh " 5e-9 nan"
close $fh
check "garbled file fails" {[catch {ringdown::read_wrdata $garbled}]}

# the command line prints the figures from a wrdata file
lassign [synthetic 0.97e6 4.4 0.02 0.0 5e-6] times values
set record [file join $directory ringdown.txt]
set fh [open $record w]
foreach t $times v $values { puts $fh [format " %.9e  %.9e" $t $v] }
close $fh
set output [exec tclsh [file join [file dirname [info script]] .. scripts ringdown.tcl] $record 5e-6 1e6 4]
regexp {f0_err_pct = ([0-9.]+)} $output -> f_err
regexp {q_err_pct = ([0-9.]+)} $output -> q_err
check "command line f0 error is 3%" {abs($f_err - 3.0) < 0.1}
check "command line Q error is 10%" {abs($q_err - 10.0) < 0.5}
check "command line fails on a missing file" {[catch {exec tclsh [file join [file dirname [info script]] .. scripts ringdown.tcl] [file join $directory none.txt] 5e-6 1e6 4}]}

# the stored pulse record: f0 = 1.034 MHz and Q = 3.7 after a 100 ns pulse at 5 us, with 1.5 mV
# of baseline, on a 10 ns grid
puts "fitting the stored pulse record"
set stored [file join [file dirname [info script]] cases ringdown_pulse.txt]
set output [exec tclsh [file join [file dirname [info script]] .. scripts ringdown.tcl] $stored 5e-6 1e6 4 100e-9]
set f_stored 0
set q_stored 0
regexp {f0_mhz = ([0-9.]+)} $output -> f_stored
regexp {q = ([0-9.]+)} $output -> q_stored
check "stored pulse f0 is 1.034 MHz within 0.1%" {abs($f_stored - 1.034) / 1.034 < 1e-3}
check "stored pulse Q is 3.7 within 1%" {abs($q_stored - 3.7) / 3.7 < 1e-2}
check "command line fails on a garbled width" {[catch {exec tclsh [file join [file dirname [info script]] .. scripts ringdown.tcl] $stored 5e-6 1e6 4 100ns}]}
check "command line fails on a pulse past the record" {[catch {exec tclsh [file join [file dirname [info script]] .. scripts ringdown.tcl] $stored 5e-6 1e6 4 1e-3}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
