# SIZES
# Widths are per finger, lengths in um. They must follow the circuit files.
set switch_n {w 4 l 0.13 nf 2}
set switch_p {w 2 l 0.13 nf 1}
set dummy_n {w 3.6 l 0.13 nf 1}
set dummy_p {w 1 l 0.13 nf 1}
set hold_side 5.72                ;# four units, 200 fF
set c1_side 2
set c1_units 16
# Units are connected to the rail from the left and the rest are spares with
# both plates on node a. The attenuator must list exactly c1_connected units.
set c1_connected 10
set c2_side 2
set neutral_side 2.45
set c1_gate {w 3.6 l 1 nf 1}
set att_resistor {w 2 l 77}
set load_resistor {w 2 l 85}      ;# two in series per load
set pre_tail {w 8 l 1 nf 1}
set pre_pair {w 6 l 0.35 nf 2}    ;# one unit, two units per side
set pre_sink {w 8 l 4 nf 1}       ;# one unit, two units per device
set pre_equalizer {w 1 l 0.13 nf 1}
set lat_pair {w 4 l 0.3 nf 1}     ;# one unit, two units per side
set lat_clock_p {w 3 l 0.13 nf 1}
set lat_clock_n {w 1.5 l 0.13 nf 1}
set lat_tail {w 4 l 0.13 nf 1}
set lat_cross_p {w 3 l 0.2 nf 1}
set lat_cross_n {w 4 l 0.5 nf 1}
set lat_reset {w 0.5 l 0.13 nf 1}
set lat_inv_p {w 1 l 0.13 nf 1}
set lat_inv_n {w 0.5 l 0.13 nf 1}
set lat_nand {w 1 l 0.13 nf 1}
set lat_buf_p {w 2 l 0.13 nf 1}
set lat_buf_n {w 1 l 0.13 nf 1}

# RULES
set half 0.145                    ;# via pads and wires are 0.29 um wide
set track_pitch 0.6
set channel_margin 0.8
set spine_pitch 0.6
set nmos_gap 0.8
set pmos_gap 2.0
set resistor_gap 0.6
set ports {rail vth sh shb lat pbias cmp vddq vss}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# DEVICE GENERATION
# gencell places by bounding box, so each new cell is taken out again and
# placed by its origin later.
proc generate {type args} {
    global generated
    set key [list $type {*}$args]
    if {[info exists generated($key)]} {
        return $generated($key)
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    set generated($key) $def
    return $def
}

proc bounds {def} {
    load $def
    select top cell
    set b [box values]
    load core
    box values 0 0 0 0
    return $b
}

# An item is a dict: width, height, cells {def x y}, rects, pins {net layer x y}.
proc item_new {width height} {
    return [dict create width $width height $height cells {} rects {} pins {}]
}

# MOS: strips alternate even and odd nets from the left. The gate leaves
# from a pad left of the first strip and the bulk from the ring corner on the
# right, on the side that faces the row's channel.
# On one finger the generator's gate strap can come within 0.15 um of the
# strips, so single fingers keep separate gate pads and get their own strap,
# raised clear of the strip ends. Below 1 um the generator's gate pads themselves
# sit too close to the strips, so those devices are drawn without any Via1
# and get short Via1 pads here.
proc mos {type size even odd gate bulk dir} {
    global half
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]
    set bare [expr {$nf == 1 && $w < 1}]
    if {$nf > 1} {
        set def [generate $type w $w l $l nf $nf guard 1 conn_gates 1]
    } elseif {$bare} {
        set def [generate $type w $w l $l nf 1 guard 1 viasrc 0 viadrn 0 viagate 0]
    } else {
        set def [generate $type w $w l $l nf 1 guard 1]
    }
    lassign [bounds $def] x1 y1 x2 y2
    set item [item_new [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    set dx [expr {-($x1 + $x2) / 2.0}]
    dict lappend item cells [list $def $dx [expr {-($y1 + $y2) / 2.0}]]
    set sign [expr {$dir eq "n" ? 1 : -1}]
    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$dx + ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 == 0 ? $even : $odd}]
        if {$bare} {
            # grown outwards to the minimum Metal2 area
            set outer [expr {$k == 0 ? -0.4 : 0.4}]
            dict lappend item rects [list via1 [expr {$x - 0.1}] -$half [expr {$x + 0.1}] $half]
            dict lappend item rects [list metal2 $x -$half [expr {$x + $outer}] $half]
        }
        dict lappend item pins [list $net m2 $x 0]
    }
    set first [expr {$dx - $nf / 2.0 * $pitch}]
    set last [expr {$dx + $nf / 2.0 * $pitch}]
    set gate_y [expr {$w / 2.0 + 0.22}]
    set gate_x [expr {$first - 0.55}]
    if {$nf > 1} {
        # The strap reaches the first gate pad, so no notch is left beside it.
        set low [expr {$gate_y - $half}]
        set high [expr {$gate_y + $half}]
        set reach [expr {$first + $pitch / 2.0}]
    } elseif {$bare} {
        # Both gate contacts get Metal1 of the minimum area, and the used one a Via1.
        foreach side {1 -1} {
            dict lappend item rects [list metal1 [expr {$dx - 0.25}] [expr {$side * ($gate_y - 0.105)}] \
                [expr {$dx + 0.25}] [expr {$side * ($gate_y + 0.105)}]]
        }
        dict lappend item rects [list via1 [expr {$dx - $half}] [expr {$sign * ($gate_y - 0.1)}] \
            [expr {$dx + $half}] [expr {$sign * ($gate_y + 0.1)}]]
        set low [expr {$gate_y - 0.1}]
        set high [expr {$low + 0.29}]
        set reach [expr {$dx + $half}]
    } else {
        set low [expr {$gate_y - 0.04}]
        set high [expr {$low + 0.29}]
        set reach $dx
        # the unused pad on the far side, grown to the minimum area
        dict lappend item rects [list metal2 [expr {$dx - 0.1}] [expr {-$sign * ($gate_y - $half)}] \
            [expr {$dx + 0.1}] [expr {-$sign * ($gate_y + 0.65)}]]
    }
    dict lappend item rects [list metal2 [expr {$gate_x - $half}] [expr {$sign * $low}] $reach [expr {$sign * $high}]]
    dict lappend item pins [list $gate m2 $gate_x [expr {$sign * ($low + $high) / 2.0}]]
    dict lappend item pins [list $bulk m1 [expr {$last + 0.51}] [expr {$sign * ($w / 2.0 + 0.59)}]]
    return $item
}

# rppd: both heads and the ring leave upwards. The lower head's wire runs
# over the body beside the upper head's.
proc rppd {size top bottom bulk} {
    set w [dict get $size w]
    set l [dict get $size l]
    set def [generate rppd w $w l $l bar 0]
    # Magic draws no EXTBlock over rppd, so the block is given as a mask hint:
    # the PolyRes body and GatPoly heads, grown by 0.2 um.
    load $def
    property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" \
        [expr {-$w / 2.0 - 0.2}] [expr {-$l / 2.0 - 0.63}] [expr {$w / 2.0 + 0.2}] [expr {$l / 2.0 + 0.63}]]
    load core
    box values 0 0 0 0
    set item [item_new [expr {$w + 1.48}] [expr {$l + 2.34}]]
    dict lappend item cells [list $def 0 0]
    set head [expr {$l / 2.0 + 0.28}]
    dict lappend item pins [list $top m2 0.6 $head]
    dict lappend item pins [list $bottom m2 -0.6 [expr {-$head}]]
    dict lappend item pins [list $bulk m1 [expr {$w / 2.0 + 0.56}] [expr {$l / 2.0 + 0.99}]]
    return $item
}

# MIM plates: the top plate is TopMetal1 and leaves through TopVia1 to its
# own Metal5 island, the bottom plate is a Metal5 sheet under the units.
proc top_exit {item x y} {
    dict lappend item rects [list via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]]
    dict lappend item rects [list metal5 [expr {$x - 0.5}] [expr {$y - 1.3}] [expr {$x + 0.5}] [expr {$y + 0.5}]]
    return $item
}

proc cap_array {side count connected top bottom} {
    set def [generate cap_cmim w $side l $side]
    set unit [expr {$side + 1.2}]
    set pitch [expr {$unit + 0.4}]
    set plate [expr {($side - 0.36) / 2.0}]
    set strap_low [expr {$plate + 1.64}]
    set strap_high [expr {$strap_low + 1.64}]
    set strap_mid [expr {($strap_low + $strap_high) / 2.0}]
    set left [expr {-($count - 1) / 2.0 * $pitch}]
    set right [expr {-$left}]
    set sheet_left [expr {$left - $unit / 2.0 - 1.0}]
    set sheet_right [expr {$right + $unit / 2.0}]
    set island [expr {$sheet_right + 1.5}]
    set item [item_new [expr {$island + 0.5 - $sheet_left}] [expr {2 * $strap_high}]]
    set spares [expr {$count - $connected}]
    set sheet_low [expr {$spares > 0 ? -$strap_high : -$unit / 2.0}]
    dict lappend item rects [list metal5 $sheet_left $sheet_low $sheet_right [expr {$unit / 2.0}]]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$left + $i * $pitch}]
        dict lappend item cells [list $def $x 0]
        if {$i < $connected} {
            dict lappend item rects [list metal6 [expr {$x - $plate}] 0 [expr {$x + $plate}] $strap_high]
        } else {
            dict lappend item rects [list metal6 [expr {$x - $plate}] [expr {-$strap_high}] [expr {$x + $plate}] 0]
            dict lappend item rects [list via5 [expr {$x - 0.31}] [expr {-$strap_mid - 0.31}] [expr {$x + 0.31}] [expr {-$strap_mid + 0.31}]]
        }
    }
    dict lappend item rects [list metal6 [expr {$left - $plate}] $strap_low [expr {$island + 0.82}] $strap_high]
    if {$spares > 0} {
        set first [expr {$left + $connected * $pitch}]
        dict lappend item rects [list metal6 [expr {$first - $plate}] [expr {-$strap_high}] [expr {$right + $plate}] [expr {-$strap_low}]]
    }
    set item [top_exit $item $island $strap_mid]
    dict lappend item pins [list $top m5 $island [expr {$strap_mid - 0.95}]]
    dict lappend item pins [list $bottom m5 [expr {$sheet_left + 0.5}] 0]
    dict set item offset [expr {-($sheet_left + $island + 0.5) / 2.0}]
    return [shift $item]
}

proc cap_block {side columns rows top bottom} {
    set def [generate cap_cmim w $side l $side]
    set unit [expr {$side + 1.2}]
    set pitch [expr {$unit + 0.4}]
    set plate [expr {($side - 0.36) / 2.0}]
    set left [expr {-($columns - 1) / 2.0 * $pitch}]
    set low [expr {-($rows - 1) / 2.0 * $pitch}]
    set sheet_left [expr {$left - $unit / 2.0 - 1.0}]
    set sheet_right [expr {-$left + $unit / 2.0}]
    set island [expr {$sheet_right + 1.5}]
    set height [expr {2 * (-$low + $unit / 2.0)}]
    set item [item_new [expr {$island + 0.5 - $sheet_left}] $height]
    dict lappend item rects [list metal5 $sheet_left [expr {$low - $unit / 2.0}] $sheet_right [expr {-$low + $unit / 2.0}]]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            dict lappend item cells [list $def [expr {$left + $i * $pitch}] [expr {$low + $j * $pitch}]]
        }
    }
    dict lappend item rects [list metal6 [expr {$left - $plate}] [expr {$low - $plate}] [expr {-$left + $plate}] [expr {-$low + $plate}]]
    dict lappend item rects [list metal6 [expr {$left - $plate}] -0.82 [expr {$island + 0.82}] 0.82]
    set item [top_exit $item $island 0]
    dict lappend item pins [list $top m5 $island -0.95]
    dict lappend item pins [list $bottom m5 [expr {$sheet_left + 0.5}] 0]
    dict set item offset [expr {-($sheet_left + $island + 0.5) / 2.0}]
    return [shift $item]
}

# Moves a cap item's contents so that its bounding box is centred.
proc shift {item} {
    set dx [dict get $item offset]
    set cells {}
    foreach cell [dict get $item cells] {
        lassign $cell def x y
        lappend cells [list $def [expr {$x + $dx}] $y]
    }
    set rects {}
    foreach shape [dict get $item rects] {
        lassign $shape layer x1 y1 x2 y2
        lappend rects [list $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    }
    set pins {}
    foreach pin [dict get $item pins] {
        lassign $pin net layer x y
        lappend pins [list $net $layer [expr {$x + $dx}] $y]
    }
    dict set item cells $cells
    dict set item rects $rects
    dict set item pins $pins
    return $item
}

# START
load core
box values 0 0 0 0
set project [pwd]

# ROWS
# Each row lists {gap item name}. A row's wires all go to one channel, so
# the wires from two rows never meet in a channel.
set rows {}

# CAPACITORS
set row {}
lappend row [list 0 [cap_block $hold_side 2 2 held vss] chold]
lappend row [list 2 [cap_array $c1_side $c1_units $c1_connected rail a] c1]
lappend row [list 2 [cap_block $c2_side 1 1 a vss] c2]
lappend row [list 2 [cap_block $neutral_side 1 1 held outp] xpre_xneutp]
lappend row [list 2 [cap_block $neutral_side 1 1 vth outn] xpre_xneutn]
lappend rows [list s $row]

# NMOS
set row {}
lappend row [list 0 [mos sg13_lv_nmos $switch_n a held sh vss s] xsh_xmn]
lappend row [list $nmos_gap [mos sg13_lv_nmos $dummy_n held held shb vss s] xsh_xdn]
set sinks {xsink1a outn xsink2a outp xsink_diodea xpre_nbias xsink_diodeb xpre_nbias xsink2b outp xsink1b outn}
set gap 3
foreach {name drain} $sinks {
    lappend row [list $gap [mos sg13_lv_nmos $pre_sink $drain vss xpre_nbias vss s] xpre_$name]
    set gap $nmos_gap
    if {$name eq "xsink_diodea"} {
        lappend row [list $nmos_gap [mos sg13_lv_nmos $pre_equalizer outp outn sh vss s] xpre_xeq]
    }
}
set gap 3
foreach {name size drain gate source} {
    xclkn lat_clock_n xlat_latb lat vss
    xresetp1 lat_reset xlat_pside xlat_latb vss
    xresetp2 lat_reset xlat_nside xlat_latb vss
    xreseto1 lat_reset xlat_outa xlat_latb vss
    xcrossn1 lat_cross_n xlat_outa xlat_outb vss
    xcrossn2 lat_cross_n xlat_outb xlat_outa vss
    xreseto2 lat_reset xlat_outb xlat_latb vss
    xinvan lat_inv_n xlat_seta xlat_outa vss
    xinvbn lat_inv_n xlat_setb xlat_outb vss
    xnandqn1 lat_nand xlat_q xlat_setb xlat_stackq
    xnandqn2 lat_nand xlat_stackq xlat_qb vss
    xnandbn1 lat_nand xlat_qb xlat_seta xlat_stackb
    xnandbn2 lat_nand xlat_stackb xlat_q vss
    xbufn lat_buf_n cmp xlat_qb vss
} {
    lappend row [list $gap [mos sg13_lv_nmos [set $size] $drain $source $gate vss s] $name]
    set gap $nmos_gap
}
lappend rows [list s $row]

# PMOS
set row {}
lappend row [list 0 [mos sg13_lv_pmos $switch_p a held shb vddq n] xsh_xmp]
lappend row [list 0 [mos sg13_lv_pmos $dummy_p held held sh vddq n] xsh_xdp]
lappend row [list $pmos_gap [mos sg13_lv_pmos $c1_gate rail rail a rail n] xatt_xc1_gate]
set gap $pmos_gap
foreach {name drain gate} {
    dummy1 xpre_tail xpre_tail xin1a outn held xin2a outp vth
    xin2b outp vth xin1b outn held dummy2 xpre_tail xpre_tail
} {
    lappend row [list $gap [mos sg13_lv_pmos $pre_pair xpre_tail $drain $gate xpre_tail n] xpre_$name]
    set gap 0
}
set gap $pmos_gap
foreach {name drain} {
    xtail1 xpre_tail xtail2 xpre_tail xsink_ref xpre_nbias xtail3 xpre_tail xtail4 xpre_tail
} {
    lappend row [list $gap [mos sg13_lv_pmos $pre_tail $drain vddq pbias vddq n] xpre_$name]
    set gap 0
}
set gap $pmos_gap
foreach {name size drain gate source} {
    xclkp lat_clock_p xlat_latb lat vddq
    xtail lat_tail xlat_tail xlat_latb vddq
    xcrossp1 lat_cross_p xlat_outa xlat_outb xlat_pside
    xcrossp2 lat_cross_p xlat_outb xlat_outa xlat_nside
    xinvap lat_inv_p xlat_seta xlat_outa vddq
    xinvbp lat_inv_p xlat_setb xlat_outb vddq
    xnandqp1 lat_nand xlat_q xlat_setb vddq
    xnandqp2 lat_nand xlat_q xlat_qb vddq
    xnandbp1 lat_nand xlat_qb xlat_seta vddq
    xnandbp2 lat_nand xlat_qb xlat_q vddq
    xbufp lat_buf_p cmp xlat_qb vddq
} {
    lappend row [list $gap [mos sg13_lv_pmos [set $size] $drain $source $gate vddq n] $name]
    set gap 0
}
set gap $pmos_gap
foreach {name drain gate} {
    dummy1 xlat_tail xlat_tail xin1a xlat_pside outp xin2a xlat_nside outn
    xin2b xlat_nside outn xin1b xlat_pside outp dummy2 xlat_tail xlat_tail
} {
    lappend row [list $gap [mos sg13_lv_pmos $lat_pair $drain xlat_tail $gate xlat_tail n] xlat_$name]
    set gap 0
}
lappend rows [list n $row]

# RESISTORS
set row {}
set gap 0
foreach {name top bottom} {
    dummy1 vss vss xr1a rail xatt_top1 xr1b xatt_top2 xatt_top1
    xr1c xatt_top2 a xr2 vss a dummy2 vss vss
} {
    lappend row [list $gap [rppd $att_resistor $top $bottom vss] xatt_$name]
    set gap $resistor_gap
}
set gap 3
foreach {name top bottom} {
    rdummy1 vss vss xload1a outn xpre_load1 xload2a outp xpre_load2
    xload2b vss xpre_load2 xload1b vss xpre_load1 rdummy2 vss vss
} {
    lappend row [list $gap [rppd $load_resistor $top $bottom vss] xpre_$name]
    set gap $resistor_gap
}
lappend rows [list n $row]

# CHANNELS
# Channel k lies below row k. Pins of a row facing south use its own
# channel, pins facing north the next one.
set count [llength $rows]
for {set k 0} {$k <= $count} {incr k} {
    set channel_nets($k) {}
}
set index 0
foreach entry $rows {
    lassign $entry dir row
    set channel [expr {$dir eq "n" ? $index + 1 : $index}]
    set row_channel($index) $channel
    foreach element $row {
        lassign $element gap item name
        foreach pin [dict get $item pins] {
            set net [lindex $pin 0]
            if {[lsearch -exact $channel_nets($channel) $net] < 0} {
                lappend channel_nets($channel) $net
            }
        }
    }
    incr index
}

# Y PLACEMENT
set y 0
for {set k 0} {$k <= $count} {incr k} {
    set nets [lsort $channel_nets($k)]
    set channel_nets($k) $nets
    set tracks [llength $nets]
    if {$tracks == 0} {
        set height 2.5
    } else {
        set height [expr {2 * $channel_margin + ($tracks - 1) * $track_pitch}]
    }
    set position 0
    foreach net $nets {
        set track_y($k,$net) [snap [expr {$y + $channel_margin + $position * $track_pitch}]]
        incr position
    }
    set y [expr {$y + $height}]
    if {$k < $count} {
        set tallest 0
        foreach element [lindex $rows $k 1] {
            set tallest [expr {max($tallest, [dict get [lindex $element 1] height])}]
        }
        set row_y($k) [snap [expr {$y + $tallest / 2.0}]]
        set y [expr {$y + $tallest}]
    }
}
set top_y $y

# PLACEMENT
set drops {}
set index 0
foreach entry $rows {
    lassign $entry dir row
    set x 0
    foreach element $row {
        lassign $element gap item name
        set x [expr {$x + $gap}]
        set cx [snap [expr {$x + [dict get $item width] / 2.0}]]
        set cy $row_y($index)
        set number 0
        foreach cell [dict get $item cells] {
            lassign $cell def dx dy
            box values 0 0 0 0
            getcell $def 0 child 0 0 parent [snap [expr {$cx + $dx}]] [snap [expr {$cy + $dy}]]
            if {[llength [dict get $item cells]] == 1} {
                identify $name
            } else {
                identify ${name}_[incr number]
            }
        }
        foreach shape [dict get $item rects] {
            lassign $shape layer x1 y1 x2 y2
            rect $layer [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]
        }
        foreach pin [dict get $item pins] {
            lassign $pin net layer dx dy
            lappend drops [list $net $layer [snap [expr {$cx + $dx}]] [snap [expr {$cy + $dy}]] $row_channel($index)]
        }
        set x [expr {$x + [dict get $item width]}]
    }
    set row_width($index) $x
    incr index
}

# SPINES
# Nets in more than one channel, and every port, rise on Metal4 spines left
# of the rows.
foreach net $ports {
    set spine_nets($net) 1
}
foreach k [array names channel_nets] {
    foreach net $channel_nets($k) {
        lappend net_channels($net) $k
    }
}
foreach net [array names net_channels] {
    if {[llength $net_channels($net)] > 1} {
        set spine_nets($net) 1
    }
}
set spine_order $ports
foreach net [lsort [array names spine_nets]] {
    if {[lsearch -exact $spine_order $net] < 0} {
        lappend spine_order $net
    }
}
set position 0
foreach net $spine_order {
    set spine_x($net) [snap [expr {-1.5 - $position * $spine_pitch}]]
    incr position
}

# DROPS
foreach drop $drops {
    lassign $drop net layer x y channel
    set ty $track_y($channel,$net)
    # Pads between two vias are drawn long enough for the minimum area.
    switch $layer {
        m1 {
            square metal1 $x $y 0.29
            square via1 $x $y 0.29
            rect metal2 [expr {$x - $half}] [expr {$y - 0.26}] [expr {$x + $half}] [expr {$y + 0.26}]
            square via2 $x $y 0.29
            rect metal3 [expr {$x - $half}] [expr {$y - 0.26}] [expr {$x + $half}] [expr {$y + 0.26}]
            square via3 $x $y 0.29
        }
        m2 {
            square metal2 $x $y 0.29
            square via2 $x $y 0.29
            rect metal3 [expr {$x - $half}] [expr {$y - 0.26}] [expr {$x + $half}] [expr {$y + 0.26}]
            square via3 $x $y 0.29
        }
        m5 {
            square via4 $x $y 0.29
        }
    }
    rect metal4 [expr {$x - $half}] [expr {min($y, $ty) - $half}] [expr {$x + $half}] [expr {max($y, $ty) + $half}]
    square via3 $x $ty 0.29
    lappend track_x($channel,$net) $x
}

# TRACKS
foreach key [array names track_x] {
    lassign [split $key ,] channel net
    set xs $track_x($key)
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net)
        square via3 $spine_x($net) $track_y($key) 0.29
    }
    set ty $track_y($key)
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$ty - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$ty + $half}]
}

foreach net $spine_order {
    set ys {}
    foreach channel $net_channels($net) {
        lappend ys $track_y($channel,$net)
    }
    set x $spine_x($net)
    set low [tcl::mathfunc::min {*}$ys]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 2.0}]
    rect metal4 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
    set label_y($net) $high
}

# PORTS
foreach net $ports {
    square metal4 $spine_x($net) $label_y($net) 0.29
    label $net c metal4
    port make
}
foreach net {a held} {
    square metal4 $spine_x($net) $label_y($net) 0.29
    label $net c metal4
}

# OUTPUT
# The GDS is written before any DRC run, which would otherwise drop the
# pSD over the rppd bodies.
select top cell
puts "core size: [box values]"
file mkdir [file join $project build layout]
gds write [file join $project build layout core.gds]
quit -noprompt
