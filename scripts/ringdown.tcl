# Ring-down fit
#
# f0 and Q of a second-order bandpass from its response to a short input pulse or a step. The
# ringing frequency f_d comes from the zero crossings and the decay rate alpha from a straight-line
# fit of the log peak heights, then f0 = sqrt(f_d^2 + (alpha/2pi)^2) and Q = pi f0 / alpha. Zero
# crossings alone read f_d, which lies 0.78% below f0 at Q = 4.
#
# Use a pulse in the circuit. A step leaves its DC on the lowpass node, which moves the operating
# point of the filter while it rings.

namespace eval ringdown {
    variable pi [expr {acos(-1.0)}]
}

# read two columns (time, value) from an ngspice wrdata file
proc ringdown::read_wrdata {path} {
    if {![file readable $path]} {
        error "ringdown: cannot read $path"
    }
    set fh [open $path r]
    set times {}
    set values {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set line_number 0
    while {[gets $fh line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2
                || ![regexp $number [lindex $fields 0]]
                || ![regexp $number [lindex $fields 1]]} {
            close $fh
            error "ringdown: line $line_number of $path is not two numbers: $line"
        }
        lappend times [expr {double([lindex $fields 0])}]
        lappend values [expr {double([lindex $fields 1])}]
    }
    close $fh
    if {[llength $times] < 10} {
        error "ringdown: $path holds [llength $times] points"
    }
    return [list $times $values]
}

# fit a ring-down after a pulse of the given width at tstart
# The baseline is the mean of the tbase seconds before tstart, and the fit starts at the end of the
# pulse, where the response is a free damped sine. A width of 0 fits a step response.
proc ringdown::fit {times values tstart {width 0.0} {tbase 5e-6} {floor 0.02}} {
    variable pi

    # subtract the baseline
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $tstart - $tbase && $t < $tstart} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "ringdown: no samples before the step at $tstart"
    }
    set base [expr {$sum / $count}]
    if {$width < 0.0} {
        error "ringdown: negative pulse width $width"
    }
    set ts {}
    set vs {}
    foreach t $times v $values {
        if {$t > $tstart + $width} {
            lappend ts $t
            lappend vs [expr {$v - $base}]
        }
    }
    if {[llength $ts] < 10} {
        error "ringdown: no samples after the pulse at $tstart"
    }

    # find zero crossings by linear interpolation
    set crossings {}
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set v0 [lindex $vs [expr {$i - 1}]]
        set v1 [lindex $vs $i]
        if {($v0 < 0.0 && $v1 >= 0.0) || ($v0 > 0.0 && $v1 <= 0.0)} {
            set t0 [lindex $ts [expr {$i - 1}]]
            set t1 [lindex $ts $i]
            lappend crossings [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
    }

    # take the peak between each pair of crossings, with a parabola through the top three samples
    set peaks {}
    set index 0
    for {set k 1} {$k < [llength $crossings]} {incr k} {
        set ta [lindex $crossings [expr {$k - 1}]]
        set tb [lindex $crossings $k]
        set best -1
        set best_abs -1.0
        for {set i $index} {$i < [llength $ts]} {incr i} {
            set t [lindex $ts $i]
            if {$t < $ta} { set index $i; continue }
            if {$t > $tb} break
            set a [expr {abs([lindex $vs $i])}]
            if {$a > $best_abs} { set best_abs $a; set best $i }
        }
        if {$best < 1 || $best >= [llength $ts] - 1} continue
        set ym [expr {abs([lindex $vs [expr {$best - 1}]])}]
        set y0 $best_abs
        set yp [expr {abs([lindex $vs [expr {$best + 1}]])}]
        set denom [expr {$ym - 2.0 * $y0 + $yp}]
        set shift [expr {$denom == 0.0 ? 0.0 : 0.5 * ($ym - $yp) / $denom}]
        set step [expr {[lindex $ts [expr {$best + 1}]] - [lindex $ts $best]}]
        set tpeak [expr {[lindex $ts $best] + $shift * $step}]
        set apeak [expr {$y0 - 0.25 * ($ym - $yp) * $shift}]
        lappend peaks [list $tpeak $apeak]
    }
    if {[llength $peaks] < 3} {
        error "ringdown: only [llength $peaks] half-cycles found"
    }

    # keep the peaks above floor times the first, so offsets and noise stay out of the fit
    set first [lindex $peaks 0 1]
    set used {}
    foreach peak $peaks {
        if {[lindex $peak 1] < $floor * $first} break
        lappend used $peak
    }
    if {[llength $used] < 3} {
        error "ringdown: only [llength $used] peaks above [expr {$floor * 100}]% of the first"
    }

    # ringing frequency from the crossings that bracket the peaks used
    set last [expr {[llength $used]}]
    set span [expr {[lindex $crossings $last] - [lindex $crossings 0]}]
    set fd [expr {$last / (2.0 * $span)}]

    # decay rate from a least-squares line through log peak heights
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach peak $used {
        set x [lindex $peak 0]
        set y [expr {log([lindex $peak 1])}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set alpha [expr {-$slope}]
    if {$alpha <= 0.0} {
        error "ringdown: the response does not decay (alpha = $alpha)"
    }

    set f0 [expr {sqrt($fd * $fd + ($alpha / (2.0 * $pi)) ** 2)}]
    set q [expr {$pi * $f0 / $alpha}]
    return [dict create f0 $f0 q $q fd $fd alpha $alpha peaks [llength $used]]
}

# command line: ringdown.tcl FILE TSTART F_TARGET Q_TARGET ?WIDTH?
if {[info exists argv0] && [file tail $argv0] eq "ringdown.tcl"} {
    if {[llength $argv] < 4 || [llength $argv] > 5} {
        puts stderr "usage: ringdown.tcl FILE TSTART F_TARGET Q_TARGET ?WIDTH?"
        exit 2
    }
    lassign $argv path tstart ftarget qtarget width
    if {$width eq ""} {
        set width 0.0
    }
    if {[catch {
        puts "ringdown: fitting $path from [expr {$tstart + $width}] s"
        lassign [ringdown::read_wrdata $path] times values
        set result [ringdown::fit $times $values $tstart $width]
    } message]} {
        puts stderr $message
        exit 1
    }
    set f0 [dict get $result f0]
    set q [dict get $result q]
    puts [format "f0_mhz = %.5f" [expr {$f0 / 1e6}]]
    puts [format "q = %.4f" $q]
    puts [format "f0_err_pct = %.4f" [expr {100.0 * abs($f0 - $ftarget) / $ftarget}]]
    puts [format "q_err_pct = %.4f" [expr {100.0 * abs($q - $qtarget) / $qtarget}]]
}
