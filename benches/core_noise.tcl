# Biquad core output noise, as a command bench of two decks
#
# .noise needs the sparse solver, which takes about a minute for each operating point of
# the extracted core against about a second with KLU. The frequency code search, which
# takes five or six operating points, therefore runs first with KLU
# (benches/core_noise_search.sp), and the noise deck (benches/core_noise.sp) then runs once
# with the sparse solver at the code found.

set bench_tag core_noise
source [file join [pwd] scripts spice_runner.tcl]

# circuit of the noise deck, and the same circuit with KLU for the search
set circuit [deck_circuit [file join $root benches core_noise.sp]]
set solver_line {.option sparse gminsteps=1}
set code_line {.param fcode=0 qcode=18}
foreach line [list $solver_line $code_line] {
    set found [regexp -all -line -- "^[string map {. \\.} $line]\$" $circuit]
    if {$found != 1} {
        fail "benches/core_noise.sp holds the line '$line' $found times, not once"
    }
}
set klu_circuit [string map [list $solver_line {.option klu gminsteps=1}] $circuit]

# search the frequency code
set log [run_deck search "biquad core frequency code search" \
    "$klu_circuit\n[deck_control [file join $root benches core_noise_search.sp]]"]
foreach line [split $log "\n"] {
    if {[string match "fsearch:*" $line]} {
        puts $line
    }
}
if {![regexp -line {^fcode_1mhz = (\d+)\s*$} $log -> code]} {
    fail "the search printed no frequency code, see [file join $run_dir search.log]"
}
if {![regexp -line {^f0_khz = (\S+)\s*$} $log -> f0_khz]} {
    fail "the search printed no f0, see [file join $run_dir search.log]"
}

# noise at that code
set noise_circuit [string map [list $code_line ".param fcode=$code qcode=18"] $circuit]
set log [run_deck noise "biquad core output noise" \
    "$noise_circuit\n[deck_control [file join $root benches core_noise.sp]]"]
foreach line [split $log "\n"] {
    if {[string match "noise:*" $line] || [string match "core_noise:*" $line]} {
        puts $line
    }
}
set figures {}
foreach name {vn_uvrms vn_1mhz_nv} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value]} {
        fail "the noise deck printed no $name, see [file join $run_dir noise.log]"
    }
    lappend figures $name $value
}

# report
puts "fcode_1mhz = $code"
puts "f0_khz = $f0_khz"
foreach {name value} $figures {
    puts "$name = $value"
}
