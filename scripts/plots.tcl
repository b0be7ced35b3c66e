# Datasheet plots

namespace eval plots {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# read a wrdata file with a header line of vector names
# Every other line must hold one number for each name.
proc plots::read_table {path names} {
    variable number
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set fh [open $path r]
    set header [regexp -all -inline {\S+} [gets $fh]]
    if {$header ne $names} {
        close $fh
        error "plots: $path has columns '$header', expected '$names'"
    }
    set rows {}
    set line_number 1
    while {[gets $fh line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != [llength $names]} {
            close $fh
            error "plots: line $line_number of $path has [llength $fields] fields: $line"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                close $fh
                error "plots: line $line_number of $path is not numbers: $line"
            }
        }
        lappend rows $fields
    }
    close $fh
    if {[llength $rows] < 10} {
        error "plots: $path holds [llength $rows] rows"
    }
    return $rows
}

# read the figures a bench printed as "name = number"
proc plots::read_figures {path names} {
    variable number
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set figures {}
    foreach name $names {
        set value {}
        foreach {match found} [regexp -all -line -inline "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text] {
            set value $found
        }
        if {$value eq {} || ![regexp $number $value]} {
            error "plots: $path prints no figure $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# write rows as a data file for gnuplot
proc plots::write_data {path rows} {
    set fh [open $path w]
    foreach row $rows {
        puts $fh [join $row " "]
    }
    close $fh
}

# check that a PNG was written and is small
proc plots::check_png {path} {
    if {![file exists $path]} {
        error "plots: gnuplot wrote no $path"
    }
    set fh [open $path rb]
    set magic [read $fh 8]
    close $fh
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        error "plots: $path is not a PNG"
    }
    set size [file size $path]
    if {$size > 150000} {
        error "plots: $path is $size bytes"
    }
    puts "plots: wrote $path ($size bytes)"
}

proc plots::main {arguments} {

    # options
    set options [dict create \
        -response build/signoff/plots.sim.plot_response/spec/plot_response/tt \
        -trace build/signoff/plots.sim.plot_calibration/spec/plot_calibration/tt \
        -noise build/signoff/plots.sim.core_noise/spec/core_noise/tt \
        -out doc \
        -work build/plots]
    if {[llength $arguments] % 2 != 0} {
        error "plots: usage: tclsh scripts/plots.tcl ?-response DIR? ?-trace DIR? ?-noise DIR? ?-out DIR? ?-work DIR?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "plots: unknown option $key"
        }
        dict set options $key $value
    }
    set response [dict get $options -response]
    set trace [dict get $options -trace]
    set noise [dict get $options -noise]
    set out [dict get $options -out]
    set work [dict get $options -work]
    if {[auto_execok gnuplot] eq {}} {
        error "plots: gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    file mkdir $work $out

    # response at Q = 2, 4 and 8
    puts "plots: reading the response from $response"
    set figures [read_figures $response/run.log \
        {fcode_1mhz qcode_q2 qcode_q4 qcode_q8 q_q2 q_q4 q_q8 f0_mhz_q2 f0_mhz_q4 f0_mhz_q8}]
    set fcode [dict get $figures fcode_1mhz]
    set curves {}
    foreach target {2 4 8} colour {"#1f5fa8" "#c0392b" "#2e8b57"} {
        set rows [read_table $response/response_q$target.txt {frequency bp_db lp_db}]
        write_data $work/response_q$target.dat $rows
        set label [format "Q %.2f (QCODE %d)" [dict get $figures q_q$target] [dict get $figures qcode_q$target]]
        lappend curves "'$work/response_q$target.dat' using 1:2 with lines lw 2 lc rgb '$colour' title 'BP, $label'"
        lappend curves "'$work/response_q$target.dat' using 1:3 with lines lw 1.5 dt 2 lc rgb '$colour' title 'LP, $label'"
    }
    set f0 [format %.3f [dict get $figures f0_mhz_q4]]

    # calibration trace
    puts "plots: reading the calibration trace from $trace"
    set figures [read_figures $trace/run.log {t_cal_us fcode qcode}]
    set rows [read_table $trace/caltrace.txt {time fcode qcode done lp det}]
    set t_done {}
    foreach row $rows {
        if {[lindex $row 3] > 0.5} {
            set t_done [lindex $row 0]
            break
        }
    }
    if {$t_done eq {}} {
        error "plots: CAL_DONE never rises in $trace/caltrace.txt"
    }
    set t_enable [expr {$t_done - [dict get $figures t_cal_us] * 1e-6}]
    if {$t_enable < 0} {
        error "plots: t_cal_us in $trace/run.log puts enable before time zero"
    }
    set trace_rows {}
    foreach row $rows {
        lassign $row time code_f code_q done lp det
        set since [expr {($time - $t_enable) * 1e6}]
        lappend trace_rows [list $since $code_f $code_q [expr {$lp * 1e3}] [expr {$det * 1e3}]]
    }
    write_data $work/caltrace.dat $trace_rows
    set t_cal [format %.1f [dict get $figures t_cal_us]]
    set final_f [dict get $figures fcode]
    set final_q [dict get $figures qcode]

    # output noise density
    puts "plots: reading the noise density from $noise"
    set figures [read_figures $noise/command.log {vn_uvrms fcode_1mhz}]
    set rows [read_table $noise/noise_density.txt {frequency onoise_spectrum}]
    set noise_rows {}
    foreach row $rows {
        lappend noise_rows [list [lindex $row 0] [expr {[lindex $row 1] * 1e9}]]
    }
    write_data $work/noise.dat $noise_rows
    set vn [format %.0f [dict get $figures vn_uvrms]]
    set noise_fcode [dict get $figures fcode_1mhz]

    # write the gnuplot script
    set script $work/plots.gp
    set fh [open $script w]
    puts $fh "# made by scripts/plots.tcl"
    puts $fh "set terminal pngcairo noenhanced size 720,440 font 'sans,10'"
    puts $fh "set grid"

    puts $fh "set output '$out/response.png'"
    puts $fh "set title 'biquad_core, extracted, tt: FCODE $fcode (f0 $f0 MHz at Q 4)'"
    puts $fh "set logscale x"
    puts $fh "set format x '%.0s%c'"
    puts $fh "set xlabel 'Frequency (Hz)'"
    puts $fh "set ylabel 'Gain from the differential input (dB)'"
    puts $fh "set xrange \[1e5:1e7\]"
    puts $fh "set yrange \[-40:25\]"
    puts $fh "set key top right font ',8'"
    puts $fh "plot [join $curves {, }]"
    puts $fh "unset logscale x"
    puts $fh "set format x '%g'"
    puts $fh "set autoscale"

    puts $fh "set output '$out/calibration.png'"
    puts $fh "set terminal pngcairo noenhanced size 720,560 font 'sans,10'"
    puts $fh "unset title"
    puts $fh "set multiplot layout 3,1 title 'top_cal, schematic, tt: FCODE $final_f, QCODE $final_q, CAL_DONE $t_cal us after EN'"
    puts $fh "set xrange \[0:[expr {ceil($t_cal) + 10}]\]"
    puts $fh "set lmargin 10"
    puts $fh "set key top right"
    puts $fh "unset xlabel"
    puts $fh "set ylabel 'Code'"
    puts $fh "set yrange \[0:130\]"
    puts $fh "set arrow 1 from $t_cal, graph 0 to $t_cal, graph 1 nohead dt 3"
    puts $fh "plot '$work/caltrace.dat' using 1:2 with steps lw 2 title 'FCODE', '' using 1:3 with steps lw 2 title 'QCODE'"
    puts $fh "set autoscale y"
    puts $fh "set ylabel 'LP (mV)'"
    puts $fh "set yrange \[-80:80\]"
    puts $fh "plot '$work/caltrace.dat' using 1:4 with lines lw 1 lc rgb '#1f5fa8' title 'LPP - LPN, 100 ns samples'"
    puts $fh "set autoscale y"
    puts $fh "set ylabel 'Detector (mV)'"
    puts $fh "set xlabel 'Time from EN (us)'"
    puts $fh "plot '$work/caltrace.dat' using 1:5 with lines lw 1 lc rgb '#c0392b' title 'detector lowpass output'"
    puts $fh "unset multiplot"
    puts $fh "unset arrow 1"
    puts $fh "set autoscale"

    puts $fh "set terminal pngcairo noenhanced size 720,440 font 'sans,10'"
    puts $fh "set output '$out/noise.png'"
    puts $fh "set title 'biquad_core, extracted, tt, FCODE $noise_fcode, preset QCODE: $vn uVrms from 10 kHz to 10 MHz'"
    puts $fh "set logscale xy"
    puts $fh "set format x '%.0s%c'"
    puts $fh "set xlabel 'Frequency (Hz)'"
    puts $fh "set ylabel 'Density (nV/sqrt(Hz))'"
    puts $fh "plot '$work/noise.dat' using 1:2 with lines lw 2 lc rgb '#1f5fa8' title 'BPP - BPN'"
    puts $fh "set output"
    close $fh

    # run gnuplot
    puts "plots: running gnuplot on $script"
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "plots: gnuplot failed: $message"
    }
    if {$message ne {}} {
        puts $message
    }
    foreach name {response calibration noise} {
        check_png $out/$name.png
    }
    puts "plots: done"
}

if {[catch {plots::main $argv} message]} {
    puts stderr $message
    exit 1
}
