# Helpers for a command bench that writes and runs its own ngspice decks
#
# The bench sets bench_tag to its name before sourcing this file. The file checks
# signoff's environment, writes the .spiceinit that loads the kit's OSDI models into
# the run folder, and gives the procedures that build and run the decks.

set root [pwd]

proc fail {message} {
    puts "$::bench_tag: FAILED, $message"
    exit 1
}

proc elapsed {since} {
    return [format "%.1f s" [expr {([clock milliseconds] - $since) / 1000.0}]]
}

# check the environment
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set run_dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set corner $env(SIGNOFF_CORNER)
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir $run_dir
puts "$bench_tag: corner $corner in $run_dir"

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Find the kit's OSDI models next to the model library in the header, because a
# plain ngspice run loads no OSDI models of its own.
set kit_dir ""
foreach line [split [read_text $header] "\n"] {
    if {[regexp -nocase {^\s*\.lib\s+"?([^"\s]+)/models/[^/\s]+"?\s} $line -> found]} {
        set kit_dir $found
        break
    }
}
if {$kit_dir eq ""} {
    fail "no .lib line with a models folder in $header"
}
set osdi_files [lsort [glob -nocomplain -directory [file join $kit_dir osdi] *.osdi]]
foreach needed {psp103.osdi r3_cmc.osdi} {
    if {[lsearch -glob $osdi_files */$needed] < 0} {
        fail "$needed is missing under $kit_dir/osdi"
    }
}
set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
foreach path $osdi_files {
    append init "osdi '$path'\n"
}
append init "setcs sourcepath = ( \$sourcepath '$root' )\n"
write_text [file join $run_dir .spiceinit] $init

# circuit part of a deck, title line and control section removed
proc deck_circuit {path} {
    set lines [split [read_text $path] "\n"]
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.control} $line]} break
        lappend kept $line
    }
    return [join $kept "\n"]
}

# control section of a deck or deck fragment
proc deck_control {path} {
    set text [read_text $path]
    set start [string first ".control" $text]
    if {$start < 0} {
        fail "no .control in $path"
    }
    return [string range $text $start end]
}

# Run one deck in the run folder and return its log. Any ngspice error fails the bench.
proc run_deck {name title body} {
    global run_dir header netlist
    set since [clock milliseconds]
    set deck [file join $run_dir $name.sp]
    set log [file join $run_dir $name.log]
    write_text $deck "$title\n.include $header\n.include $netlist\n$body\n"
    puts "$::bench_tag: running $name"
    set status [catch {exec sh -c "cd '$run_dir' && ngspice -b '$name.sp' > '$name.log' 2> '$name.err'"} message]
    if {$status} {
        fail "ngspice stopped on $name ($message), see $log"
    }
    set text [read_text $log]
    foreach line [split "$text\n[read_text [file join $run_dir $name.err]]" "\n"] {
        if {[regexp -nocase {^\s*error|fatal|timestep too small} $line]} {
            fail "$name: $line"
        }
    }
    puts "$::bench_tag: $name done in [elapsed $since]"
    return $text
}
