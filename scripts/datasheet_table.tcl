# Datasheet figure table

namespace eval table {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable begin_marker "<!-- datasheet table: begin -->"
    variable end_marker "<!-- datasheet table: end -->"
}

# read a whole file
proc table::slurp {path} {
    if {![file readable $path]} {
        error "datasheet_table: cannot read $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# parse one TOML value of the kinds the configurations use
proc table::parse_value {text where} {
    variable number
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> inner]} {
        return [string map {\\\" \" \\\\ \\} $inner]
    }
    if {[regexp $number $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split_items $inner $where] {
            lappend items [parse_value $item $where]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set pairs {}
        foreach item [split_items $inner $where] {
            if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.+)$} $item -> key value]} {
                error "datasheet_table: $where: cannot read '$item'"
            }
            dict set pairs $key [parse_value $value $where]
        }
        return $pairs
    }
    error "datasheet_table: $where: cannot read the value '$text'"
}

# split the inside of an array or inline table at its top-level commas
proc table::split_items {text where} {
    set items {}
    set depth 0
    set quoted 0
    set current ""
    foreach char [split $text ""] {
        if {$quoted} {
            append current $char
            if {$char eq "\""} {set quoted 0}
            continue
        }
        switch -- $char {
            "\"" {set quoted 1}
            "\[" - "\{" {incr depth}
            "\]" - "\}" {incr depth -1}
            "," {
                if {$depth == 0} {
                    lappend items $current
                    set current ""
                    continue
                }
            }
        }
        append current $char
    }
    if {$quoted || $depth != 0} {
        error "datasheet_table: $where: unbalanced '$text'"
    }
    if {[string trim $current] ne ""} {
        lappend items $current
    }
    return $items
}

# read the top-level keys and the [[corner]] and [[spec]] tables of one TOML file
# Returns a dict of top (key value ...), corners and specs (lists of dicts).
proc table::read_toml {path} {
    set lines [split [slurp $path] "\n"]
    set top {}
    set corners {}
    set specs {}
    set section top
    set entry {}
    set line_number 0
    set pending ""
    foreach line $lines {
        incr line_number
        set where "$path line $line_number"

        # drop comments outside strings, and join a value that runs over lines
        set line [regsub {^((?:[^"#]|"(?:[^"\\]|\\.)*")*)#.*$} $line {\1}]
        if {$pending ne ""} {
            set line "$pending $line"
            set pending ""
        }
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^[A-Za-z0-9_.-]+\s*=} $line]
                && [string length [regsub -all {[^\[\{]} $line ""]] > [string length [regsub -all {[^\]\}]} $line ""]]} {
            set pending $line
            continue
        }

        # close the table in hand at a header
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name] || [regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
            if {$section eq "corner"} {lappend corners $entry}
            if {$section eq "spec"} {lappend specs $entry}
            set entry {}
            set section [expr {[string match {\[\[*} $line] && $name in {corner spec} ? $name : "other"}]
            continue
        }
        if {![regexp {^([A-Za-z0-9_.-]+)\s*=\s*(.+)$} $line -> key value]} {
            error "datasheet_table: $where: cannot read '$line'"
        }
        switch -- $section {
            top {dict set top $key [parse_value $value $where]}
            corner - spec {dict set entry $key [parse_value $value $where]}
            other {parse_value $value $where}
        }
    }
    if {$pending ne ""} {
        error "datasheet_table: $path ends inside a value"
    }
    if {$section eq "corner"} {lappend corners $entry}
    if {$section eq "spec"} {lappend specs $entry}
    return [dict create top $top corners $corners specs $specs]
}

# read a configuration and the files it includes, from the project's root
proc table::read_config {path root} {
    set config [read_toml [file join $root $path]]
    set corners {}
    set specs {}
    if {[dict exists $config top include]} {
        foreach included [dict get $config top include] {
            set part [read_config $included $root]
            lappend corners {*}[dict get $part corners]
            lappend specs {*}[dict get $part specs]
        }
    }
    lappend corners {*}[dict get $config corners]
    lappend specs {*}[dict get $config specs]
    return [dict create corners $corners specs $specs]
}

# split a CSV line, with fields in double quotes where they hold commas
proc table::split_csv {line where} {
    set fields {}
    set rest $line
    while {1} {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields [string map {\"\" \"} $field]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields $field
        } else {
            error "datasheet_table: $where: cannot read '$line'"
        }
        if {$separator eq ""} break
    }
    return $fields
}

# read signoff's values.csv: row, where, value, unit, netlist
# Returns a list of {row corner qualifier value unit netlist}.
proc table::read_values {path} {
    variable number
    set lines [split [string trimright [slurp $path] "\n"] "\n"]
    set header [split_csv [string trimright [lindex $lines 0] "\r"] "$path line 1"]
    if {$header ne {row where value unit netlist}} {
        error "datasheet_table: $path has the header '[lindex $lines 0]', not row,where,value,unit,netlist"
    }
    set values {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set line [string trimright $line "\r"]
        if {$line eq ""} continue
        set fields [split_csv $line "$path line $line_number"]
        if {[llength $fields] != 5} {
            error "datasheet_table: $path line $line_number has [llength $fields] fields: $line"
        }
        lassign $fields row where value unit netlist
        if {![regexp $number $value]} {
            error "datasheet_table: $path line $line_number has no number: $line"
        }
        if {![regexp {^([A-Za-z0-9_.+-]+)(.*)$} $where -> corner qualifier]} {
            error "datasheet_table: $path line $line_number names no corner: $line"
        }
        lappend values [list $row $corner [string trim $qualifier " ,"] $value $unit $netlist]
    }
    if {[llength $values] == 0} {
        error "datasheet_table: $path holds no figures"
    }
    return $values
}

# name the run that wrote a values.csv from its folder
proc table::run_label {path} {
    set folder [file tail [file dirname [file dirname [file normalize $path]]]]
    if {[regexp {^(.+)\.sim\.(.+)$} $folder -> config benches]} {
        return "signoff sim $benches"
    }
    return "signoff run $folder"
}

# read the pending list: KEY reason
proc table::read_pending {path} {
    set pending {}
    foreach line [split [slurp $path] "\n"] {
        if {[regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            lappend pending $key [string trim $reason]
        }
    }
    return $pending
}

# reason a row has no figure
proc table::pending_reason {pending row} {
    foreach {key reason} $pending {
        set parts [split $key :]
        if {[llength $parts] == 3 && [lindex $parts 1] eq "spec" && [string match [lindex $parts 2] $row]} {
            return $reason
        }
    }
    return ""
}

# margin of a value against a row's limits; the worst value has the least
proc table::margin {spec value} {
    set margins {}
    if {[dict exists $spec max]} {lappend margins [expr {[dict get $spec max] - $value}]}
    if {[dict exists $spec min]} {lappend margins [expr {$value - [dict get $spec min]}]}
    if {$margins eq {}} {return 0.0}
    return [tcl::mathfunc::min {*}$margins]
}

# pick the value nearest failing its limit
proc table::worst {spec values} {
    set found [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {[margin $spec $value] < [margin $spec $found]} {
            set found $value
        }
    }
    return $found
}

# whether a row is held at a corner: its own corners, or the typical alone for samples
proc table::holds {spec corner typical} {
    if {[dict exists $spec corners]} {
        return [expr {$corner in [dict get $spec corners]}]
    }
    if {[dict exists $spec samples]} {
        return [expr {$corner eq $typical}]
    }
    return 1
}

proc table::limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set text "[dict get $spec min] to [dict get $spec max]$unit"
    } elseif {[dict exists $spec max]} {
        set text "at most [dict get $spec max]$unit"
    } elseif {[dict exists $spec min]} {
        set text "at least [dict get $spec min]$unit"
    } else {
        set text "none"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        append text " (stretch)"
    }
    return $text
}

proc table::format_value {value} {
    return [format %.4g $value]
}

# source of a row's figures: the model, the logic, the extracted core or the schematic
proc table::source {spec} {
    set bench [lindex [split [dict get $spec figure] .] 0]
    if {$bench eq "model"} {return model}
    if {$bench in {logic flow}} {return logic}
    if {[dict exists $spec cell] && [dict get $spec cell] eq "biquad_core"} {return extracted}
    return schematic
}

# build the markdown table from the configuration, the pending list and values.csv files
proc table::build {config_path root pending_path value_paths} {
    set config [read_config $config_path $root]
    set pending [read_pending [file join $root $pending_path]]
    set corner_names {}
    set typical ""
    foreach corner [dict get $config corners] {
        lappend corner_names [dict get $corner name]
        if {$typical eq "" && [dict exists $corner process] && [dict get $corner process] eq "tt"} {
            set typical [dict get $corner name]
        }
    }
    if {$typical eq ""} {
        error "datasheet_table: $config_path has no typical corner"
    }
    set specs [dict get $config specs]
    if {[llength $specs] == 0} {
        error "datasheet_table: $config_path has no spec rows"
    }

    # gather every figure by row, refusing a row or corner that the configuration lacks
    set names {}
    foreach spec $specs {
        lappend names [dict get $spec name]
    }
    set figures {}
    set runs {}
    foreach path $value_paths {
        set label [run_label $path]
        puts "datasheet_table: reading $path ($label)"
        foreach entry [read_values $path] {
            lassign $entry row corner qualifier value unit netlist
            if {$row ni $names} {
                error "datasheet_table: $path has a figure for row $row, which $config_path lacks"
            }
            if {$corner ni $corner_names} {
                error "datasheet_table: $path has row $row at corner $corner, which $config_path lacks"
            }
            if {[dict exists $runs $row] && [dict get $runs $row] ne $label} {
                error "datasheet_table: row $row has figures from both [dict get $runs $row] and $label"
            }
            dict set runs $row $label
            dict lappend figures $row [list $corner $qualifier $value]
        }
    }

    # one line for each row
    set lines {}
    lappend lines "| Row | Parameter | Limit | [join $corner_names { | }] | Least | Typical | Greatest | Source | Bench | Run |"
    lappend lines "|[string repeat {---|} [expr {9 + [llength $corner_names]}]]"
    foreach spec $specs {
        set name [dict get $spec name]
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : $name}]
        set bench [lindex [split [dict get $spec figure] .] 0]
        set cells [list $name [string map {| \\|} $about] [limit_text $spec]]
        if {![dict exists $figures $name]} {
            set reason [pending_reason $pending $name]
            if {$reason eq ""} {
                set reason "no figure in this run"
            }
            foreach corner $corner_names {
                lappend cells [expr {[holds $spec $corner $typical] ? "not run" : "n/a"}]
            }
            lappend cells "not run" "not run" "not run" [source $spec] "`$bench`" [string map {| \\|} "not run: $reason"]
            lappend lines "| [join $cells { | }] |"
            continue
        }
        set all {}
        foreach corner $corner_names {
            set here {}
            set qualifiers {}
            foreach figure [dict get $figures $name] {
                lassign $figure at qualifier value
                if {$at eq $corner} {
                    lappend here $value
                    if {$qualifier ne ""} {lappend qualifiers $qualifier}
                }
            }
            lappend all {*}$here
            if {$here eq {}} {
                lappend cells [expr {[holds $spec $corner $typical] ? "not run" : "n/a"}]
            } elseif {[llength $here] == 1} {
                set text [format_value [lindex $here 0]]
                set extra [lsearch -all -inline -not -regexp $qualifiers {^sample }]
                if {$extra ne {}} {append text " ([join $extra {, }])"}
                lappend cells $text
            } else {
                lappend cells "[format_value [worst $spec $here]] (worst of [llength $here])"
            }
        }

        # least, typical and greatest; typical is the typical corner's figure, or the mean of its samples
        set typical_values {}
        foreach figure [dict get $figures $name] {
            lassign $figure at qualifier value
            if {$at eq $typical} {lappend typical_values $value}
        }
        if {$typical_values eq {}} {
            set typical_text "not run"
        } elseif {[llength $typical_values] == 1} {
            set typical_text [format_value [lindex $typical_values 0]]
        } else {
            set sum 0.0
            foreach value $typical_values {set sum [expr {$sum + $value}]}
            set typical_text "[format_value [expr {$sum / [llength $typical_values]}]] (mean)"
        }
        lappend cells [format_value [tcl::mathfunc::min {*}$all]] $typical_text \
            [format_value [tcl::mathfunc::max {*}$all]] [source $spec] "`$bench`" [dict get $runs $name]
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines "\n"]
}

# write the table between the markers of a document
proc table::insert {document text} {
    variable begin_marker
    variable end_marker
    set content [slurp $document]
    set first [string first $begin_marker $content]
    set last [string first $end_marker $content]
    if {$first < 0 || $last < $first
            || [string first $begin_marker $content [expr {$first + 1}]] >= 0
            || [string first $end_marker $content [expr {$last + 1}]] >= 0} {
        error "datasheet_table: $document needs one '$begin_marker' line and one '$end_marker' line after it"
    }
    set head [string range $content 0 [expr {$first + [string length $begin_marker] - 1}]]
    set tail [string range $content $last end]
    set fh [open $document w]
    puts -nonewline $fh "$head\n$text\n$tail"
    close $fh
}

proc table::main {arguments} {

    # options, then the values.csv files
    set options [dict create -config signoff/dulcet.toml -pending signoff/pending -doc doc/datasheet.md -root .]
    set paths {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {[string match -* $word]} {
            if {![dict exists $options $word] || $index + 1 >= [llength $arguments]} {
                error "datasheet_table: usage: tclsh scripts/datasheet_table.tcl ?-config TOML? ?-pending FILE? ?-doc MD? ?-root DIR? VALUES.csv ..."
            }
            dict set options $word [lindex $arguments [incr index]]
        } else {
            lappend paths $word
        }
    }
    if {$paths eq {}} {
        set paths [list build/signoff/dulcet/spec/values.csv]
    }

    # build and insert
    set body [build [dict get $options -config] [dict get $options -root] [dict get $options -pending] $paths]
    set sources {}
    foreach path $paths {
        set stamp [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
        lappend sources "`$path` ([run_label $path], written $stamp)"
    }
    set line "Generated by `scripts/datasheet_table.tcl` from [join $sources {, }]."
    insert [dict get $options -doc] "$line\n\n$body"
    puts "datasheet_table: wrote the table into [dict get $options -doc]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {table::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
