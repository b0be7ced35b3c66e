# Model bench

set bench_tag model
set started [clock milliseconds]
source [file join [pwd] scripts spice_runner.tcl]

proc number {text} {
    if {![string is double -strict $text]} {
        fail "not a number: $text"
    }
    return [expr {double($text)}]
}

# SPICE value with an optional scale suffix
proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {[string is double -strict $lower]} {
        return [expr {double($lower)}]
    }
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.eE\]+)${suffix}\[a-z\]*\$" $lower -> mantissa]
                && [string is double -strict $mantissa]} {
            return [expr {$mantissa * $scale}]
        }
    }
    fail "cannot read the value $text"
}

# wiring and capacitor units on BP and LP from the extracted core
set signal_nets {bpp bpn lpp lpn}
set partner [dict create bpp bpn bpn bpp lpp lpn lpn lpp]
foreach net $signal_nets {
    set wire($net) 0.0
    set units($net) {}
}
set inside 0
set core_found 0
foreach line [split [read_text $netlist] "\n"] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} continue
    set first [string tolower [lindex $fields 0]]
    if {$first eq ".subckt"} {
        set inside [expr {[string tolower [lindex $fields 1]] eq "biquad_core"}]
        if {$inside} { set core_found 1 }
        continue
    }
    if {$first eq ".ends"} {
        set inside 0
        continue
    }
    if {!$inside} continue
    if {[string match c* $first] && [llength $fields] >= 4} {
        set a [string tolower [lindex $fields 1]]
        set b [string tolower [lindex $fields 2]]
        set value [spice_value [lindex $fields 3]]
        # A capacitor between the two sides of a node counts twice in differential mode.
        foreach {net other} [list $a $b $b $a] {
            if {[lsearch $signal_nets $net] >= 0} {
                set weight 1.0
                if {[dict get $partner $net] eq $other} {
                    set weight 2.0
                }
                set wire($net) [expr {$wire($net) + $weight * $value}]
            }
        }
    }
    if {[string match x* $first] && [lsearch -exact [string tolower $fields] cap_cmim] == 3} {
        set net [string tolower [lindex $fields 1]]
        if {[lsearch $signal_nets $net] >= 0 && [string tolower [lindex $fields 2]] eq "vss"} {
            set width ""
            set length ""
            foreach field [lrange $fields 4 end] {
                regexp -nocase {^w=(\S+)} $field -> width
                regexp -nocase {^l=(\S+)} $field -> length
            }
            if {$width eq "" || $length eq ""} {
                fail "cap_cmim without w and l on $net: $line"
            }
            lappend units($net) [list $width $length]
        }
    }
}
if {!$core_found} {
    fail "no biquad_core subcircuit in $netlist"
}
foreach net $signal_nets {
    if {[llength $units($net)] == 0} {
        fail "no cap_cmim unit on $net in the extracted biquad_core"
    }
    if {$wire($net) <= 0.0} {
        fail "no extracted wiring on $net"
    }
}

# simulate each unit size at the corner
set sizes {}
foreach net $signal_nets {
    foreach size $units($net) {
        if {[lsearch -exact $sizes $size] < 0} {
            lappend sizes $size
        }
    }
}
set body "* capacitor units, 1 V AC across each\n"
set index 0
foreach size $sizes {
    lassign $size width length
    append body "vunit$index unit$index 0 dc 0 ac 1\nxunit$index unit$index 0 cap_cmim w=$width l=$length\n"
    incr index
}
append body ".control\nset num_threads=1\nset numdgt=8\nac lin 1 1meg 1meg\n"
set index 0
foreach size $sizes {
    append body "let value = -imag(i(vunit$index))/(2*pi*1meg)\necho \"unit $index \$&value\"\n"
    incr index
}
append body ".endc\n.end"
set log [run_deck cap_unit "cap_cmim units at the corner" $body]
foreach line [split $log "\n"] {
    if {[regexp {^unit (\d+) (\S+)$} $line -> index value]} {
        set unit_c([lindex $sizes $index]) [number $value]
    }
}
foreach size $sizes {
    if {![info exists unit_c($size)] || $unit_c($size) <= 0.0} {
        fail "no capacitance for the unit $size"
    }
}
foreach net $signal_nets {
    set sum 0.0
    foreach size $units($net) {
        set sum [expr {$sum + $unit_c($size)}]
    }
    set array_c($net) $sum
}

# DAC currents with the bias block, as in the core benches
set log [run_deck dac_sweep "frequency and Q DAC currents" [deck_circuit [file join $root model dac_sweep.sp]]\n[deck_control [file join $root model dac_sweep.sp]]]
if {[string first "dac_sweep: done" $log] < 0} {
    fail "dac_sweep did not finish"
}
foreach line [split $log "\n"] {
    if {[regexp {^dac fcode (\S+) if0 (\S+) if1 \S+ if2 \S+ ifa \S+$} $line -> code value]} {
        set fdac([expr {int([number $code])}]) [number $value]
    }
    if {[regexp {^dac qcode (\S+) igq (\S+) igb (\S+)$} $line -> code gq gb]} {
        set qdac([expr {int([number $code])}]) [number $gb]
        set gq_current [number $gq]
    }
}
set fcodes {0 1 2 4 61 99 127}
for {set code 8} {$code < 128} {incr code 8} {
    lappend fcodes $code
}
foreach code $fcodes {
    if {![info exists fdac($code)]} { fail "no frequency DAC current at code $code" }
}
foreach code {0 1 2 4 8 16 32 63} {
    if {![info exists qdac($code)]} { fail "no Q DAC current at code $code" }
}

# build the frequency DAC from every eighth code with the low bits scaled to the
# slope of their group, the Q DAC bit by bit, and check both against measured codes
set fdac_bits {}
foreach code {1 2 4} {
    lappend fdac_bits [expr {$fdac($code) - $fdac(0)}]
}
proc fdac_at {code} {
    global fdac fdac_bits
    set group [expr {$code & 120}]
    set low 0.0
    for {set bit 0} {$bit < 3} {incr bit} {
        if {$code & (1 << $bit)} { set low [expr {$low + [lindex $fdac_bits $bit]}] }
    }
    if {$group < 120} {
        set span [expr {$fdac([expr {$group + 8}]) - $fdac($group)}]
        set full [expr {$fdac(8) - $fdac(0)}]
    } else {
        set span [expr {$fdac(127) - $fdac(120)}]
        set full [expr {[::tcl::mathop::+ {*}$fdac_bits]}]
    }
    return [expr {$fdac($group) + $span * $low / $full}]
}
set qdac_bits {}
set qdac_sum $qdac(0)
for {set bit 0} {$bit < 6} {incr bit} {
    set step [expr {$qdac([expr {1 << $bit}]) - $qdac(0)}]
    lappend qdac_bits $step
    set qdac_sum [expr {$qdac_sum + $step}]
}
set fdac_lsb [expr {($fdac(127) - $fdac(0)) / 127.0}]
set qdac_lsb [expr {($qdac(63) - $qdac(0)) / 63.0}]
set fdac_miss [expr {max(abs([fdac_at 61] - $fdac(61)), abs([fdac_at 99] - $fdac(99))) / $fdac_lsb}]
set qdac_miss [expr {abs($qdac_sum - $qdac(63)) / $qdac_lsb}]
puts [format "model: the DAC tables miss codes 61 and 99 by %.3f LSB and Q code 63 by %.3f LSB" $fdac_miss $qdac_miss]
if {$fdac_miss > 0.1 || $qdac_miss > 0.1} {
    fail "the DAC tables miss a measured code"
}

# transconductor grids that span every DAC code
set loop_points 16
set gb_points 20
set loop_low [expr {0.9 * $fdac(0)}]
set loop_high [expr {1.1 * $fdac(127)}]
set gb_low [expr {0.9 * $qdac(0)}]
set gb_high [expr {1.1 * $qdac(63)}]
set kinds {}
set irefs {}
for {set index 0} {$index < $loop_points} {incr index} {
    lappend kinds 0
    lappend irefs [expr {$loop_low + ($loop_high - $loop_low) * $index / ($loop_points - 1.0)}]
}
lappend kinds 1
lappend irefs $gq_current
for {set index 0} {$index < $gb_points} {incr index} {
    lappend kinds 2
    lappend irefs [expr {$gb_low * pow($gb_high / $gb_low, $index / ($gb_points - 1.0))}]
}
lappend kinds 0
lappend irefs [fdac_at 64]
set grid "let kinds = vector([llength $kinds])\nlet irefs = vector([llength $irefs])\n"
set index 0
foreach kind $kinds iref $irefs {
    append grid "let kinds\[$index\] = $kind\nlet irefs\[$index\] = [format %.6e $iref]\n"
    incr index
}
set control [string map [list @grid@ $grid] [deck_control [file join $root model ota_grid.sp]]]
set log [run_deck ota_grid "transconductor grid" "[deck_circuit [file join $root benches ota_ac.sp]]\n$control"]
if {[string first "ota_grid: done" $log] < 0} {
    fail "ota_grid did not finish"
}
set points {}
foreach line [split $log "\n"] {
    if {[regexp {^ota kind (\S+) iref (\S+) gm (\S+) phase (\S+) gout (\S+) cin (\S+) cout (\S+)$} $line -> kind iref gm phase gout cin cout]} {
        lappend points [list [number $kind] [number $iref] [number $gm] [number $gout] [number $cin] [number $cout] [number $phase]]
    }
}
if {[llength $points] != [llength $kinds]} {
    fail "ota_grid gave [llength $points] of [llength $kinds] points"
}
set gq_point [lindex $points $loop_points]
set mid_point [lindex $points end]
set gm_gq [lindex $gq_point 2]
set gq_phase [lindex $gq_point 6]
set cin_gq [lindex $gq_point 4]
set cin_loop [lindex $mid_point 4]
set cout_loop [lindex $mid_point 5]

# detector gain and poles from the mixer bench
set log [run_deck mixer "mixer gain and poles" [deck_circuit [file join $root benches mixer.sp]]\n[deck_control [file join $root benches mixer.sp]]]
foreach name {mixer_gain mixer_pole1_khz mixer_pole2_khz} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
        fail "the mixer deck printed no $name"
    }
    set mixer($name) [number $value]
}
if {$mixer(mixer_gain) <= 0.0 || $mixer(mixer_pole1_khz) <= 0.0 || $mixer(mixer_pole2_khz) <= 0.0} {
    fail "mixer gain or pole not positive"
}

# node capacitance a side: units, transconductor terminals, wiring and the pin load
set pin_load 100e-15
set c_bp [expr {($array_c(bpp) + $array_c(bpn) + $wire(bpp) + $wire(bpn)) / 2.0
                + 3.0 * $cout_loop + $cin_loop + $cin_gq + $pin_load}]
set c_lp [expr {($array_c(lpp) + $array_c(lpn) + $wire(lpp) + $wire(lpn)) / 2.0
                + $cout_loop + $cin_loop + $pin_load}]
puts [format "model: BP %.1f fF of units, %.1f fF of wiring, %.1f fF of terminals" \
    [expr {($array_c(bpp) + $array_c(bpn)) / 2e-15}] [expr {($wire(bpp) + $wire(bpn)) / 2e-15}] \
    [expr {(3.0 * $cout_loop + $cin_loop + $cin_gq) / 1e-15}]]
puts [format "model: LP %.1f fF of units, %.1f fF of wiring, %.1f fF of terminals" \
    [expr {($array_c(lpp) + $array_c(lpn)) / 2e-15}] [expr {($wire(lpp) + $wire(lpn)) / 2e-15}] \
    [expr {($cout_loop + $cin_loop) / 1e-15}]]

# write the parameter file
# The model's G multiplies the sign of the reference, whose in-phase average is 2/pi.
set pi [expr {acos(-1.0)}]
set params "# dulcet_model parameters at $corner\n"
append params [format "c_bp %.8g\nc_lp %.8g\ngm_gq %.8g\ngq_phase %.8g\n" $c_bp $c_lp $gm_gq $gq_phase]
append params [format "det_gain %.8g\n" [expr {$mixer(mixer_gain) * $pi / 2.0}]]
append params [format "det_pole1_hz %.8g\ndet_pole2_hz %.8g\n" \
    [expr {$mixer(mixer_pole1_khz) * 1e3}] [expr {$mixer(mixer_pole2_khz) * 1e3}]]
for {set index 0} {$index < 16} {incr index} {
    append params [format "i_fdac_base\[%d\] %.8g\n" $index $fdac([expr {8 * $index}])]
}
append params [format "i_fdac_base\[16\] %.8g\n" $fdac(127)]
for {set bit 0} {$bit < 3} {incr bit} {
    append params [format "i_fdac_bit\[%d\] %.8g\n" $bit [lindex $fdac_bits $bit]]
}
append params [format "i_gb_zero %.8g\n" $qdac(0)]
for {set bit 0} {$bit < 6} {incr bit} {
    append params [format "i_gb_bit\[%d\] %.8g\n" $bit [lindex $qdac_bits $bit]]
}
for {set index 0} {$index < $loop_points} {incr index} {
    lassign [lindex $points $index] kind iref gm gout cin cout phase
    append params [format "loop_iref\[%d\] %.8g\nloop_gm\[%d\] %.8g\nloop_gout\[%d\] %.8g\nloop_phase\[%d\] %.8g\n" \
        $index $iref $index $gm $index $gout $index $phase]
}
for {set index 0} {$index < $gb_points} {incr index} {
    lassign [lindex $points [expr {$loop_points + 1 + $index}]] kind iref gm gout cin cout phase
    append params [format "gb_iref\[%d\] %.8g\ngb_gm\[%d\] %.8g\ngb_phase\[%d\] %.8g\n" \
        $index $iref $index $gm $index $phase]
}
set params_path [file join $run_dir model_params.txt]
write_text $params_path $params
puts "model: parameters in $params_path"

# compile the logic around the model
set since [clock milliseconds]
set vvp [file join $run_dir tb_model.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl dulcet_cal.sv] \
        [file join $root model dulcet_model.sv] [file join $root model tb_model.sv] 2>@1} message]} {
    fail "iverilog: $message"
}

# Calibrate once without offset, for the codes that the core is compared at, then at
# Qt = 2, 4 and 8 with the detector offset at both signs.
proc calibrate {qt sign} {
    global run_dir vvp params_path root
    set since [clock milliseconds]
    set tag [string map {- m} "qt${qt}_vos$sign"]
    set ringdown [file join $run_dir ringdown_$tag.txt]
    if {[catch {exec vvp -n $vvp +params=$params_path +ringdown=$ringdown +qt=$qt +vos_scale=$sign 2>@1} log]} {
        fail "calibration $tag: $log"
    }
    write_text [file join $run_dir calibrate_$tag.log] $log
    set result [dict create]
    foreach name {fcode qcode t_cal_us vos_mv} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
            fail "calibration $tag printed no $name"
        }
        dict set result $name [number $value]
    }
    if {[catch {exec tclsh [file join $root scripts ringdown.tcl] $ringdown 360e-6 1e6 $qt 105e-9 2>@1} fit]} {
        fail "ring-down fit $tag: $fit"
    }
    foreach name {f0_mhz q f0_err_pct q_err_pct} {
        if {![regexp -line "^$name = (\\S+)\$" $fit -> value]} {
            fail "ring-down fit $tag printed no $name"
        }
        dict set result $name [number $value]
    }
    puts [format "model: %s codes %d %d, f0 %.5f MHz, Q %.4f, in %s" $tag \
        [expr {int([dict get $result fcode])}] [expr {int([dict get $result qcode])}] \
        [dict get $result f0_mhz] [dict get $result q] [elapsed $since]]
    return $result
}

set nominal [calibrate 4 0]
foreach qt {2 4 8} {
    set worst_f0($qt) 0.0
    set worst_q($qt) 0.0
    foreach sign {1 -1} {
        set result [calibrate $qt $sign]
        set worst_f0($qt) [expr {max($worst_f0($qt), [dict get $result f0_err_pct])}]
        set worst_q($qt) [expr {max($worst_q($qt), [dict get $result q_err_pct])}]
        if {$sign == 1} {
            set vos_mv [dict get $result vos_mv]
        }
    }
}

# AC run of the transistor core at the model's codes
set fcode [expr {int([dict get $nominal fcode])}]
set qcode [expr {int([dict get $nominal qcode])}]
set circuit [deck_circuit [file join $root benches core_qsweep.sp]]
if {![regsub -line {^\.param fcode=\S+ qcode=\S+$} $circuit ".param fcode=$fcode qcode=$qcode" circuit]} {
    fail "no fcode and qcode parameter line in benches/core_qsweep.sp"
}
set log [run_deck core_ac "biquad core at the model's codes" "$circuit\n[deck_control [file join $root model core_ac.sp]]"]
if {![regexp -line {^core f0 (\S+) q (\S+)$} $log -> core_f0 core_q]} {
    fail "the core AC run found no -3 dB band"
}
set core_f0 [number $core_f0]
set core_q [number $core_q]
set model_f0 [expr {[dict get $nominal f0_mhz] * 1e6}]
set agreement [expr {100.0 * abs($model_f0 - $core_f0) / $core_f0}]

# figures
puts [format "f0_err_pct = %.4f" $worst_f0(4)]
puts [format "agreement_pct = %.4f" $agreement]
puts [format "q_err_qt2_pct = %.4f" $worst_q(2)]
puts [format "q_err_qt4_pct = %.4f" $worst_q(4)]
puts [format "q_err_qt8_pct = %.4f" $worst_q(8)]
puts "fcode = $fcode"
puts "qcode = $qcode"
puts [format "model_f0_mhz = %.5f" [expr {$model_f0 / 1e6}]]
puts [format "core_f0_mhz = %.5f" [expr {$core_f0 / 1e6}]]
puts [format "model_q = %.4f" [dict get $nominal q]]
puts [format "core_q = %.4f" $core_q]
puts [format "vos_mv = %.4f" $vos_mv]
puts [format "c_bp_pf = %.4f" [expr {$c_bp * 1e12}]]
puts [format "c_lp_pf = %.4f" [expr {$c_lp * 1e12}]]
puts "model: finished in [elapsed $started]"
