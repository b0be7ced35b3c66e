# Model records

set root [pwd]
set work [file join $root build model_records]
set document [file join $root doc model.md]
set corners {tt slow_cold fast_hot}
set targets {2 4 8}
set scales {-1 -0.5 0 0.5 1}
set started [clock seconds]

proc fail {message} {
    puts "model_records: FAILED, $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc field {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in:\n$text"
    }
    return $value
}

file mkdir $work

# parameters at each corner from the model bench
foreach corner $corners {
    set out [file join $work bench_$corner]
    puts "model_records: model bench at $corner"
    if {[catch {exec signoff sim signoff/dulcet.toml model --corner $corner --out $out >@ stdout 2>@ stderr} message]} {
        fail "the model bench failed at $corner: $message"
    }
    set params($corner) [file join $out spec model $corner model_params.txt]
    if {![file readable $params($corner)]} {
        fail "no parameter file at $params($corner)"
    }
}

# compile the logic around the model
set vvp [file join $work tb_model.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl dulcet_cal.sv] \
        [file join $root model dulcet_model.sv] [file join $root model tb_model.sv] 2>@1} message]} {
    fail "iverilog: $message"
}

# calibrate over the detector offset at each Qt and corner
set rows {}
foreach corner $corners {
    foreach qt $targets {
        foreach scale $scales {
            set ringdown [file join $work ringdown.txt]
            if {[catch {exec vvp -n $vvp +params=$params($corner) +ringdown=$ringdown +qt=$qt +vos_scale=$scale 2>@1} log]} {
                fail "calibration at $corner, Qt $qt, offset $scale: $log"
            }
            if {[catch {exec tclsh [file join $root scripts ringdown.tcl] $ringdown 360e-6 1e6 $qt 105e-9 2>@1} fit]} {
                fail "ring-down fit at $corner, Qt $qt, offset $scale: $fit"
            }
            set row [list $corner $qt [format %.4g [field $log vos_mv]] [field $log fcode] [field $log qcode] \
                [field $fit f0_mhz] [field $fit f0_err_pct] [field $fit q] [field $fit q_err_pct]]
            puts "model_records: $row"
            lappend rows $row
        }
    }
}

# f0 and Q against both codes from the model's equations
foreach corner $corners {
    set sweep [file join $work sweep_$corner.txt]
    if {[catch {exec vvp -n $vvp +params=$params($corner) +sweep=$sweep +ringdown=[file join $work unused.txt] 2>@1} log]} {
        fail "code sweep at $corner: $log"
    }
    foreach line [split [read_text $sweep] "\n"] {
        if {[regexp {^fcode (\d+) f0 (\S+)$} $line -> code value]} {
            set f0($corner,$code) $value
        } elseif {[regexp {^qcode (\d+) q (\S+)$} $line -> code value]} {
            set q($corner,$code) $value
        } elseif {[regexp {^lock (\d+) vos_limit (\S+)$} $line -> code value]} {
            set lock($corner) $code
        } elseif {$line ne ""} {
            fail "cannot read the sweep line: $line"
        }
    }
    if {![info exists lock($corner)]} {
        fail "no lock code in $sweep"
    }
}

# rewrite the records section of doc/model.md
set text [read_text $document]
set start [string first "\n## Records\n" $text]
if {$start < 0} {
    fail "no Records section in $document"
}
set text [string range $text 0 $start]
append text "\n## Records\n\n"
append text "These tables were written by `make model-records`, which runs the `model` bench at each corner for\n"
append text "its parameter file and then calibrates the model with those parameters. The offset is the detector DC\n"
append text "after the quad, from minus to plus the limit that refers to 1.5% of f0 at the preset Q, in steps of half\n"
append text "the limit.\n\n"
append text "### Calibration over the detector offset\n\n"
append text "| Corner | Qt | Offset (mV) | fcode | qcode | f0 (MHz) | f0 error (%) | Q | Q error (%) |\n"
append text "|---|---|---|---|---|---|---|---|---|\n"
foreach row $rows {
    append text "| [join $row { | }] |\n"
}
append text "\n### f0 against the frequency code at Q code 18\n\n"
append text "| fcode | [join $corners { (MHz) | }] (MHz) |\n|---|[string repeat {---|} [llength $corners]]\n"
for {set code 0} {$code < 128} {incr code 8} {
    set cells {}
    foreach corner $corners {
        lappend cells [format %.4f [expr {$f0($corner,$code) / 1e6}]]
    }
    append text "| $code | [join $cells { | }] |\n"
}
set cells {}
foreach corner $corners {
    lappend cells [format %.4f [expr {$f0($corner,127) / 1e6}]]
}
append text "| 127 | [join $cells { | }] |\n"
append text "\n### Q against the Q code at the frequency code nearest 1 MHz\n\n"
set heads {}
foreach corner $corners {
    lappend heads "$corner (fcode $lock($corner))"
}
append text "| qcode | [join $heads { | }] |\n|---|[string repeat {---|} [llength $corners]]\n"
for {set code 0} {$code < 64} {incr code 4} {
    set cells {}
    foreach corner $corners {
        lappend cells [format %.3f $q($corner,$code)]
    }
    append text "| $code | [join $cells { | }] |\n"
}
set cells {}
foreach corner $corners {
    lappend cells [format %.3f $q($corner,63)]
}
append text "| 63 | [join $cells { | }] |\n"

set handle [open $document w]
puts -nonewline $handle $text
close $handle
puts "model_records: wrote $document in [expr {[clock seconds] - $started}] s"
