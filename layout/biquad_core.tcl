# Biquad core layout

# Device sizes in um, from spice/ota_cell.spice: kind w l fingers
# The input pair takes its width from the variant, split into four fingers.
array set size {
    mref  {nmos 4    4    1}
    mtp   {nmos 16   4    4}
    mtn   {nmos 16   4    4}
    m1    {nmos pair 1    4}
    m2    {nmos pair 1    4}
    mnb   {nmos 4    4    1}
    mnbc  {nmos 2    1    1}
    mpb   {pmos 2    4    1}
    msp   {pmos 15   4    3}
    msn   {pmos 15   4    3}
    mcp   {pmos 4    1    1}
    mcn   {pmos 4    1    1}
    mkp   {nmos 4    1    1}
    mkn   {nmos 4    1    1}
    mcsp  {nmos 1    1    1}
    mcsn  {nmos 1    1    1}
    mna   {nmos 2    4    1}
    mpa   {pmos 1    4    1}
    mpv   {pmos 1    4    1}
    mnv   {nmos 0.3  10   1}
    mnw   {nmos 2    4    1}
    mpw   {pmos 0.5  10   1}
    mfp   {nmos 2    1    1}
    mfn   {nmos 2    1    1}
    mfr   {nmos 2    1    1}
    msfp  {nmos 2    4    1}
    msfn  {nmos 2    4    1}
    msfr  {nmos 2    4    1}
    mct   {pmos 5.5  4    1}
    mca   {pmos 1    0.5  1}
    mcb   {pmos 1    0.5  1}
    mcd   {nmos 0.5  1    1}
}

# Resistor sizes in um, w l; the degeneration comes from the variant
# A long resistor is drawn as an even number of straight segments near 25 um in series.
array set resistor {
    rsp {0.5 192}
    rsn {0.5 192}
    rca {0.5 50}
    rcb {0.5 50}
}

# Transconductor variants from spice/biquad_net.spice: wpair rdeg wdeg
array set variant {
    loop {20 42  0.5}
    q    {10 42  0.5}
    b    {40 0.1 10}
}

# Capacitor units from spice/biquad_net.spice, side in um
set unit_side 25.82
set x_unit_side 8.16

# Connections: drain gate source, or the two ends of a resistor
# mkn and mcn are drawn with source and drain exchanged, so that both outputs lie on the outer side of each pair.
array set pins {
    mref {iref iref vss}      mtp {sp iref vss}         mtn {sn iref vss}
    m1 {foldn inp sp}         m2 {foldp inn sn}         dummy {vss vss vss}
    mnb {nb iref vss}         mnbc {vbp vcasn nb}       mpb {vbp vbp vdd}
    msp {foldp vbp vdd}       msn {foldn vbp vdd}       mcp {outp vcasp foldp}
    mcn {foldn vcasp outn}    mkp {outp vcasn np}       mkn {nn vcasn outn}
    mcsp {np vcmfb vss}       mcsn {nn vcmfb vss}       mna {vbpa iref vss}
    mpa {vbpa vbpa vdd}       mpv {vcasn vbpa vdd}      mnv {vcasn vcasn vss}
    mnw {vcasp iref vss}      mpw {vcasp vcasp vdd}     mfp {vdd sensep fp}
    mfn {vdd sensen fn}       mfr {vdd vcm fr}          msfp {fp iref vss}
    msfn {fn iref vss}        msfr {fr iref vss}        mct {ct vbp vdd}
    mca {vss cms ca}          mcb {vcmfb fr cb}         mcd {vcmfb vcmfb vss}
    rdp {sp cs}  rdn {cs sn}  rsp {fp cms}  rsn {cms fn}  rca {ca ct}  rcb {ct cb}
}

# Finger order in each row, one entry a finger, with - ending a group and + leaving a space inside one
# The devices on the ports stand next to the port zone, to keep their tracks short.
# The fold sources and cascodes stand over the pair, because wiring on the fold nodes
# adds excess phase to every transconductor and raises Q at the top Q codes.
# The tail mirror is one array, the two tails interleaved about the reference.
set half [expr {[lindex $size(mtp) 3] / 2}]
set bottom_row [concat {
    dummy m1 m2 m2 m1 m1 m2 m2 m1 dummy - mkp mkn - mfp mfn mfr - mcsp mcsn mnbc mnv mcd -} \
    [string repeat "mtp mtn " $half] [string repeat "mref " [lindex $size(mref) 3]] \
    [string repeat "mtn mtp " $half] {- mnb mna mnw msfp msfn msfr}]
set top_row {
    msp msn msp msn msp msn mcp mcn + mca mcb mpb mct mpa mpv mpw
}
set top_resistors {{rdp rdn} {rsp rsn} {rca rcb}}

# Channel tracks of the transconductor, bottom up, with a quiet net between the two sides of a port
# The fold nodes take the lowest tracks with empty ones beside them, to keep their stubs from the pair short.
# Empty tracks also keep the port nets off the long rail and bias tracks, which loaded BP, LP and X.
set ota_nets {
    foldn - foldp - vss - inp - iref - inn - vcm - outp - vdd - outn - vbp - sensep - vcasn - sensen -
    sp sn nb vcasp np nn vcmfb vbpa fp fn fr cms ct ca cb
}
set ota_ports {inp inn outp outn sensep sensen iref vcm}

# Port zone at the left end, one slot a micron
# Each pair of port nets has the same neighbours on its two sides, so that the two sides of a node load alike.
set port_slots {{} inp iref inn {} outp vdd outn {} sensep vss sensen {} vcm}
set zone [expr {2.0 + [llength $port_slots]}]
proc slot_x {net} {
    global port_slots
    return [expr {1.0 + [lsearch -exact $port_slots $net]}]
}

set track_pitch 0.64

# Draw a rectangle, in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Draw a via with pads on the metals named (both, below or above), long along y
# A via that lands on a track gets no pad on the track's metal, to keep bumps off its edges.
proc via {level x y {pads both}} {
    set below [expr {$level == 1 ? "m1" : "m$level"}]
    set above m[expr {$level + 1}]
    if {$pads eq "both" || $pads eq "below"} {
        rect $below [expr {$x - 0.11}] [expr {$y - 0.2}] [expr {$x + 0.11}] [expr {$y + 0.2}]
    }
    if {$pads eq "both" || $pads eq "above"} {
        rect $above [expr {$x - 0.11}] [expr {$y - 0.2}] [expr {$x + 0.11}] [expr {$y + 0.2}]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a substrate or well tie: contacts inside a wider diffusion
proc tap {kind x1 y1 x2 y2} {
    rect $kind [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect ${kind}c $x1 $y1 $x2 $y2
}

# Draw vertical and horizontal wires
proc vwire {layer x y1 y2 {width 0.22}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}
proc hwire {layer y x1 x2 {width 0.32}} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

# Label a port on a small square of metal
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Place a generated device with its lower left corner at x y, flipped if asked
# Returns the bounding box and the terminal places in the parent.
set terminal_cache [dict create]
proc place {cell instance generator parameters x y flip} {
    global terminal_cache
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$generator $instance {*}$parameters
    select cell $instance
    if {$flip} {upsidedown}
    set bbox [box values]
    set key [list $generator $parameters]
    if {![dict exists $terminal_cache $key]} {
        set child [instance list celldef $instance]
        load $child
        select top cell
        lassign [box values] cx1 cy1 cx2 cy2
        set places {}
        set names [expr {[string match *mos $generator] ? {D G S} : [string match rppd $generator] ? {R1 R2} : {}}]
        foreach name $names {
            findlabel $name
            lassign [box values] lx ly
            lappend places $name [list [expr {$lx - $cx1}] [expr {$ly - $cy1}] [expr {$cy2 - $cy1}]]
        }
        dict set terminal_cache $key $places
        load $cell
    }
    set result [list bbox $bbox]
    lassign $bbox px1 py1
    dict for {name place} [dict get $terminal_cache $key] {
        lassign $place dx dy height
        if {$flip} {set dy [expr {$height - $dy}]}
        dict set result $name [list [expr {$px1 + $dx}] [expr {$py1 + $dy}]]
    }
    return $result
}

# Place a row of fingers from left to right, one group for each run of one kind
# A PMOS group in a row facing up gets room for a well tie at each end.
# Returns the groups as kind, left, right and top.
proc place_row {cell names y flip wpair connections_name used_name} {
    global size pins zone
    upvar $connections_name connections $used_name used
    set x $zone
    set groups {}
    set group {}
    foreach name [concat $names -] {
        if {$name eq "+"} {
            set x [expr {$x + 1.0}]
            continue
        }
        if {$name eq "-"} {
            if {$group ne ""} {lappend groups $group; set group {}}
            set x [expr {$x + 1.0}]
            continue
        }
        set key [expr {$name eq "dummy" ? "m1" : $name}]
        lassign $size($key) kind w l fingers
        if {$group ne "" && [lindex $group 0] ne $kind} {
            lappend groups $group
            set group {}
            set x [expr {$x + 1.5}]
        }
        if {$group eq ""} {
            set group [list $kind $x $x 0]
            if {$kind eq "pmos" && !$flip} {set x [expr {$x + 1.4}]}
        }
        if {$w eq "pair"} {set w $wpair}
        set finger [expr {double($w) / $fingers}]
        if {$name ne "dummy"} {dict incr used $name}
        set instance ${name}_[dict get [dict incr used all] all]
        set device [place $cell $instance sg13_lv_$kind "w $finger l $l nf 1 guard 0 botc 0" $x $y $flip]
        lassign [dict get $device bbox] x1 y1 x2 y2
        foreach terminal {D G S} net $pins($name) shift {-0.04 0 0.04} {
            lassign [dict get $device $terminal] xt yt
            # Take a source on the row's own rail straight to it, to keep rail stubs out of the channel.
            set rail [expr {$terminal ne "G" && $net eq ($flip ? "vdd" : "vss")}]
            if {$flip} {
                lappend connections [list $net $xt $yt [expr {$rail ? "up" : "top"}]]
                if {$terminal eq "G"} {
                    rect m2 [expr {$xt - 0.11}] [expr {$yt - 0.5}] [expr {$xt + 0.11}] [expr {$yt + 0.1}]
                } elseif {$finger < 1} {
                    rect m2 [expr {$xt - 0.11}] [expr {$yt - 0.2}] [expr {$xt + 0.11}] [expr {$yt + 0.5}]
                }
                if {$finger < 0.5 && $terminal ne "G"} {
                    rect m1 [expr {$xt - 0.15}] $yt [expr {$xt + 0.15}] [expr {$yt + 0.45}]
                }
            } else {
                lappend connections [list $net [expr {$xt + $shift}] $yt [expr {$rail ? "down" : "bottom"}]]
                if {$finger < 0.5 && $terminal ne "G"} {
                    rect m1 [expr {$xt - 0.15}] [expr {$yt - 0.45}] [expr {$xt + 0.15}] $yt
                }
            }
        }
        set x [expr {$x2 + ($flip ? 0.3 : 0.45)}]
        if {$kind eq "pmos" && !$flip} {set right [expr {$x2 + 1.4}]} else {set right $x2}
        lset group 2 $right
        lset group 3 [expr {max([lindex $group 3], $y2)}]
        set x [expr {max($x, $right + 0.3)}]
    }
    return $groups
}

# Draw one transconductor as its own cell
proc draw_ota {cell wpair rdeg wdeg} {
    global size resistor pins bottom_row top_row top_resistors ota_nets ota_ports track_pitch
    cellname create $cell
    load $cell
    set connections {}
    set used [dict create]

    # place the bottom row facing up, then set the channel tracks above it
    # The rails line up because every variant puts its channel at the same height.
    set y_bottom 3.0
    set bottom_groups [place_row $cell $bottom_row $y_bottom 0 $wpair connections used]
    set y_track0 15.0
    set i 0
    foreach net $ota_nets {
        set track($net) [expr {$y_track0 + $i * $track_pitch}]
        incr i
    }
    set y_top_row [expr {$track([lindex $ota_nets end]) + 1.4}]

    # place the top row, flipped so that its terminals face the channel
    set top_groups [place_row $cell $top_row $y_top_row 1 $wpair connections used]
    set x [lindex $top_groups end 2]
    set width [expr {[lindex $bottom_groups end 2] + 1.0}]

    # check the finger count against the size table
    foreach name [array names size] {
        if {[lindex $size($name) 0] ne "nmos" && [lindex $size($name) 0] ne "pmos"} continue
        set count [expr {[dict exists $used $name] ? [dict get $used $name] : 0}]
        if {$count != [lindex $size($name) 3]} {error "$name: $count fingers drawn, [lindex $size($name) 3] in the table"}
    }

    # place the resistor chains, each pair sharing its middle node
    set x [expr {$x + 2.0}]
    set resistor_top 0
    foreach pair $top_resistors {
        set chain {}
        foreach name $pair {
            if {[info exists resistor($name)]} {
                lassign $resistor($name) w l
                set segments [expr {2 * max(1, round($l / 50.0))}]
            } else {
                lassign [list $wdeg [expr {$rdeg * $wdeg}] 1] w l segments
            }
            set length [expr {round(200.0 * $l / $segments) / 200.0}]
            for {set k 0} {$k < $segments} {incr k} {
                set instance ${name}_[expr {$k + 1}]
                set device [place $cell $instance rppd "w $w l $length snake 0 bar 0 guard 0" $x $y_top_row 0]
                lassign [dict get $device bbox] x1 y1 x2 y2
                set ends [lsort -real -index 1 [list [dict get $device R1] [dict get $device R2]]]
                lappend chain [list $name {*}$ends]
                set x [expr {$x2 + 1.0}]
                set resistor_top [expr {max($resistor_top, $y2)}]
            }
        }
        set_chain $chain connections $w
    }
    set width [expr {max($width, $x + 1.0)}]

    # draw the rails: VSS with substrate ties, VDD over the top row
    set device_top 0
    foreach group $top_groups {set device_top [expr {max($device_top, [lindex $group 3])}]}
    set y_tie [expr {$device_top + 1.0}]
    set y_rail [expr {max($resistor_top, $y_tie + 2.0) + 1.0}]
    set y_top [expr {$y_rail + 2.0}]
    rect m1 0 0 $width 2.0
    tap ptap 0.3 0.6 [expr {$width - 0.3}] 1.4
    rect m1 0 $y_rail $width $y_top

    # tie the wells of the bottom row at both ends of each PMOS group
    foreach group $bottom_groups {
        lassign $group kind x1 x2 y2
        if {$kind ne "pmos"} continue
        rect nwell [expr {$x1 - 0.3}] [expr {$y_bottom - 0.6}] [expr {$x2 + 0.3}] [expr {$y2 + 0.4}]
        foreach xs [list [expr {$x1 + 0.1}] [expr {$x2 - 0.7}]] {
            tap ntap $xs $y_bottom [expr {$xs + 0.6}] [expr {$y_bottom + 1.5}]
            via 1 [expr {$xs + 0.3}] [expr {$y_bottom + 0.75}]
            lappend connections [list vdd [expr {$xs + 0.3}] [expr {$y_bottom + 0.75}] bottom]
        }
    }

    # tie the top row above each group: wells to the VDD rail, substrate to the vss track
    foreach group $top_groups {
        lassign $group kind x1 x2 y2
        if {$kind eq "pmos"} {
            rect nwell [expr {$x1 - 0.6}] [expr {$y_top_row - 0.1}] [expr {$x2 + 0.6}] [expr {$y_top + 0.6}]
            tap ntap $x1 [expr {$y_rail + 0.6}] $x2 [expr {$y_rail + 1.4}]
            tap ntap $x1 $y_tie $x2 [expr {$y_tie + 0.8}]
            rect m1 $x1 [expr {$y_tie - 0.1}] $x2 [expr {$y_tie + 0.9}]
            foreach xs [list $x1 [expr {$x2 - 1.0}]] {
                rect m1 $xs $y_tie [expr {$xs + 1.0}] $y_rail
            }
        } elseif {$kind eq "nmos"} {
            tap ptap $x1 $y_tie $x2 [expr {$y_tie + 0.8}]
            rect m1 $x1 [expr {$y_tie - 0.1}] $x2 [expr {$y_tie + 0.9}]
            set xs [expr {($x1 + $x2) / 2}]
            via 1 $xs [expr {$y_tie + 0.4}]
            lappend connections [list vss $xs [expr {$y_tie + 0.4}] top]
        }
    }

    # connect the rails to their tracks in the port zone
    set x_vdd [slot_x vdd]
    set x_vss [slot_x vss]
    lappend connections [list vdd $x_vdd $track(vdd) rail] [list vss $x_vss $track(vss) rail]
    foreach {x y} [list $x_vdd [expr {$y_rail + 1.0}] $x_vss 1.0] net {vdd vss} {
        via 1 $x $y
        via 2 $x [expr {$y + 0.3}]
        via 3 $x [expr {$y + 0.6}]
        vwire m4 $x [expr {$y + 0.6}] $track($net)
        via 3 $x $track($net) above
    }

    # bring the ports out on Metal4 to the top edge
    foreach net $ota_ports {
        set xp [slot_x $net]
        lappend connections [list $net $xp $track($net) rail]
        vwire m4 $xp $track($net) $y_top
        via 3 $xp $track($net) above
        port_label $net m4 $xp [expr {$y_top - 0.11}]
    }
    port_label vdd m1 0.5 [expr {$y_rail + 1.0}]
    port_label vss m1 0.5 1.0
    puts "layout: drew $cell, [format %.1f $width] by [format %.1f $y_top] um"

    # wire every terminal to its track
    foreach connection $connections {
        lassign $connection net x y side
        if {![info exists track($net)]} {error "$cell: no track for $net"}
        set yt $track($net)
        if {$side ni {up down}} {lappend extent($net) $x}
        switch $side {
            up {
                vwire m2 $x $y [expr {$y_tie + 0.6}]
                via 1 $x [expr {$y_tie + 0.4}]
            }
            down {
                vwire m2 $x 0.8 $y
                via 1 $x 1.0
            }
            bottom {
                vwire m2 $x $y [expr {$yt + 0.16}]
                via 2 $x $yt below
            }
            top {
                via 2 $x $y
                via 3 $x [expr {$y - 0.3}]
                vwire m4 $x [expr {$y - 0.3}] $yt
                via 3 $x $yt above
            }
        }
    }
    foreach net [array names extent] {
        set xs [lsort -real $extent($net)]
        hwire m3 $track($net) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
    }
    return [list $width $y_top]
}

# Widen a resistor end pad on Metal2, which the generator draws below the minimum area
proc end_pad {x y width} {
    rect m2 [expr {$x - $width / 2}] [expr {$y - 0.25}] [expr {$x + $width / 2}] [expr {$y + 0.25}]
}

# Join resistor segments into a chain and list the nodes that need a track
# Segment k leaves at its far end when k is even and at its near end when k is odd.
proc set_chain {chain connections_name w} {
    upvar $connections_name connections
    global pins
    set pad [expr {max(0.36, $w - 0.14)}]
    set k 0
    foreach segment $chain {
        lassign $segment name near far
        if {$k == 0} {
            lappend connections [list [lindex $pins($name) 0] {*}$near top]
            end_pad {*}$near $pad
        }
        set exit [expr {$k % 2 ? $near : $far}]
        set next [lindex $chain [expr {$k + 1}]]
        if {$next ne ""} {
            set entry [expr {$k % 2 ? [lindex $next 1] : [lindex $next 2]}]
            hwire m2 [lindex $exit 1] [lindex $exit 0] [lindex $entry 0] 0.37
        }
        if {$next eq "" || [lindex $next 0] ne $name} {
            if {$k % 2} {
                lappend connections [list [lindex $pins($name) 1] {*}$exit top]
                end_pad {*}$exit $pad
            }
        }
        incr k
    }
}

# Place a cell of the script with its origin at x y, mirrored left to right if asked
# getcell puts the lower left corner of the bounding box at the box, so shift by it.
proc place_cell {parent name x y {mirror 0}} {
    load $name
    select top cell
    lassign [box values] x1 y1
    load $parent
    set x [expr {$x + $x1}]
    set y [expr {$y + $y1}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $name
    if {$mirror} {sideways}
}

# Draw a TopVia1 or TopVia2 with a TopMetal1 landing
proc top_via {level x y} {
    if {$level == 5} {
        rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    } else {
        rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    }
}

# Stack vias from Metal1 up to Metal5, each one 0.3 um above the last
proc via_stack {x y} {
    for {set level 1} {$level <= 4} {incr level} {
        via $level $x [expr {$y + ($level - 1) * 0.3}]
    }
}

# Transconductors in row order, with their variant, mirroring and the nets on inp inn outp outn sensep sensen iref
# g0 is mirrored, so that its ports on BP face g1's and BP stays short.
# gA and gq are mirrored, so that their ports on X face gB's and X stays short.
set row {
    g0 loop 1 {inp inn bpdp bpdn bpp bpn if0}
    g1 loop 0 {lpp lpn bpdn bpdp bpn bpp if1}
    g2 loop 0 {bpp bpn lpdp lpdn lpp lpn if2}
    gA loop 1 {xp xn bpdn bpdp bpn bpp ifa}
    gq q    1 {bpp bpn xdp xdn xp xn igq}
    gB b    0 {gbp gbn xdn xdp xn xp igb}
}

# Bus tracks above the row, bottom up
# Each split pair stands on neighbouring tracks, and a bias net separates the groups.
set bus_nets {
    inp vcm inn if0 bpdp bpp if1 lpdp lpp if2 xdp xp gbp
    ifa bpdn bpn igq lpdn lpn igb xdn xn gbn
}
set bus_pitch 0.8
set gaps {{bpdp bpp} {bpdn bpn} {lpdp lpp} {lpdn lpn} {xdp xp} {xp gbp} {xdn xn} {xn gbn}}

# Capacitor array, rows bottom up, 4 by 4 units in common centroid inside a ring of dummies
set array_nets {
    {bpp bpn lpp lpn}
    {lpp lpn bpp bpn}
    {bpn bpp lpn lpp}
    {lpn lpp bpn bpp}
}
# Slots of the lines in each gap and of the headers
# Empty slots keep the two sides of a node apart, and two keep BP and LP apart,
# because a capacitance between BP and LP acts as a conductance and moves Q.
set header_nets {bpp {} bpn {} {} lpn {} lpp}

# Name the loop variant as its schematic, so that it can be checked alone
proc cell_name {kind} {
    return [expr {$kind eq "loop" ? "ota_cell" : "ota_cell_$kind"}]
}

# Draw biquad_net: transconductors, capacitor array, bus and split stubs
proc draw_net {} {
    global variant row bus_nets bus_pitch gaps array_nets header_nets unit_side x_unit_side ota_ports zone
    foreach name [array names variant] {
        lassign $variant($name) wpair rdeg wdeg
        set ota_size($name) [draw_ota [cell_name $name] $wpair $rdeg $wdeg]
    }
    cellname create biquad_net
    load biquad_net

    # lay out the capacitor array
    set unit [expr {$unit_side + 1.2}]
    set gap_x 34.0
    set gap_y 5.0
    set pitch_x [expr {$unit + $gap_x}]
    set pitch_y [expr {$unit + $gap_y}]
    # Put the second column under the gap before g1, so that the lanes up to the bus pass over no line
    set ax0 [expr {[lindex $ota_size([lindex $row 1]) 0] + 0.5 - 2 * $pitch_x}]
    set ay0 10.0
    set ax1 [expr {$ax0 + 5 * $pitch_x + $unit}]
    set ay1 [expr {$ay0 + 5 * $pitch_y + $unit}]
    for {set r 0} {$r < 6} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            set x [expr {$ax0 + $c * $pitch_x}]
            set y [expr {$ay0 + $r * $pitch_y}]
            place biquad_net c_${r}_$c cap_cmim "w $unit_side l $unit_side" $x $y 0
            set cx [expr {$x + $unit / 2}]
            set cy [expr {$y + $unit / 2}]
            set pad [expr {$unit / 2 - 0.8}]

            # tie every bottom plate down to the bar below the array
            rect m5 [expr {$cx - 2.0}] [expr {$y - $gap_y - 0.1}] [expr {$cx + 2.0}] [expr {$y + 0.1}]

            if {$r == 0 || $r == 5 || $c == 0 || $c == 5} {
                # tie a dummy's top plate to its own bottom plate strap
                set yv [expr {$y - $gap_y / 2}]
                rect m6 [expr {$cx - 1.0}] [expr {$yv - 1.0}] [expr {$cx + 1.0}] [expr {$cy - $pad + 0.5}]
                top_via 5 $cx $yv
            } else {
                # run a unit's top plate to its net's line in the gap on its left
                # The two sides of a node swap slots in every other gap, so that their straps are equally long.
                set net [lindex $array_nets [expr {$r - 1}] [expr {$c - 1}]]
                set k [lsearch $header_nets $net]
                set slot [dict get [expr {$c % 2 ? {0 1 2 3 5 4 7 6} : {0 3 2 1 5 6 7 4}}] $k]
                set xl [expr {$x - $gap_x + 2.84 + 4.0 * $slot}]
                rect m6 [expr {$xl - 1.0}] [expr {$cy - 1.0}] [expr {$cx - $pad + 0.5}] [expr {$cy + 1.0}]
                top_via 6 $xl $cy
                lappend lines($k) [list $xl $cy]
            }
        }
    }
    rect m5 [expr {$ax0 - 3.0}] [expr {$ay0 - 7.0}] [expr {$ax1 + 3.0}] [expr {$ay0 - 4.9}]

    # join each net's lines to its header above the array
    set y_header0 [expr {$ay1 + 4.0}]
    set y_header_top [expr {$y_header0 + 4.0 * 7}]
    # Each header runs only over its own lines, because top metal crossing other nets loads BP and LP.
    # A BP line runs up to the BP- header and an LP line to its own, which gave the most even sides in the extraction.
    foreach k {0 2 5 7} {
        set net [lindex $header_nets $k]
        set yh [expr {$y_header0 + 4.0 * $k}]
        set y_line_top [expr {$y_header0 + 4.0 * ($k < 4 ? 2 : $k) + 1.0}]
        set header_y($net) $yh
        set xs {}
        foreach line $lines($k) {
            lassign $line xl cy
            rect m7 [expr {$xl - 1.0}] [expr {$cy - 1.0}] [expr {$xl + 1.0}] $y_line_top
            top_via 6 $xl $yh
            lappend xs $xl
        }
        set xs [lsort -real $xs]
        set header_x($net) [list [lindex $xs 0] [lindex $xs end]]
        rect m6 [expr {[lindex $xs 0] - 1.0}] [expr {$yh - 1.0}] [expr {[lindex $xs end] + 1.0}] [expr {$yh + 1.0}]
    }

    # ring the array with substrate ties and join the bar to it
    set rx0 [expr {$ax0 - 5.0}]
    set rx1 [expr {$ax1 + 5.0}]
    set ry0 [expr {$ay0 - 9.5}]
    set ry1 [expr {$ay1 + 1.0}]
    foreach {x1 y1 x2 y2} [list $rx0 $ry0 $rx1 [expr {$ry0 + 2.0}] $rx0 [expr {$ry1 - 2.0}] $rx1 $ry1 \
            $rx0 $ry0 [expr {$rx0 + 2.0}] $ry1 [expr {$rx1 - 2.0}] $ry0 $rx1 $ry1] {
        rect m1 $x1 $y1 $x2 $y2
        tap ptap [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]
    }
    foreach x [list [expr {$rx0 + 1.0}] [expr {$rx1 - 1.0}]] {
        rect m5 [expr {min($x, $ax0) - 0.5}] [expr {$ay0 - 7.0}] [expr {max($x, $ax1) + 0.5}] [expr {$ay0 - 4.9}]
        via_stack $x [expr {$ay0 - 6.4}]
    }

    # place the transconductors in one row
    # Leave a gap before g1 for the array lanes and one before gB for the X capacitors,
    # so that these Metal5 lines pass over no transconductor, and carry the rails across each gap.
    set lane_gap [dict create g1 19.0 gB 28.0]
    set y_row [expr {$y_header_top + 5.0}]
    set x 0.0
    foreach {name kind mirror nets} $row {
        lassign $ota_size($kind) width height
        if {[dict exists $lane_gap $name]} {
            set lane_x($name) $x
            set x [expr {$x + [dict get $lane_gap $name]}]
            rect m1 $lane_x($name) $y_row $x [expr {$y_row + 2.0}]
            rect m1 $lane_x($name) [expr {$y_row + $height - 2.0}] $x [expr {$y_row + $height}]
        }
        place_cell biquad_net [cell_name $kind] $x $y_row $mirror
        set ota_x($name) $x
        foreach net [concat $nets vcm] port $ota_ports {
            set offset [slot_x $port]
            set xs [expr {$mirror ? $x + $width - $offset : $x + $offset}]
            lappend stub($net) [list $xs [expr {$y_row + $height - 0.22}]]
        }
        set x [expr {$x + $width}]
    }
    set width $x
    set y_top_row [expr {$y_row + $height}]

    # join the ring to the VSS rail
    rect m1 [expr {$rx0 + 20.0}] [expr {$ry1 - 1.0}] [expr {$rx0 + 22.0}] [expr {$y_row + 1.0}]
    rect m1 [expr {$rx1 - 22.0}] [expr {$ry1 - 1.0}] [expr {$rx1 - 20.0}] [expr {$y_row + 1.0}]

    # set the bus tracks
    set y_bus0 [expr {$y_top_row + 1.5}]
    set i 0
    foreach net $bus_nets {
        set track($net) [expr {$y_bus0 + $i * $bus_pitch}]
        incr i
    }
    set y_top [expr {$track([lindex $bus_nets end]) + 1.5}]

    # bring each transconductor port up to its track
    foreach net [array names stub] {
        foreach place $stub($net) {
            lassign $place xs ys
            vwire m4 $xs $ys $track($net)
            via 3 $xs $track($net) above
            lappend extent($net) $xs
        }
    }

    # run the array headers up to the bus on Metal5, all four lanes equally long
    set x_lane [expr {$lane_x(g1) + 2.5}]
    set y_lane_top [expr {max($track(bpp), $track(bpn), $track(lpp), $track(lpn)) + 0.6}]
    foreach net {bpp bpn lpn lpp} offset {0 4.0 10.0 14.0} {
        set xl [expr {$x_lane + $offset}]
        set yt $track($net)
        vwire m5 $xl $y_header0 $y_lane_top 1.0
        lassign $header_x($net) hx1 hx2
        rect m6 [expr {min($xl, $hx1) - 1.0}] [expr {$header_y($net) - 1.0}] [expr {max($xl, $hx2) + 1.0}] [expr {$header_y($net) + 1.0}]
        top_via 5 $xl $header_y($net)
        via 3 $xl $yt above
        via 4 $xl [expr {$yt + 0.3}]
        lappend extent($net) $xl
    }

    # place the X capacitors beside gB and run them up to the bus
    set y_x [expr {$y_row - 16.0}]
    foreach net {xp xn} offset {1.0 14.5} {
        set x [expr {$lane_x(gB) + $offset}]
        place biquad_net c_$net cap_cmim "w $x_unit_side l $x_unit_side" $x $y_x 0
        set side [expr {$x_unit_side + 1.2}]
        set cx [expr {$x + $side / 2}]
        set yv [expr {$y_x + $side + 1.5}]
        rect m6 [expr {$cx - 1.0}] [expr {$y_x + $side - 1.3}] [expr {$cx + 1.0}] $yv
        top_via 5 $cx $yv
        vwire m5 $cx $yv [expr {$track($net) + 0.6}] 1.0
        via 3 $cx $track($net) above
        via 4 $cx [expr {$track($net) + 0.3}]
        lappend extent($net) $cx

        # tie the bottom plate to the VSS rail
        set xt [expr {$x + $side}]
        rect m5 [expr {$xt - 0.5}] [expr {$y_x + 1.0}] [expr {$xt + 3.0}] [expr {$y_x + 2.0}]
        via_stack [expr {$xt + 2.0}] [expr {$y_x + 1.2}]
        rect m1 [expr {$xt + 1.0}] [expr {$y_x + 1.0}] [expr {$xt + 3.0}] [expr {$y_row + 1.0}]
    }

    # draw the facing stubs of each split pair, one Metal4 space apart
    set bridges {}
    set k 0
    foreach pair $gaps {
        lassign $pair lower upper
        set base [expr {[string match x* $lower] ? $ota_x(gB) + $zone + 6.0 : $ota_x(g1) + $zone + 8.0}]
        set xg [expr {$base + 0.8 * ($k % 4)}]
        lassign [lsort -real [list $track($lower) $track($upper)]] y1 y2
        set ym [expr {($y1 + $y2) / 2}]
        via 3 $xg $y1 above
        via 3 $xg $y2 above
        vwire m4 $xg [expr {$y1 - 0.2}] [expr {$ym - 0.105}] 0.5
        vwire m4 $xg [expr {$ym + 0.105}] [expr {$y2 + 0.2}] 0.5
        lappend extent($lower) $xg
        lappend extent($upper) $xg
        lappend bridges [list $xg $ym]
        incr k
    }

    # label every port at the top edge, near the transconductors that use it
    set label_x [dict create \
        inp [expr {$lane_x(g1) - $zone}] inn [expr {$lane_x(g1) - $zone - 0.8}] \
        if0 [expr {$lane_x(g1) - $zone - 1.6}] vcm [expr {$lane_x(g1) - $zone - 2.4}] \
        if1 [expr {$ota_x(g1) + $zone + 13.0}] if2 [expr {$ota_x(g2) + $zone}] \
        ifa [expr {$ota_x(gq) - $zone}] igq [expr {$lane_x(gB) - $zone}] igb [expr {$ota_x(gB) + $zone + 17.0}]]
    set k 0
    foreach net {bpdp bpp bpdn bpn lpdp lpp lpdn lpn} {
        dict set label_x $net [expr {$ota_x(g1) + $zone + 0.8 * $k}]
        incr k
    }
    set k 0
    foreach net {xdp xp gbp xdn xn gbn} {
        dict set label_x $net [expr {$ota_x(gB) + $zone + 0.8 * $k}]
        incr k
    }
    dict for {net xl} $label_x {
        via 3 $xl $track($net) above
        vwire m4 $xl $track($net) $y_top
        port_label $net m4 $xl [expr {$y_top - 0.11}]
        lappend extent($net) $xl
        lappend labels $net $xl
    }
    port_label vdd m1 0.5 [expr {$y_top_row - 1.0}]
    port_label vss m1 0.5 [expr {$y_row + 1.0}]

    # draw the bus tracks over the span of their connections
    foreach net $bus_nets {
        set xs [lsort -real $extent($net)]
        hwire m3 $track($net) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.22
    }
    puts "layout: drew biquad_net, [format %.1f $width] by [format %.1f $y_top] um"
    return [list $bridges $labels $y_top $y_top_row $y_row]
}

# Draw biquad_core: biquad_net with its eight gaps bridged
proc draw_core {} {
    lassign [draw_net] bridges labels y_top y_top_row y_row
    cellname create biquad_core
    load biquad_core
    place_cell biquad_core biquad_net 0 0
    foreach bridge $bridges {
        lassign $bridge x y
        rect m4 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    }
    foreach {net x} $labels {
        if {$net in {inp inn bpp bpn lpp lpn if0 if1 if2 ifa igq igb vcm}} {
            port_label $net m4 $x [expr {$y_top - 0.11}]
        }
    }
    port_label vdd m1 0.5 [expr {$y_top_row - 1.0}]
    port_label vss m1 0.5 [expr {$y_row + 1.0}]
}

# Build both cells and write the GDS
set out build/layout/biquad_core.gds
file mkdir [file dirname $out]
draw_core
load biquad_core
select top cell
gds write $out
puts "layout: wrote $out"
quit -noprompt
