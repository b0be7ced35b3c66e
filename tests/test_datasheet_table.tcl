# Datasheet table tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/datasheet_table.tcl

set cases tests/cases/datasheet_table
set work build/tests/datasheet_table
file mkdir $work
set passed 0
set failed 0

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

# cells of the table line for one row
proc row_cells {text row} {
    foreach line [split $text "\n"] {
        if {[string match "| $row |*" $line]} {
            set cells {}
            set line [string map [list "\\|" "\x01"] $line]
            foreach cell [split [string range $line 2 end-2] |] {
                lappend cells [string map [list "\x01" "\\|"] [string trim $cell]]
            }
            return $cells
        }
    }
    return {}
}

# run the script as a command and return its exit status
proc run_script {args} {
    set status 0
    if {[catch {exec tclsh scripts/datasheet_table.tcl {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

# known answers, forward order
puts "test: building the table from $cases/forward"
set forward [table::build $cases/config.toml . $cases/pending [list $cases/forward/demo/spec/values.csv]]
set header [row_cells $forward Row]
check "columns follow the corners" {$header eq {Row Parameter Limit typ slow fast Least Typical Greatest Source Bench Run}}

set gain [row_cells $forward gain]
check "gain: corners" {[lrange $gain 3 5] eq {3 2.5 4.25}}
check "gain: least, typical, greatest" {[lrange $gain 6 8] eq {2.5 3 4.25}}
check "gain: both limits" {[lindex $gain 2] eq "2 to 5"}
check "gain: the core is extracted" {[lindex $gain 9] eq "extracted"}
check "gain: a pending key does not hide figures" {[lindex $gain 11] eq "signoff run demo"}
check "gain: a bar in the text is escaped" {[string match {*with a \\| in its text*} $forward]}

set model [row_cells $forward model_err]
check "model_err: not run at every corner" {[lrange $model 3 8] eq {{not run} {not run} {not run} {not run} {not run} {not run}}}
check "model_err: reason from the pending list" {[lindex $model 11] eq "not run: the model is not built"}
check "model_err: source is the model" {[lindex $model 9] eq "model"}

set logic [row_cells $forward logic_fail]
check "logic_fail: typical only" {[lrange $logic 3 5] eq {0 n/a n/a}}
check "logic_fail: source is the logic" {[lindex $logic 9] eq "logic"}

set current [row_cells $forward current]
check "current: no figure and not pending" {[lindex $current 11] eq "not run: no figure in this run"}
check "current: corners outside the row are n/a" {[lrange $current 3 5] eq {{not run} n/a n/a}}
check "current: limit with unit" {[lindex $current 2] eq "at most 50 uA"}

set err [row_cells $forward err_mismatch]
check "err_mismatch: worst of a max row is the greatest" {[lindex $err 3] eq "1.75 (worst of 3)"}
check "err_mismatch: samples only at typical" {[lrange $err 4 5] eq {n/a n/a}}
check "err_mismatch: least, mean, greatest" {[lrange $err 6 8] eq {0.25 {0.8333 (mean)} 1.75}}
check "err_mismatch: top_cal is schematic" {[lindex $err 9] eq "schematic"}

set q63 [row_cells $forward q63_mismatch]
check "q63_mismatch: worst of a min row is the least" {[lindex $q63 3] eq "11.25 (worst of 3)"}

set qt8 [row_cells $forward q_error_qt8]
check "q_error_qt8: at its own corner with its condition" {[lrange $qt8 3 5] eq {n/a {1.25 (qtarget=8)} n/a}}
check "q_error_qt8: no typical figure" {[lindex $qt8 7] eq "not run"}

set spread [row_cells $forward spread]
check "spread: quoted where with a comma" {[lindex $spread 3] eq "0.125 (sigma of 3 samples)"}

# the same figures in reverse order
puts "test: building the table from $cases/reverse"
set reverse [table::build $cases/config.toml . $cases/pending [list $cases/reverse/demo/spec/values.csv]]
check "reverse order gives the same table" {$reverse eq $forward}

# worst picks on unequal values in both orders
set max_row [dict create max 4]
set min_row [dict create min 10]
check "worst of a max row, rising" {[table::worst $max_row {0.5 1.75 0.25}] == 1.75}
check "worst of a max row, falling" {[table::worst $max_row {0.25 1.75 0.5}] == 1.75}
check "worst of a min row, rising" {[table::worst $min_row {11.25 13.5 14}] == 11.25}
check "worst of a min row, falling" {[table::worst $min_row {14 13.5 11.25}] == 11.25}
set both_row [dict create min 2 max 5]
check "worst of a two-sided row, low side" {[table::worst $both_row {2.25 4.5}] == 2.25}
check "worst of a two-sided row, high side" {[table::worst $both_row {2.75 4.5}] == 4.5}

# insertion into a document, run as a command
puts "test: writing the table into a copy of $cases/datasheet.md"
file copy -force $cases/datasheet.md $work/datasheet.md
lassign [run_script -config $cases/config.toml -pending $cases/pending -doc $work/datasheet.md $cases/forward/demo/spec/values.csv] status output
check "command exits 0" {$status == 0}
set written [table::slurp $work/datasheet.md]
check "text outside the markers is kept" {[string match "# Demo\n\nText before the table.\n\n<!-- datasheet table: begin -->\n*" $written] && [string match "*<!-- datasheet table: end -->\n\nText after the table.\n" $written]}
check "old table is replaced" {[string first "old table" $written] < 0}
check "generator and run are named" {[string match "*Generated by `scripts/datasheet_table.tcl` from `$cases/forward/demo/spec/values.csv` (signoff run demo, written *" $written]}
check "table is in the document" {[string first [lindex [split $forward "\n"] 2] $written] > 0}
lassign [run_script -config $cases/config.toml -pending $cases/pending -doc $work/datasheet.md $cases/forward/demo/spec/values.csv] status output
check "a second run leaves the same document" {[table::slurp $work/datasheet.md] eq $written}

# inputs that must fail
puts "test: inputs that must fail"
foreach {name path} [list \
        "missing values file" $work/none/demo/spec/values.csv \
        "garbled value" $cases/garbled/demo/spec/values.csv \
        "wrong header" $cases/header/demo/spec/values.csv \
        "row the configuration lacks" $cases/stranger/demo/spec/values.csv] {
    file copy -force $cases/datasheet.md $work/datasheet.md
    lassign [run_script -config $cases/config.toml -pending $cases/pending -doc $work/datasheet.md $path] status output
    check "$name fails" {$status != 0 && [table::slurp $work/datasheet.md] eq [table::slurp $cases/datasheet.md]}
}
file copy -force $cases/nomarkers.md $work/nomarkers.md
lassign [run_script -config $cases/config.toml -pending $cases/pending -doc $work/nomarkers.md $cases/forward/demo/spec/values.csv] status output
check "document without markers fails" {$status != 0}
lassign [run_script -config $cases/none.toml -pending $cases/pending -doc $work/datasheet.md $cases/forward/demo/spec/values.csv] status output
check "missing configuration fails" {$status != 0}
lassign [run_script -config $cases/config.toml -pending $cases/none -doc $work/datasheet.md $cases/forward/demo/spec/values.csv] status output
check "missing pending list fails" {$status != 0}

puts "test_datasheet_table: $passed passed, $failed failed"
exit [expr {$failed > 0}]
