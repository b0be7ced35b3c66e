#!/usr/bin/env tclsh
# Wiring capacitance of the drawn core

set path [expr {$argc > 0 ? [lindex $argv 0] : "build/extracted/biquad_net.spice"}]

# Budgets a side in fF, and the allowed mismatch between the two sides of a node
set budget_fold 10.0
set budget_x 40.0
set budget_node 150.0
set match_pct 1.0

# Read the extracted netlist, joining continuation lines
if {[catch {open $path} file]} {
    puts "wiring: cannot read $path"
    exit 1
}
set lines {}
foreach line [split [read $file] \n] {
    if {[string index $line 0] eq "+"} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $file

# Sum every capacitor on each net
# Only the C elements are wiring; the MIM units are X devices and stay out.
set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
set total [dict create]
set pairs [dict create]
set count 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase c* [lindex $words 0]]} continue
    lassign $words name a b value
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnum]?)} $value -> number suffix]} {
        puts "wiring: unread value in '$line'"
        exit 1
    }
    set farad [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]])}]
    dict set pairs [list $a $b] [expr {[dict exists $pairs [list $a $b]] ? [dict get $pairs [list $a $b]] : 0.0} + $farad]
    incr count
}
if {$count == 0} {
    puts "wiring: no capacitors in $path"
    exit 1
}
puts "wiring: $count capacitors read from $path"

# Add up a node made of several nets
# A capacitor between two nets of one node is left out, because the core joins them.
proc node_total {nets} {
    global pairs
    set sum 0.0
    set found 0
    dict for {pair farad} $pairs {
        lassign $pair a b
        set inside [expr {($a in $nets) + ($b in $nets)}]
        if {$inside == 1} {set sum [expr {$sum + $farad}]}
        if {$inside > 0} {set found 1}
    }
    if {!$found} {return -1}
    return [expr {$sum * 1e15}]
}

# List the nodes: drive and load sides of BP, LP and X, and each transconductor's fold nodes
set nodes {
    BP+ {bpp bpdp} BP- {bpn bpdn} $budget_node
    LP+ {lpp lpdp} LP- {lpn lpdn} $budget_node
    X+ {xp xdp gbp} X- {xn xdn gbn} $budget_x
}
set nodes [subst $nodes]
set instances {}
dict for {pair farad} $pairs {
    foreach net $pair {
        if {[regexp {^(.+)_fold[pn]$} $net -> instance] && $instance ni $instances} {lappend instances $instance}
    }
}
if {[llength $instances] == 0} {
    puts "wiring: no fold nodes found"
    exit 1
}
foreach instance [lsort $instances] {
    lappend nodes "$instance fold+" ${instance}_foldp "$instance fold-" ${instance}_foldn $budget_fold
}

# Report each pair of sides against its budget and against each other
set failures 0
puts [format "%-14s %9s %9s %8s %9s  %s" node "+ fF" "- fF" "diff %" "limit fF" verdict]
foreach {plus plus_nets minus minus_nets limit} $nodes {
    set p [node_total $plus_nets]
    set n [node_total $minus_nets]
    if {$p < 0 || $n < 0} {
        puts [format "%-14s missing in the extraction" [string trimright $plus +]]
        incr failures
        continue
    }
    set diff [expr {100.0 * abs($p - $n) / max(1e-9, ($p + $n) / 2)}]
    set verdict pass
    if {$p > $limit || $n > $limit} {set verdict "over budget"}
    if {$diff > $match_pct} {set verdict [expr {$verdict eq "pass" ? "sides differ" : "$verdict, sides differ"}]}
    if {$verdict ne "pass"} {incr failures}
    puts [format "%-14s %9.2f %9.2f %8.2f %9.1f  %s" [string trimright $plus +] $p $n $diff $limit $verdict]
}
if {$failures} {
    puts "wiring: $failures of [expr {[llength $nodes] / 5}] nodes fail"
    exit 1
}
puts "wiring: every node within its budget"
