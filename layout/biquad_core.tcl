# Biquad core layout

# Read the schematic decks
# Sizes, connections and variants come from here, so that a change in a netlist reaches the drawing.
proc read_deck {path} {
    set file [open $path]
    set lines {}
    foreach line [split [read $file] \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub -all {\s+(?=[^\{\}]*\})} $line "" line
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $file
    return $lines
}

# Evaluate a SPICE number or expression in SI units
proc spice_value {text parameters} {
    set text [string tolower [string trim $text "{}' "]]
    dict for {name value} $parameters {
        regsub -all "\\m$name\\M" $text "($value)" text
    }
    foreach {suffix scale} {meg e6 t e12 g e9 k e3 m e-3 u e-6 n e-9 p e-12 f e-15} {
        regsub -all "(\[0-9.\])$suffix\\M" $text "\\1$scale" text
    }
    if {[catch {expr $text} value]} {error "cannot evaluate '$text'"}
    return $value
}

# Split a netlist line into name, nets, model and parameters
proc split_line {line} {
    set words [regexp -all -inline {\S+} $line]
    set nets {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] > 0} {
            lassign [split $word =] key value
            dict set parameters [string tolower $key] $value
        } else {
            lappend nets $word
        }
    }
    return [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end] $parameters]
}

# Collect the lines of one subcircuit
proc subcircuit {lines name} {
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set header [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {![info exists header]} {error "no subcircuit $name"}
    set ports {}
    set defaults [dict create]
    foreach word $header {
        if {[string first = $word] > 0} {
            lassign [split $word =] key value
            dict set defaults [string tolower $key] $value
        } else {
            lappend ports $word
        }
    }
    return [list $ports $defaults $body]
}

# Read the transconductor: ports, parameter defaults and its devices
lassign [subcircuit [read_deck spice/ota_cell.spice] ota_cell] ota_ports ota_defaults ota_body
set devices [dict create]
foreach line $ota_body {
    lassign [split_line $line] name nets model parameters
    dict set devices [string range [string tolower $name] 1 end] [list $model $nets $parameters]
}

# Read the core netlist: transconductor instances and capacitor units
lassign [subcircuit [read_deck spice/biquad_net.spice] biquad_net] net_ports net_defaults net_body
set instances {}
set units [dict create]
foreach line $net_body {
    lassign [split_line $line] name nets model parameters
    if {$model eq "ota_cell"} {
        set values $ota_defaults
        dict for {key value} $parameters {dict set values $key $value}
        set role [string range [string tolower $name] 1 end]
        lappend instances $role [dict create nets $nets parameters $values]
    } elseif {$model eq "cap_cmim"} {
        set size [list [expr {1e6 * [spice_value [dict get $parameters w] {}]}] \
            [expr {1e6 * [spice_value [dict get $parameters l] {}]}]]
        dict lappend units [lindex $nets 0] $size
    } else {
        error "biquad_net: no drawing for $name ($model)"
    }
}

# Round a length to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Size of a device under one parameter set: kind, w and l in um, fingers, and its nets
proc device_size {name parameters} {
    global devices
    lassign [dict get $devices $name] model nets values
    set w [grid [expr {1e6 * [spice_value [dict get $values w] $parameters]}]]
    set l [grid [expr {1e6 * [spice_value [dict get $values l] $parameters]}]]
    set fingers 1
    if {[dict exists $values ng]} {set fingers [expr {int([spice_value [dict get $values ng] $parameters])}]}
    if {[dict exists $values nf]} {set fingers [expr {int([spice_value [dict get $values nf] $parameters])}]}
    switch -glob $model {
        sg13_lv_nmos {set kind nmos}
        sg13_lv_pmos {set kind pmos}
        rppd {set kind rppd}
        default {error "$name: no drawing for $model"}
    }
    return [list $kind $w $l $fingers $nets]
}

# Finger groups of each row, left to right, as schematic device names
# A group shares its diffusion, R starts a resistor chain and dummy is a pair finger tied to VSS.
# The fold sources and cascodes stand over the pair, to keep the fold nodes short.
set rows {
    tail  nmos up   vss {{msfp msfn} {mtp mtp mtn mtn} {mref} {mtn mtn mtp mtp} {mna mnw} {msfr}}
    sense nmos down vss {{R rsp rsn} {R rca rcb}}
    pair  nmos up   vss {{R rdp} dummy {m1} {m2 m2} {m1 m1} {m2 m2} {m1} dummy {R rdn} {mnb} {mcsp mcsn} {mkp} {mkn} {mfp mfn} {mfr} {mnbc} {mcd} {mnv}}
    fold  pmos down vdd {{msp msn} {mcp} {msn msp} {mcn} {msp msn} {mpb} {mpa mpv} {mct} {mca} {mcb} {mpw}}
}

# Longest resistor segment in each row
array set segment_limit {sense 9.5 pair 9.5}

# Preferred track order of each channel, bottom up; - is an empty track
# The fold nodes get empty tracks beside them, because their capacitance raises Q at the top Q codes.
# The two sides of each port pair are kept apart by a bias net, since X and BP count their coupling twice.
array set track_order {
    1 {}
    2 {- foldn - - foldp - sp cs sn - inp iref inn - outp nb outn - sensep vcm sensen -}
}
set track_pitch 0.5
# Ports along the lower edge, left to right, two microns apart
# A bias net stands between the two sides of the input and output pairs, because their lines run side by side.
set ota_port_order {inp iref inn outp vcm outn sensep sensen}
set port_pitch 2.0

# Draw a rectangle, in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Draw a via with pads on the metals named (both, below or above), long along y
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
proc hwire {layer y x1 x2 {width 0.26}} {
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

# Stack vias from Metal1 up to the level given at one place
proc via_stack {x y top} {
    for {set level 1} {$level < $top} {incr level} {
        via $level $x $y
        if {$level > 1} {rect m$level [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]}
    }
}

# Place a generated device with its lower left corner at x y, flipped upside down if asked
# Returns the bounding box, the diffusion columns, the gates and the resistor ends in the parent.
set terminal_cache [dict create]
set generated [dict create]
proc place {cell instance generator parameters x y flip} {
    global terminal_cache generated
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]

    # tag a parameter set whose cell name collides with another's
    # Magic names a generated cell by a short hash of its parameters, and a second set
    # with the same hash would be drawn into the first one's cell.
    set drawn $parameters
    for {set tag 1} {1} {incr tag} {
        set merged [dict merge [sg13g2::${generator}_defaults] $drawn]
        catch {set merged [sg13g2::${generator}_check $merged]}
        set name ${generator}_[magic::get_gencell_hash $merged]
        if {![dict exists $generated $name] || [dict get $generated $name] eq $parameters} break
        set drawn [concat $parameters [list tag $tag]]
    }
    dict set generated $name $parameters
    magic::gencell sg13g2::$generator $instance {*}$drawn
    select cell $instance
    set bbox [box values]
    if {$flip} {upsidedown}
    set key [list $generator $parameters]
    if {![dict exists $terminal_cache $key]} {
        set child [instance list celldef $instance]
        load $child
        select top cell
        lassign [box values] cx1 cy1 cx2 cy2
        set found [dict create]
        foreach name {D S G D0 S1 G0 R1 R2} {
            box -9000um -9000um -9000um -9000um
            findlabel $name
            lassign [box values] lx ly
            if {$lx > -8000} {dict set found $name [list [expr {$lx - $cx1}] [expr {$ly - $cy1}]]}
        }
        set height [expr {$cy2 - $cy1}]
        set places [dict create height $height columns {} gates {} ends {}]
        if {[string match rppd $generator]} {
            dict set places ends [list [dict get $found R1] [dict get $found R2]]
        } elseif {[string match *mos $generator]} {
            set fingers [dict get $parameters nf]
            if {$fingers == 1} {
                lassign [dict get $found D] x0 ys
                set pitch [expr {[lindex [dict get $found S] 0] - $x0}]
                lassign [dict get $found G] xg yg
            } else {
                lassign [dict get $found D0] x0 ys
                set pitch [expr {[lindex [dict get $found S1] 0] - $x0}]
                lassign [dict get $found G0] xg yg
            }
            for {set k 0} {$k <= $fingers} {incr k} {
                dict lappend places columns [list [expr {$x0 + $k * $pitch}] $ys]
                if {$k < $fingers} {dict lappend places gates [list [expr {$xg + $k * $pitch}] $yg]}
            }
        }
        dict set terminal_cache $key $places
        load $cell
    }
    set places [dict get $terminal_cache $key]
    set height [dict get $places height]
    lassign $bbox px1 py1
    set result [dict create bbox $bbox]
    foreach group {columns gates ends} {
        set moved {}
        foreach place [dict get $places $group] {
            lassign $place dx dy
            if {$flip} {set dy [expr {$height - $dy}]}
            lappend moved [list [expr {$px1 + $dx}] [expr {$py1 + $dy}]]
        }
        dict set result $group $moved
    }
    return $result
}

# Find the column nets of a finger group, sources at the ends where possible
proc group_columns {fingers} {
    foreach order {{2 0} {0 2}} {
        set first [lindex $fingers 0]
        set columns [list [lindex $first [lindex $order 0]] [lindex $first [lindex $order 1]]]
        set fits 1
        foreach finger [lrange $fingers 1 end] {
            lassign $finger drain gate source
            set last [lindex $columns end]
            if {$last eq $source} {
                lappend columns $drain
            } elseif {$last eq $drain} {
                lappend columns $source
            } else {
                set fits 0
                break
            }
        }
        if {$fits} {return $columns}
    }
    error "fingers [join $fingers ,] cannot share diffusion"
}

# Place one row of groups from left to right and list its connections
# Each connection is net, x, y and whether it goes to the channel or the rail.
proc place_row {cell row kind side rail groups y parameters connections_name used_name} {
    global segment_limit
    upvar $connections_name connections $used_name used
    set flip [expr {$side eq "down"}]
    set x 0.8
    set top $y
    foreach group $groups {
        if {[lindex $group 0] eq "R"} {
            set chain {}
            set names [lrange $group 1 end]
            set previous {}
            foreach name $names next [lrange $names 1 end] {
                lassign [device_size $name $parameters] type w l fingers nets
                set nets [lrange $nets 0 1]

                # turn each resistor so that it starts where the last one ended
                if {$previous ne "" && [lindex $nets 0] ne $previous} {set nets [lreverse $nets]}
                if {$next ne ""} {
                    set next_nets [lrange [lindex [device_size $next $parameters] 4] 0 1]
                    if {$previous eq "" && [lindex $nets 1] ni $next_nets} {set nets [lreverse $nets]}
                    if {[lindex $nets 1] ni $next_nets} {error "resistors $names do not form a chain"}
                }
                if {$previous ne "" && [lindex $nets 0] ne $previous} {error "resistors $names do not form a chain"}
                set previous [lindex $nets 1]
                set count [expr {int(ceil($l / $segment_limit($row) - 1e-6))}]
                if {$count > 1 && $count % 2} {incr count}
                set length [grid [expr {double($l) / $count}]]
                for {set k 1} {$k <= $count} {incr k} {
                    set device [place $cell ${name}_$k rppd "w $w l $length snake 0 bar 0 guard 0" $x $y 0]
                    lassign [dict get $device bbox] x1 y1 x2 y2
                    set ends [lsort -real -index 1 [dict get $device ends]]
                    if {$side eq "up"} {set ends [lreverse $ends]}
                    lappend chain [list $name $nets $w {*}$ends]
                    set x [expr {$x2 + 0.75}]
                    set top [expr {max($top, $y2)}]
                }
                dict incr used $name $fingers
            }
            set x [expr {$x + [resistor_chain $chain $side connections]}]
            set x [expr {$x + 0.3}]
            continue
        }
        if {$group eq "dummy"} {
            lassign [device_size m1 $parameters] type w l fingers
            set w [grid [expr {$w / $fingers}]]
            set fingers_nets [list {vss vss vss}]
        } else {
            set fingers_nets {}
            set sizes {}
            foreach name $group {
                lassign [device_size $name $parameters] type w l fingers nets
                if {$type ne $kind} {error "$name is $type in a $kind row"}
                lappend sizes [list [grid [expr {$w / $fingers}]] $l]
                lappend fingers_nets [lrange $nets 0 2]
                dict incr used $name
            }
            if {[llength [lsort -unique $sizes]] != 1} {error "group $group mixes sizes $sizes"}
            lassign [lindex $sizes 0] w l
        }
        set count [llength $fingers_nets]
        set columns [group_columns $fingers_nets]
        set device [place $cell [lindex $group 0]_[dict get [dict incr used all] all] sg13_lv_$kind \
            "w $w l $l nf $count guard 0 botc 0 conn_gates 0 viagate 0" $x $y $flip]
        lassign [dict get $device bbox] x1 y1 x2 y2
        foreach place [dict get $device columns] net $columns {
            lappend connections [list $net {*}$place [expr {$net eq $rail ? "rail" : "channel"}] $side $w]
        }
        foreach place [dict get $device gates] finger $fingers_nets {
            set net [lindex $finger 1]
            lappend connections [list $net {*}$place [expr {$net eq $rail && $group eq "dummy" ? "rail" : "channel"}] $side gate]
        }
        set x [expr {$x2 + 0.6}]
        set top [expr {max($top, $y2)}]
    }
    return [list $x $top]
}

# Widen a resistor end pad on Metal2, which the generator draws below the minimum area
proc end_pad {x y width} {
    rect m2 [expr {$x - $width / 2}] [expr {$y - 0.25}] [expr {$x + $width / 2}] [expr {$y + 0.25}]
}

# Join resistor segments into a chain and list its nodes
# Segment k leaves at its far end when k is even and at its near end when k is odd. A chain that
# ends at a far end leaves on a Metal2 jog beside its last segment; the returned space clears it.
proc resistor_chain {chain side connections_name} {
    upvar $connections_name connections
    set k 0
    set space 0
    foreach segment $chain {
        lassign $segment name nets w near far
        set pad [expr {max(0.36, $w - 0.14)}]
        if {$k == 0} {
            lappend connections [list [lindex $nets 0] {*}$near channel $side end]
            end_pad {*}$near $pad
        }
        set exit [expr {$k % 2 ? $near : $far}]
        set next [lindex $chain [expr {$k + 1}]]
        if {$next ne ""} {
            set entry [expr {$k % 2 ? [lindex $next 3] : [lindex $next 4]}]
            hwire m2 [lindex $exit 1] [lindex $exit 0] [lindex $entry 0] 0.37
        }
        if {$next eq "" || [lindex $next 0] ne $name} {
            end_pad {*}$exit $pad
            if {$k % 2} {
                lappend connections [list [lindex $nets 1] {*}$exit channel $side end]
            } else {
                lassign $exit xe ye
                lassign $near xn yn
                set xj [expr {$xe + $pad / 2 + 0.5}]
                hwire m2 $ye [expr {$xe + $pad / 2 - 0.2}] [expr {$xj + 0.11}] 0.4
                lappend connections [list [lindex $nets 1] $xj $ye channel $side end]
                set space 0.8
            }
        }
        incr k
    }
    return $space
}

# Choose a free place for a vertical Metal5 line near x, clear of the places used
proc free_x {x used {clearance 0.55} {low -1e9} {high 1e9}} {
    for {set step 0} {$step < 8000} {incr step} {
        set candidate [expr {$x + ($step % 2 ? 1 : -1) * ($step / 2) * 0.05}]
        if {$candidate < $low || $candidate > $high} continue
        set clear 1
        foreach other $used {
            if {abs($candidate - $other) < $clearance} {set clear 0; break}
        }
        if {$clear} {return $candidate}
    }
    error "no free place near $x"
}

# Draw one transconductor as its own cell, ports on Metal5 at its lower edge
proc draw_ota {cell parameters} {
    global rows track_order track_pitch ota_port_order port_pitch ota_ports devices pair_height
    cellname create $cell
    load $cell
    set connections {}
    set used [dict create]
    set rail_height 2.0

    # place the tail and bias rows around the first channel
    set y 0.0
    set rails [list vss $y]
    set y [expr {$y + $rail_height + 0.8}]
    set width 0
    set channel 1
    foreach {row kind side rail groups} $rows {
        if {$side eq "up"} {
            set row_connections {}
            lassign [place_row $cell $row $kind $side $rail $groups $y $parameters row_connections used] x top
            if {$row eq "pair"} {set top [expr {max($top, $y + $pair_height)}]}
            foreach connection $row_connections {lappend connections [list $channel $row {*}$connection]}
            set width [expr {max($width, $x)}]

            # keep the nets that need a track in the channel above
            set nets {}
            foreach connection $row_connections {
                if {[lindex $connection 3] eq "channel"} {lappend nets [lindex $connection 0]}
            }
            set lower_nets $nets
            set lower_top $top
        } else {
            # the upper row's nets are known before it is placed
            set nets $lower_nets
            foreach group $groups {
                if {[lindex $group 0] eq "R"} {
                    foreach name [lrange $group 1 end] {lappend nets {*}[lrange [lindex [dict get $devices $name] 1] 0 1]}
                } elseif {$group ne "dummy"} {
                    foreach name $group {
                        lassign [lindex [dict get $devices $name] 1] drain gate source
                        lappend nets $gate
                        foreach net [list $drain $source] {if {$net ne $rail} {lappend nets $net}}
                    }
                }
            }
            set order {}
            foreach net $track_order($channel) {
                if {$net eq "-" || $net in $nets} {lappend order $net}
            }
            foreach net [lsort -unique $nets] {
                if {$net ni $order} {lappend order $net}
            }
            set yt [expr {$lower_top + 1.2}]
            foreach net $order {
                if {$net ne "-"} {dict set track $channel $net $yt}
                set yt [expr {$yt + $track_pitch}]
            }
            set y [expr {$yt + 0.9}]
            set row_connections {}
            lassign [place_row $cell $row $kind $side $rail $groups $y $parameters row_connections used] x top
            foreach connection $row_connections {lappend connections [list $channel $row {*}$connection]}
            set width [expr {max($width, $x)}]
            set y [expr {$top + 0.8}]
            lappend rails $rail $y
            set y [expr {$y + $rail_height + 0.8}]
            incr channel
        }
    }
    set height [expr {[lindex $rails end] + $rail_height}]
    set width [expr {$width + 0.6}]

    # check the finger count against the schematic
    dict for {name entry} $devices {
        lassign [device_size $name $parameters] type w l fingers
        set count [expr {[dict exists $used $name] ? [dict get $used $name] : 0}]
        if {$count != $fingers} {error "$cell: $name has $count fingers drawn, $fingers in the schematic"}
    }

    # draw the rails with their ties, strapped on Metal3
    foreach {net y1} $rails {
        set y2 [expr {$y1 + $rail_height}]
        rect m1 0 $y1 $width $y2
        rect m3 0 [expr {$y1 + 0.3}] $width [expr {$y2 - 0.3}]
        if {$net eq "vdd"} {
            rect nwell -0.2 [expr {$y1 - 1.0}] [expr {$width + 0.2}] [expr {$y2 + 0.4}]
            tap ntap 0.5 [expr {$y1 + 0.6}] [expr {$width - 0.5}] [expr {$y1 + 1.4}]
        } else {
            tap ptap 0.5 [expr {$y1 + 0.6}] [expr {$width - 0.5}] [expr {$y1 + 1.4}]
        }
        set rail_y($y1) [expr {$y1 + $rail_height / 2}]
    }

    # cover the PMOS row with the well of the VDD rail
    set fold_bottom 1e9
    foreach connection $connections {
        lassign $connection channel row net x y
        if {$row eq "fold"} {set fold_bottom [expr {min($fold_bottom, $y)}]}
    }
    lassign [lrange $rails end-1 end] net vdd_y
    rect nwell -0.2 [expr {$fold_bottom - 2.0}] [expr {$width + 0.2}] $vdd_y

    # wire every terminal to its track or its rail
    set blocked [dict create]
    foreach connection $connections {
        lassign $connection channel row net x y target side what

        # land a gate on Metal2 here, since the generator leaves its contact on Metal1
        # A Metal2 pad along a long gate would crowd the drain and source straps beside it.
        if {$what eq "gate"} {via 1 $x $y}

        # widen the Metal1 of a narrow diffusion, which is below the minimum area
        if {$what ne "gate" && $what ne "end" && $what < 0.5} {
            set y2 [expr {$side eq "up" ? $y - 0.45 : $y + 0.45}]
            rect m1 [expr {$x - 0.15}] [expr {min($y, $y2)}] [expr {$x + 0.15}] [expr {max($y, $y2)}]
        }

        if {$target eq "rail"} {
            set rail_index [expr {$side eq "up" ? 2 * $channel - 1 : 2 * $channel + 1}]
            set yr [expr {[lindex $rails $rail_index] + $rail_height / 2}]
            vwire m2 $x $y $yr
            via 1 $x $yr
            rect m2 [expr {$x - 0.11}] [expr {$yr - 0.4}] [expr {$x + 0.11}] [expr {$yr + 0.4}]
            dict lappend blocked rail$rail_index $x
            continue
        }
        if {![dict exists $track $channel $net]} {error "$cell: no track for $net in channel $channel"}
        set yt [dict get $track $channel $net]
        dict lappend extent $channel,$net $x

        if {$side eq "up"} {
            vwire m2 $x $y [expr {$yt + 0.16}]
            via 2 $x $yt below
        } else {
            if {$what eq "gate"} {
                rect m2 [expr {$x - 0.11}] [expr {$y - 0.5}] [expr {$x + 0.11}] [expr {$y + 0.1}]
            } elseif {$what ne "end" && $what < 1} {
                rect m2 [expr {$x - 0.11}] [expr {$y - 0.2}] [expr {$x + 0.11}] [expr {$y + 0.5}]
            }
            via 2 $x $y
            via 3 $x [expr {$y - 0.3}]
            vwire m4 $x [expr {$y - 0.3}] $yt
            via 3 $x $yt above
            dict lappend blocked m4_$channel $x
        }
    }

    # list the nets that leave their channel: ports, nets of two channels and supplies off their rails
    set spans [dict create]
    dict for {channel nets} $track {
        dict for {net yt} $nets {dict lappend spans $net $channel}
    }
    set spine_nets {}
    foreach port $ota_port_order {lappend spine_nets $port}
    dict for {net channels} $spans {
        if {$net ni $spine_nets && ([llength $channels] > 1 || $net in {vss vdd})} {lappend spine_nets $net}
    }

    # run each of them on a Metal5 line, the ports down to the lower edge
    set taken {}
    set x_port 4.0
    foreach net $spine_nets {
        set avoid $taken
        set channels [expr {[dict exists $spans $net] ? [dict get $spans $net] : {}}]
        foreach channel $channels {
            if {[dict exists $blocked m4_$channel]} {lappend avoid {*}[dict get $blocked m4_$channel]}
        }
        set levels {}
        if {$net in {vss vdd}} {
            foreach index {1 3 5} {
                if {[lindex $rails [expr {$index - 1}]] ne $net} continue
                lappend levels [expr {[lindex $rails $index] + $rail_height / 2}]
                if {[dict exists $blocked rail$index]} {lappend avoid {*}[dict get $blocked rail$index]}
            }
        }
        if {$net in $ota_port_order} {
            set x [free_x $x_port $avoid 0.6 $x_port [expr {$width - 1.5}]]
            set x_port [expr {$x + $port_pitch}]
        } else {
            set xs {}
            foreach channel $channels {lappend xs {*}[dict get $extent $channel,$net]}
            set xs [lsort -real $xs]
            set x [free_x [lindex $xs [expr {[llength $xs] / 2}]] $avoid 0.6 1.5 [expr {$width - 1.5}]]
        }
        lappend taken $x
        set ys $levels
        foreach channel $channels {
            set yt [dict get $track $channel $net]
            via 3 $x $yt above
            via 4 $x $yt
            rect m4 [expr {$x - 0.15}] [expr {$yt - 0.3}] [expr {$x + 0.15}] [expr {$yt + 0.3}]
            dict lappend extent $channel,$net $x
            lappend ys $yt
        }
        foreach yr $levels {via_stack $x $yr 5}
        if {$net in $ota_port_order} {
            lappend ys 0.0
            dict set port_x $net $x
        }
        set ys [lsort -real $ys]
        vwire m5 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.3
        if {$net in $ota_port_order} {port_label $net m5 $x 0.11}
    }

    # draw the tracks over the span of their connections
    dict for {key xs} $extent {
        lassign [split $key ,] channel net
        set xs [lsort -real $xs]
        hwire m3 [dict get $track $channel $net] [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
    }

    # join each rail to its Metal3 strap at both ends
    foreach {net y1} $rails {
        foreach x [list 0.4 [expr {$width - 0.4}]] {
            set yc [expr {$y1 + $rail_height / 2}]
            rect m2 [expr {$x - 0.2}] [expr {$yc - 0.4}] [expr {$x + 0.2}] [expr {$yc + 0.4}]
            via 1 $x $yc
            via 2 $x $yc
        }
    }
    port_label vss m1 0.3 1.0
    port_label vdd m1 0.3 [expr {$vdd_y + 1.0}]
    puts "layout: drew $cell, [format %.1f $width] by [format %.1f $height] um, [format %.0f [expr {$width * $height}]] um2"
    return [list $width $height $port_x]
}

# Height of the pair row, the same in every variant so that the rails line up
set pair_height 0
foreach {role entry} $instances {
    lassign [device_size m1 [dict get $entry parameters]] type w l fingers
    set pair_height [expr {max($pair_height, $w / $fingers + 0.6)}]
}

# Draw one cell for each parameter set, ota_cell with the schematic's defaults
proc canonical {parameters} {
    set values {}
    foreach key [lsort [dict keys $parameters]] {
        lappend values $key [format %.6g [spice_value [dict get $parameters $key] {}]]
    }
    return $values
}
set variants [dict create [canonical $ota_defaults] ota_cell]
foreach {role entry} $instances {
    set parameters [canonical [dict get $entry parameters]]
    dict set instances $role parameters $parameters
    if {![dict exists $variants $parameters]} {
        dict set variants $parameters ota_cell_[string range $role 1 end]
    }
}
dict for {parameters cell} $variants {
    set ota_size($cell) [draw_ota $cell $parameters]
}


# Place a cell of the script with its origin at x y, mirrored or flipped if asked
# Returns the map of a point of the cell into the parent.
proc place_cell {parent name x y mirror flip} {
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $parent
    box [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y + $y1}]] [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y + $y1}]]
    getcell $name
    if {$mirror} {sideways}
    if {$flip} {upsidedown}
    return [list $x $y [expr {$mirror ? 2 * $x + $x1 + $x2 : 0}] [expr {$flip ? 2 * $y + $y1 + $y2 : 0}] $mirror $flip]
}
proc map_point {map px py} {
    lassign $map x y mx my mirror flip
    set qx [expr {$x + $px}]
    set qy [expr {$y + $py}]
    if {$mirror} {set qx [expr {$mx - $qx}]}
    if {$flip} {set qy [expr {$my - $qy}]}
    return [list $qx $qy]
}

# Draw a TopVia1 or TopVia2 with a TopMetal landing
proc top_via {level x y} {
    if {$level == 5} {
        rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    } else {
        rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    }
}

# Rows of transconductors, left to right, with their mirroring
# The ports of each row's first two cells face each other, and gq sits beside gB,
# so that X and BP stay short.
set top_row {g0 1 g1 0 g2 0}
set bottom_row {gq 1 gb 0 ga 0}

# Bus tracks between each row and the array, from the row toward the array
# The two sides of a split node stand on neighbouring tracks, for the facing stubs.
set top_bus {inp if0 inn - vcm - if1 - bpdp bpp - bpdn bpn - if2 - lpdp lpp - lpdn lpn}
set bottom_bus {gbp xp xdp - vcm - xdn xn gbn - igb - igq - bpdp bpp - bpdn bpn - ifa}
set bus_pitch 0.8
set gaps {{bpdp bpp} {bpdn bpn} {lpdp lpp} {lpdn lpn} {xdp xp} {xp gbp} {xdn xn} {xn gbn}}

# Capacitor array, rows bottom up, BP on the outer columns and LP on the inner ones
set array_nets {
    {bpp lpp lpn bpn}
    {bpn lpn lpp bpp}
    {bpp lpp lpn bpn}
    {bpn lpn lpp bpp}
}

# Lines in the gaps after columns 0, 2 and 4, the drive side of BP passing through
# Each side takes the inner place in one BP gap and the outer one in the other, so that
# its straps add up to the same length.
set gap_lines {0 {bpdp bpdn bpn bpp} 2 {lpp lpn} 4 {bpn bpp}}
set line_pitch 6.0

# Draw biquad_net: transconductors, capacitor array, buses and split stubs
proc draw_net {} {
    global instances ota_size ota_port_order ota_ports units top_row bottom_row top_bus bottom_bus bus_pitch
    global gaps array_nets gap_lines line_pitch
    cellname create biquad_net
    load biquad_net

    # size the rows
    foreach {role mirror} [concat $top_row $bottom_row] {
        set cell [dict get $instances $role cell]
        lassign $ota_size($cell) width height
        dict set row_width $role $width
        set row_height $height
    }
    set top_width 0
    foreach {role mirror} $top_row {set top_width [expr {$top_width + [dict get $row_width $role]}]}
    set bottom_width 0
    foreach {role mirror} $bottom_row {set bottom_width [expr {$bottom_width + [dict get $row_width $role]}]}

    # size the array
    lassign [lindex [dict get $units bpp] 0] unit_w unit_l
    set unit [expr {$unit_w + 1.2}]
    set gap_y 5.0
    set x 0
    for {set c 0} {$c < 6} {incr c} {
        set column_x($c) $x
        set lines [expr {[dict exists $gap_lines $c] ? [dict get $gap_lines $c] : {}}]
        set gap [expr {[llength $lines] ? $line_pitch * ([llength $lines] - 1) + 5.7 : 3.0}]
        set x [expr {$x + $unit + $gap}]
    }
    set array_width [expr {$column_x(5) + $unit}]
    set array_height [expr {6 * $unit + 5 * $gap_y}]
    set margin 3.0
    set width [expr {max($top_width, $bottom_width, $array_width + 14.0) + 2 * $margin}]
    lassign [lindex [dict get $units xp] 0] x_w x_l
    set x_side [expr {$x_w + 1.2}]

    # stack the bottom row, its bus, the ring and array, the top bus and the top row
    set y_bottom_bus [expr {$row_height + 2.0}]
    set y_cap [expr {$y_bottom_bus + [llength $bottom_bus] * $bus_pitch + 1.0}]
    set y_ring [expr {$y_cap + $x_side + 2.0}]
    set ax0 [expr {($width - $array_width) / 2}]
    set ay0 [expr {$y_ring + 11.5}]
    set ay1 [expr {$ay0 + $array_height}]
    set y_top_bus [expr {$ay1 + 5.0}]
    set y_top_row [expr {$y_top_bus + [llength $top_bus] * $bus_pitch + 4.0}]
    set height [expr {$y_top_row + $row_height}]
    foreach c [array names column_x] {set column_x($c) [expr {$column_x($c) + $ax0}]}
    set k 0
    foreach net $bottom_bus {
        if {$net ne "-"} {dict set track bottom $net [expr {$y_bottom_bus + $k * $bus_pitch}]}
        incr k
    }
    set k 0
    foreach net $top_bus {
        if {$net ne "-"} {dict set track top $net [expr {$y_top_row - 3.0 - $k * $bus_pitch}]}
        incr k
    }

    # place the transconductors
    # The lower row is flipped, so that its ports also face the array.
    foreach {row_name row y flip} [list bottom $bottom_row 0 1 top $top_row $y_top_row 0] {
        set x 0
        set row_total [expr {$row_name eq "top" ? $top_width : $bottom_width}]
        set x [expr {($width - $row_total) / 2}]
        set row_start($row_name) $x
        foreach {role mirror} $row {
            set cell [dict get $instances $role cell]
            lassign $ota_size($cell) ota_width ota_height port_x
            set map [place_cell biquad_net $cell $x $y $mirror $flip]
            foreach port [lrange $ota_ports 0 7] net [lrange [dict get $instances $role nets] 0 7] {
                lassign [map_point $map [dict get $port_x $port] 0.0] px py
                dict lappend stubs $row_name [list $net $px $py]
            }
            set x [expr {$x + $ota_width}]
        }
        set row_end($row_name) $x
    }

    # bring each port down to its bus track on Metal5
    dict for {row_name list} $stubs {
        foreach stub $list {
            lassign $stub net px py
            set yt [dict get $track $row_name $net]
            vwire m5 $px $py $yt 0.3
            via 3 $px $yt above
            via 4 $px $yt
            rect m4 [expr {$px - 0.15}] [expr {$yt - 0.3}] [expr {$px + 0.15}] [expr {$yt + 0.3}]
            dict lappend extent $row_name,$net $px
            lappend used_x($row_name) [list $px $yt $py]
        }
    }

    # shift the array until no line lands next to a port stub
    set shifts {0}
    for {set k 1} {$k <= 60} {incr k} {lappend shifts [expr {$k * 0.25}] [expr {-$k * 0.25}]}
    foreach shift $shifts {
        set clear 1
        dict for {gap_column lines} $gap_lines {
            set slot 0
            foreach net $lines {
                set xl [expr {$column_x($gap_column) + $shift + $unit + 2.85 + $line_pitch * $slot}]
                incr slot
                foreach row_name {top bottom} {
                    if {![dict exists $track $row_name $net]} continue
                    set yt [dict get $track $row_name $net]
                    foreach used $used_x($row_name) {
                        lassign $used x y1 y2
                        if {abs($x - $xl) < 1.0 && $yt > min($y1, $y2) - 1.0 && $yt < max($y1, $y2) + 1.0} {set clear 0}
                    }
                }
            }
        }
        if {$clear} break
    }
    if {!$clear} {error "biquad_net: every array position puts a line next to a port stub"}
    set ax0 [expr {$ax0 + $shift}]
    foreach c [array names column_x] {set column_x($c) [expr {$column_x($c) + $shift}]}

    # draw the array, every bottom plate strapped down to a bar on Metal5
    for {set r 0} {$r < 6} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            set x $column_x($c)
            set y [expr {$ay0 + $r * ($unit + $gap_y)}]
            place biquad_net c_${r}_$c cap_cmim "w $unit_w l $unit_l" $x $y 0
            set cx [expr {$x + $unit / 2}]
            set cy [expr {$y + $unit / 2}]
            set pad [expr {$unit / 2 - 0.8}]
            rect m5 [expr {$cx - 2.0}] [expr {$y - $gap_y - 0.1}] [expr {$cx + 2.0}] [expr {$y + 0.1}]
            if {$r == 0 || $r == 5 || $c == 0 || $c == 5} {
                # tie a dummy's top plate to its own bottom plate strap
                set yv [expr {$y - $gap_y / 2}]
                rect m6 [expr {$cx - 1.0}] [expr {$yv - 1.0}] [expr {$cx + 1.0}] [expr {$cy - $pad + 0.5}]
                top_via 5 $cx $yv
                continue
            }

            # run a unit's top plate to its net's line in the gap beside it
            set net [lindex $array_nets [expr {$r - 1}] [expr {$c - 1}]]
            set gap_column [expr {$c == 1 ? 0 : $c == 2 || $c == 3 ? 2 : 4}]
            set slot [lsearch -exact [dict get $gap_lines $gap_column] $net]
            if {$slot < 0} {error "biquad_net: no line for $net beside column $c"}
            set xl [expr {$column_x($gap_column) + $unit + 2.85 + $line_pitch * $slot}]
            # The two LP columns strap at different heights, because their straps share a gap.
            set ys [expr {$c == 2 ? $cy + 3.0 : $c == 3 ? $cy - 3.0 : $cy}]
            if {$c == 1 || $c == 3} {
                rect m6 [expr {$xl - 1.0}] [expr {$ys - 1.0}] [expr {$cx - $pad + 0.5}] [expr {$ys + 1.0}]
            } else {
                rect m6 [expr {$cx + $pad - 0.5}] [expr {$ys - 1.0}] [expr {$xl + 1.0}] [expr {$ys + 1.0}]
            }
            top_via 6 $xl $ys
        }
    }
    rect m5 [expr {$ax0 - 3.0}] [expr {$ay0 - 7.0}] [expr {$ax0 + $array_width + 3.0}] [expr {$ay0 - 4.9}]

    # ring the array with substrate ties and join the bar to it
    set rx0 [expr {$ax0 - 6.0}]
    set rx1 [expr {$ax0 + $array_width + 6.0}]
    set ry0 $y_ring
    set ry1 [expr {$ay1 + 2.5}]
    foreach {x1 y1 x2 y2} [list $rx0 $ry0 $rx1 [expr {$ry0 + 2.0}] $rx0 [expr {$ry1 - 2.0}] $rx1 $ry1 \
            $rx0 $ry0 [expr {$rx0 + 2.0}] $ry1 [expr {$rx1 - 2.0}] $ry0 $rx1 $ry1] {
        rect m1 $x1 $y1 $x2 $y2
        tap ptap [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]
    }
    foreach x [list [expr {$rx0 + 1.0}] [expr {$rx1 - 1.0}]] {
        rect m5 [expr {min($x, $ax0) - 0.5}] [expr {$ay0 - 7.0}] [expr {max($x, $ax0 + $array_width) + 0.5}] [expr {$ay0 - 4.9}]
        via_stack $x [expr {$ay0 - 6.0}] 5
    }

    # join the ring to the VSS rail that each row turns toward the array
    foreach x [list [expr {$rx0 + 1.0}] [expr {$rx1 - 1.0}]] {
        rect m1 [expr {$x - 1.0}] [expr {$row_height - 2.0}] [expr {$x + 1.0}] $ry0
        rect m1 [expr {$x - 1.0}] $ry1 [expr {$x + 1.0}] [expr {$y_top_row + 2.0}]
    }

    # run each line from bus to bus, or from the array to the top bus for LP
    dict for {gap_column lines} $gap_lines {
        set slot 0
        foreach net $lines {
            set xl [expr {$column_x($gap_column) + $unit + 2.85 + $line_pitch * $slot}]
            incr slot
            set ends {}
            foreach row_name {bottom top} {
                if {![dict exists $track $row_name $net]} continue
                set yt [dict get $track $row_name $net]
                set ye [expr {$row_name eq "top" ? $yt + 2.6 : $yt - 2.6}]
                top_via 6 $xl $ye
                rect m6 [expr {$xl - 1.0}] [expr {min($yt, $ye) - 1.0}] [expr {$xl + 1.0}] [expr {max($yt, $ye) + 1.0}]
                top_via 5 $xl $yt
                via 4 $xl $yt
                via 3 $xl $yt above
                rect m4 [expr {$xl - 0.15}] [expr {$yt - 0.3}] [expr {$xl + 0.15}] [expr {$yt + 0.3}]
                dict lappend extent $row_name,$net $xl
                lappend ends $ye
                lappend landings($row_name) [list $xl $yt $yt]
                foreach used $used_x($row_name) {
                    lassign $used px py1 py2
                    if {abs($px - $xl) < 0.9 && $yt >= min($py1, $py2) - 0.6 && $yt <= max($py1, $py2) + 0.6} {
                        error "biquad_net: the $net line at [format %.2f $xl] meets a port stub at [format %.2f $px]"
                    }
                }
            }
            if {[llength $ends] == 1} {lappend ends [expr {$ay0 + $unit + $gap_y + $unit / 2 - 4.0}]}
            set ends [lsort -real $ends]
            rect m7 [expr {$xl - 1.0}] [lindex $ends 0] [expr {$xl + 1.0}] [lindex $ends end]
        }
    }

    foreach row_name {top bottom} {lappend used_x($row_name) {*}$landings($row_name)}

    # draw the facing stubs of each split pair, one Metal4 space apart
    set bridges {}
    set k 0
    foreach pair $gaps {
        lassign $pair lower upper
        set row_name [expr {[dict exists $track top $lower] ? "top" : "bottom"}]
        set xs [lsort -real [concat [dict get $extent $row_name,$lower] [dict get $extent $row_name,$upper]]]
        set xg [free_x [lindex $xs 0] [lmap used $used_x($row_name) {lindex $used 0}] 1.5]
        set y1 [dict get $track $row_name $lower]
        set y2 [dict get $track $row_name $upper]
        lassign [lsort -real [list $y1 $y2]] y1 y2
        set ym [expr {($y1 + $y2) / 2}]
        via 3 $xg $y1 above
        via 3 $xg $y2 above
        vwire m4 $xg [expr {$y1 - 0.2}] [expr {$ym - 0.105}] 0.5
        vwire m4 $xg [expr {$ym + 0.105}] [expr {$y2 + 0.2}] 0.5
        dict lappend extent $row_name,$lower $xg
        dict lappend extent $row_name,$upper $xg
        lappend used_x($row_name) [list $xg $y1 $y2]
        lappend bridges [list $xg $ym]
        incr k
    }

    # place the X capacitors beside gB's ports, above the bottom bus, clear of the port stubs
    set span [expr {2 * $x_side + 9.0}]
    set taken [lmap used $used_x(bottom) {lindex $used 0}]
    set xs [dict get $extent bottom,xp]
    set x_cap [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    while {1} {
        set clear 1
        foreach x $taken {
            if {$x > $x_cap - 1.5 && $x < $x_cap + $span + 1.5} {set clear 0; break}
        }
        if {$clear} break
        set x_cap [expr {$x_cap + 0.5}]
    }
    set x_tie [expr {$x_cap + $span - 1.0}]
    foreach net {xp xn} {
        set yt [dict get $track bottom $net]
        place biquad_net c_$net cap_cmim "w $x_w l $x_l" $x_cap $y_cap 0
        set cx [expr {$x_cap + $x_side / 2}]
        set cy [expr {$y_cap + $x_side / 2}]
        rect m6 [expr {$cx - 1.0}] [expr {$cy - 1.0}] [expr {$cx + 1.0}] [expr {$y_cap - 1.5}]
        top_via 5 $cx [expr {$y_cap - 1.5}]
        vwire m5 $cx [expr {$y_cap - 1.5}] $yt 0.5
        via 4 $cx $yt
        via 3 $cx $yt above
        rect m4 [expr {$cx - 0.15}] [expr {$yt - 0.3}] [expr {$cx + 0.15}] [expr {$yt + 0.3}]
        dict lappend extent bottom,$net $cx
        set x_cap [expr {$x_cap + $x_side + 4.0}]
    }

    # tie both bottom plates to the ring on one Metal5 bar
    set x_first [expr {$x_cap - 2 * ($x_side + 4.0)}]
    rect m5 [expr {$x_first + 1.0}] [expr {$y_cap + 1.0}] [expr {$x_tie + 0.5}] [expr {$y_cap + 2.0}]
    rect m5 [expr {$x_tie - 0.5}] [expr {$y_cap + 1.0}] [expr {$x_tie + 0.5}] [expr {$y_ring + 1.0}]
    via_stack $x_tie [expr {$y_ring + 1.0}] 5
    rect m1 [expr {min($x_tie, $rx0) - 0.5}] $y_ring [expr {max($x_tie, $rx1) + 0.5}] [expr {$y_ring + 2.0}]

    # label every port at the nearer side edge, X at the end of its track to keep it short
    foreach row_name {top bottom} {
        dict for {net yt} [dict get $track $row_name] {
            set xs [lsort -real [dict get $extent $row_name,$net]]
            set x1 [expr {[lindex $xs 0] - 0.3}]
            set x2 [expr {[lindex $xs end] + 0.3}]
            if {$net eq "vcm"} {
                set x1 0.0
            } elseif {![string match *x* $net] && ![string match gb* $net]} {
                if {$x1 < $width - $x2} {set x1 0.0} else {set x2 $width}
            }
            hwire m3 $yt $x1 $x2 0.3
            if {$net eq "vcm"} continue
            set xl [expr {$x1 == 0.0 ? 0.3 : $x2 == $width ? $width - 0.3 : $x2 - 0.15}]
            port_label $net m3 $xl $yt
            lappend labels $net $xl $yt
        }
    }

    # join the two vcm tracks at the left edge
    set y1 [dict get $track bottom vcm]
    set y2 [dict get $track top vcm]
    vwire m4 0.4 $y1 $y2 0.4
    via 3 0.4 $y1 above
    via 3 0.4 $y2 above
    port_label vcm m4 0.4 [expr {($y1 + $y2) / 2}]
    lappend labels vcm 0.4 [expr {($y1 + $y2) / 2}]

    # join the VDD rails of the two rows at both side edges on Metal4
    set y_vdd_bottom 1.0
    set y_vdd_top [expr {$height - 1.0}]
    foreach x [list 1.5 [expr {$width - 1.5}]] side {start end} {
        vwire m4 $x $y_vdd_bottom $y_vdd_top 0.8
        foreach row_name {bottom top} y [list $y_vdd_bottom $y_vdd_top] {
            set edge [expr {$side eq "start" ? $row_start($row_name) : $row_end($row_name)}]
            rect m1 [expr {min($x, $edge) - 0.5}] [expr {$y - 0.8}] [expr {max($x, $edge) + 0.5}] [expr {$y + 0.8}]
            via_stack $x $y 4
        }
    }
    port_label vdd m1 1.5 $y_vdd_bottom
    port_label vss m1 [expr {$rx0 + 1.0}] [expr {$ry0 + 1.0}]
    puts "layout: drew biquad_net, [format %.1f $width] by [format %.1f $height] um, [format %.0f [expr {$width * $height}]] um2"
    return [list $bridges $labels $width $height $rx0 $ry0]
}

# Draw biquad_core: biquad_net with its eight gaps bridged
proc draw_core {} {
    lassign [draw_net] bridges labels width height rx0 ry0
    cellname create biquad_core
    load biquad_core
    place_cell biquad_core biquad_net 0 0 0 0
    foreach bridge $bridges {
        lassign $bridge x y
        rect m4 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    }
    set done {}
    foreach {net x y} $labels {
        if {$net in {inp inn bpp bpn lpp lpn if0 if1 if2 ifa igq igb} && $net ni $done} {
            port_label $net [expr {$net eq "vcm" ? "m4" : "m3"}] $x $y
            lappend done $net
        }
    }
    foreach {net x y} $labels {
        if {$net eq "vcm"} {port_label vcm m4 $x $y}
    }
    port_label vdd m1 1.5 1.0
    port_label vss m1 [expr {$rx0 + 1.0}] [expr {$ry0 + 1.0}]
}

# Record the cell of each transconductor instance
dict for {role entry} $instances {
    dict set instances $role cell [dict get $variants [dict get $entry parameters]]
}

# Build both cells and write the GDS
set out build/layout/biquad_core.gds
file mkdir [file dirname $out]
draw_core
load biquad_core
select top cell
gds write $out
puts "layout: wrote $out"

# write the default transconductor apart when the core does not use it
# extblock.py merges it into the same file, because Magic writes one hierarchy a file.
set extra [file rootname $out]_extra.gds
file delete $extra
if {[lsearch [dict values [dict map {role entry} $instances {dict get $entry cell}]] ota_cell] < 0} {
    load ota_cell
    select top cell
    gds write $extra
    puts "layout: wrote $extra"
}
quit -noprompt
