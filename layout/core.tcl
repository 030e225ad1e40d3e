# SIZES
# Widths are per finger, lengths in um. They must follow the circuit files.
set switch_n {w 4 l 0.13 nf 4}
set switch_p {w 2 l 0.13 nf 1}
set dummy_n {w 4.4 l 0.13 nf 2}
set dummy_p {w 1 l 0.13 nf 1}
set hold_side 5.72                ;# four units, 200 fF
set c1_side 2
set c1_units 16
# C1 has its top plates on node a and its Metal5 bottom plate on the rail,
# which keeps the plate's own capacitance off node a. Units are connected from
# the end next to C2, and the spares have both plates on the rail. The
# attenuator must list exactly c1_connected units. Eleven, with the gate
# capacitor at 3.9 um, gave the flattest extracted core with the 16 um switch
# (0.31 dB at worst, at slow_cold with the rail at 1.6 V, against 0.48 dB for
# twelve units and a 3.6 um gate). The trim follows the wiring, so it must be
# redone after any change near node a or held.
set c1_connected 11
set c2_side 2
set neutral_side 2.45
set c1_gate {w 3.9 l 1 nf 1}
set att_resistor {w 1 l 38.5}
set load_resistor {w 2 l 85}      ;# two in series per load
set pre_tail {w 8 l 1 nf 1}
set pre_pair {w 6 l 0.35 nf 2}    ;# one unit, two units per side
set pre_sink {w 8 l 4 nf 1}       ;# one unit, two units per device
set pre_equalizer {w 1 l 0.13 nf 1}  ;# one half
set lat_pair {w 4 l 0.3 nf 1}     ;# one unit, two units per side
set lat_clock_p {w 6 l 0.13 nf 2}
set lat_clock_n {w 3 l 0.13 nf 2}
set lat_tail {w 8 l 0.13 nf 2}
set lat_cross_p {w 3 l 0.2 nf 2}
set lat_cross_n {w 4 l 0.5 nf 2}
set lat_reset {w 0.5 l 0.13 nf 1}
set lat_inv_p {w 6 l 0.13 nf 1}
set lat_inv_n {w 3 l 0.13 nf 1}
set lat_nand {w 6 l 0.13 nf 1}
set lat_buf_p {w 3 l 0.13 nf 2}
set lat_buf_n {w 3 l 0.13 nf 1}

# RULES
set half 0.145                    ;# via pads and wires are 0.29 um wide
set track_pitch 0.6
set channel_margin 0.8
set spine_pitch 0.6
set nmos_gap 0.8
set pmos_gap 2.0
set resistor_gap 0.6
set att_gap 1.9                   ;# keeps the attenuator's drops where the 2 um units had them
set front_gap 10.6
set pair_gap 8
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
# right, both on the side given by dir.
# On one finger the generator's gate strap can come within 0.15 um of the
# strips, so single fingers keep separate gate pads and get their own strap,
# raised clear of the strip ends. Below 1 um the generator's gate pads themselves
# sit too close to the strips, so those devices are drawn without any Via1
# and get short Via1 pads here.
# Strips marked short also get only a Via1 pad at their middle instead of the
# generator's Metal2 along the finger, which keeps the coupling between
# neighbouring strips to Metal1. A spread single finger leaves from both ends.
proc mos {type size even odd gate bulk dir {strips full}} {
    global half
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]
    set bare [expr {$nf == 1 && $w < 1}]
    set short [expr {$strips in {short spread}}]
    if {$nf > 1 && $short} {
        set def [generate $type w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0]
    } elseif {$nf > 1} {
        set def [generate $type w $w l $l nf $nf guard 1 conn_gates 1]
    } elseif {$short} {
        set def [generate $type w $w l $l nf 1 guard 1 viasrc 0 viadrn 0]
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
        } elseif {$short} {
            # even strips below the middle and odd ones above, so the pads of
            # neighbouring strips do not face each other
            set y [expr {($k % 2 == 0 ? -1 : 1) * max(0, $w / 2.0 - 0.4)}]
            dict lappend item rects [list via1 [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] [expr {$y + $half}]]
            dict lappend item rects [list metal2 [expr {$x - $half}] [expr {$y - 0.26}] [expr {$x + $half}] [expr {$y + 0.26}]]
            if {$strips eq "spread"} {
                # out past the gate and bulk pins, so the two drops run apart
                set out [expr {$k == 0 ? $x - 1.15 : $x + 1.15}]
                dict lappend item rects [list metal2 [expr {min($x, $out) - $half}] [expr {$y - $half}] [expr {max($x, $out) + $half}] [expr {$y + $half}]]
                set x $out
            }
            dict lappend item pins [list $net m2 $x $y]
            continue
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

# On two fingers the drain takes the middle strip, which halves its junction
# and the strips' coupling on the switching node.
proc strip_nets {size drain source} {
    if {[dict get $size nf] == 2} {
        return [list $source $drain]
    }
    return [list $drain $source]
}

# The pair and the cross-coupled devices keep their strips to Metal1, which
# cut pside to the tail from 5.1 to 3.7 fF in the extraction.
proc strips {name} {
    return [expr {[string match xcross* $name] ? "short" : "full"}]
}

# rppd: both heads and the ring leave towards the row's channel, so the far
# head's wire runs over the body.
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
    dict lappend item pins [list $top m2 [expr {0.3 * $w}] $head]
    dict lappend item pins [list $bottom m2 [expr {-0.3 * $w}] [expr {-$head}]]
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

# Units next to the island are connected, and the spares further out have
# both plates on the bottom net. Mirrored, the island is on the left.
proc cap_array {side count connected top bottom {mirror 0}} {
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
    dict lappend item rects [list metal5 $sheet_left [expr {-$unit / 2.0}] $sheet_right [expr {$unit / 2.0}]]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$left + $i * $pitch}]
        dict lappend item cells [list $def $x 0]
        if {$i >= $spares} {
            dict lappend item rects [list metal6 [expr {$x - $plate}] 0 [expr {$x + $plate}] $strap_high]
        } else {
            dict lappend item rects [list metal6 [expr {$x - $plate}] [expr {-$strap_high}] [expr {$x + $plate}] 0]
            dict lappend item rects [list via5 [expr {$x - 0.31}] [expr {-$strap_mid - 0.31}] [expr {$x + 0.31}] [expr {-$strap_mid + 0.31}]]
            # a narrow tab of the bottom plate under the via only
            dict lappend item rects [list metal5 [expr {$x - 0.5}] [expr {-$strap_mid - 0.5}] [expr {$x + 0.5}] [expr {-$unit / 2.0}]]
        }
    }
    set first [expr {$left + $spares * $pitch}]
    dict lappend item rects [list metal6 [expr {$first - $plate}] $strap_low [expr {$island + 0.82}] $strap_high]
    if {$spares > 0} {
        set last [expr {$left + ($spares - 1) * $pitch}]
        dict lappend item rects [list metal6 [expr {$left - $plate}] [expr {-$strap_high}] [expr {$last + $plate}] [expr {-$strap_low}]]
    }
    set item [top_exit $item $island $strap_mid]
    dict lappend item pins [list $top m5 $island [expr {$strap_mid - 0.95}]]
    dict lappend item pins [list $bottom m5 [expr {$sheet_left + 0.5}] 0]
    dict set item offset [expr {-($sheet_left + $island + 0.5) / 2.0}]
    set item [shift $item]
    if {$mirror} {
        set item [mirror $item]
    }
    return $item
}

# Mirrors a centred item about its vertical axis. Only the unit cells'
# positions change, which suits symmetric units.
proc mirror {item} {
    set cells {}
    foreach cell [dict get $item cells] {
        lassign $cell def x y
        lappend cells [list $def [expr {-$x}] $y]
    }
    set rects {}
    foreach shape [dict get $item rects] {
        lassign $shape layer x1 y1 x2 y2
        lappend rects [list $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2]
    }
    set pins {}
    foreach pin [dict get $item pins] {
        lassign $pin net layer x y
        lappend pins [list $net $layer [expr {-$x}] $y]
    }
    dict set item cells $cells
    dict set item rects $rects
    dict set item pins $pins
    return $item
}

proc cap_block {side columns rows top bottom {mirror 0}} {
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
    set item [shift $item]
    if {$mirror} {
        set item [mirror $item]
    }
    return $item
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
# A row is {dir align elements} and an element {gap item name options}. The
# pins of an element drop to the channel it faces, which is the row's dir
# unless the option side says otherwise. The options up and down send the
# listed nets to the channel above or below instead.
proc element {gap item name args} {
    return [list $gap $item $name $args]
}

set rows {}

# ATTENUATOR
# Node a is on the upper heads of xr1c and xr2, beside the top plates of C2
# and C1, straight below the switch.
set row {}
set gap 0
foreach {name top bottom} {
    dummy1 vss vss xr1a xatt_top1 rail xr1b xatt_top1 xatt_top2
    xr1c a xatt_top2 xr2 a vss dummy2 vss vss
} {
    lappend row [element $gap [rppd $att_resistor $top $bottom vss] xatt_$name]
    set gap $att_gap
}
lappend row [element 1.5 [cap_block $c2_side 1 1 a vss] c2]
lappend row [element 2.4 [cap_array $c1_side $c1_units $c1_connected a rail 1] c1]
lappend rows [list n top $row]

# SAMPLE AND HOLD
# The switch takes a from the channel below and hands held to the channel
# above, so a and held never share a channel.
set row {}
lappend row [element $front_gap [mos sg13_lv_pmos $c1_gate rail rail a rail s] xatt_xc1_gate side s]
lappend row [element $pmos_gap [mos sg13_lv_nmos $switch_n a held sh vss n short] xsh_xmn down a]
lappend row [element $nmos_gap [mos sg13_lv_nmos $dummy_n held held shb vss n] xsh_xdn]
lappend row [element $pmos_gap [mos sg13_lv_pmos $switch_p a held shb vddq n short] xsh_xmp down a]
lappend row [element 0 [mos sg13_lv_pmos $dummy_p held held sh vddq n] xsh_xdp]
lappend row [element $pmos_gap [cap_block $hold_side 2 2 held vss 1] chold]
lappend rows [list n center $row]

# PREAMP PAIR AND TAILS
# The pair gates take held and vth from the channel below, and the outputs
# leave upwards.
set row {}
lappend row [element $pair_gap [cap_block $neutral_side 1 1 held outp] xpre_xneutp down held]
set gap $pmos_gap
foreach {name drain gate} {
    dummy1 xpre_tail xpre_tail xin1a outn held xin2a outp vth
    xin2b outp vth xin1b outn held dummy2 xpre_tail xpre_tail
} {
    lappend row [element $gap [mos sg13_lv_pmos $pre_pair xpre_tail $drain $gate xpre_tail s short] xpre_$name down {held vth}]
    set gap 0
}
lappend row [element $pmos_gap [cap_block $neutral_side 1 1 vth outn 1] xpre_xneutn down vth]
set gap $pmos_gap
foreach {name drain} {
    xtail1 xpre_tail xtail2 xpre_tail xsink_ref xpre_nbias xtail3 xpre_tail xtail4 xpre_tail
} {
    lappend row [element $gap [mos sg13_lv_pmos $pre_tail $drain vddq pbias vddq n] xpre_$name]
    set gap 0
}

# LATCH
# The whole latch sits at the end of this row, PMOS then NMOS then the PMOS
# of the NAND latch and buffer, so all its nets leave into one channel and
# outa and outb run only from the cross-coupled PMOS to the cross-coupled
# NMOS. With the NMOS in the row above and to the right, the tracks ran about
# 47 um and outa and outb carried 42 fF each, which tripled the decision time.
# It starts right of the preamp sinks in the row above, whose drops would
# meet its own in the channel.
lappend row [element 10.5 [mos sg13_lv_pmos $lat_tail vddq xlat_tail xlat_latb vddq n] xtail]
# The pair has its own well on the tail.
set gap $pmos_gap
foreach {name drain gate} {
    dummy1 xlat_tail xlat_tail xin1a xlat_pside outp xin2a xlat_nside outn
    xin2b xlat_nside outn xin1b xlat_pside outp dummy2 xlat_tail xlat_tail
} {
    lappend row [element $gap [mos sg13_lv_pmos $lat_pair $drain xlat_tail $gate xlat_tail n short] xlat_$name]
    set gap 0
}
set gap $pmos_gap
foreach {name size drain gate source} {
    xcrossp1 lat_cross_p xlat_outa xlat_outb xlat_pside
    xcrossp2 lat_cross_p xlat_outb xlat_outa xlat_nside
    xinvap lat_inv_p xlat_seta xlat_outa vddq
    xinvbp lat_inv_p xlat_setb xlat_outb vddq
    xclkp lat_clock_p xlat_latb lat vddq
} {
    lappend row [element $gap [mos sg13_lv_pmos [set $size] {*}[strip_nets [set $size] $drain $source] $gate vddq n [strips $name]] $name]
    set gap 0
}
set gap $pmos_gap
foreach {name size drain gate source} {
    xclkn lat_clock_n xlat_latb lat vss
    xreseto1 lat_reset xlat_outa xlat_latb vss
    xcrossn1 lat_cross_n xlat_outa xlat_outb vss
    xcrossn2 lat_cross_n xlat_outb xlat_outa vss
    xreseto2 lat_reset xlat_outb xlat_latb vss
    xresetp1 lat_reset xlat_pside xlat_latb vss
    xresetp2 lat_reset xlat_nside xlat_latb vss
    xinvan lat_inv_n xlat_seta xlat_outa vss
    xinvbn lat_inv_n xlat_setb xlat_outb vss
    xnandqn1 lat_nand xlat_q xlat_setb xlat_stackq
    xnandqn2 lat_nand xlat_stackq xlat_qb vss
    xnandbn1 lat_nand xlat_qb xlat_seta xlat_stackb
    xnandbn2 lat_nand xlat_stackb xlat_q vss
    xbufn lat_buf_n cmp xlat_qb vss
} {
    lappend row [element $gap [mos sg13_lv_nmos [set $size] {*}[strip_nets [set $size] $drain $source] $gate vss n [strips $name]] $name]
    set gap $nmos_gap
}
set gap $pmos_gap
foreach {name size drain gate source} {
    xnandqp1 lat_nand xlat_q xlat_setb vddq
    xnandqp2 lat_nand xlat_q xlat_qb vddq
    xnandbp1 lat_nand xlat_qb xlat_seta vddq
    xnandbp2 lat_nand xlat_qb xlat_q vddq
    xbufp lat_buf_p cmp xlat_qb vddq
} {
    lappend row [element $gap [mos sg13_lv_pmos [set $size] {*}[strip_nets [set $size] $drain $source] $gate vddq n] $name]
    set gap 0
}
lappend rows [list n center $row]

# LOADS AND SINKS
set row {}
set gap 0
foreach {name top bottom} {
    rdummy1 vss vss xload1a xpre_load1 outn xload2a xpre_load2 outp
    xload2b xpre_load2 vss xload1b xpre_load1 vss rdummy2 vss vss
} {
    lappend row [element $gap [rppd $load_resistor $top $bottom vss] xpre_$name]
    set gap $resistor_gap
}
# The equalizer is two mirrored halves, one on each side of the diode, so
# that sh couples equally to outp and outn. As one device it put 2.2 fF from
# sh on outp against 0.2 fF on outn, which left a 15 mV differential step at
# the preamp outputs when sh fell.
set sinks {xsink1a outn xsink2a outp xsink_diodea xpre_nbias xsink_diodeb xpre_nbias xsink2b outp xsink1b outn}
set gap 2
foreach {name drain} $sinks {
    if {$name eq "xsink_diodea"} {
        lappend row [element $gap [mos sg13_lv_nmos $pre_equalizer outp outn sh vss s spread] xpre_xeq1]
        set gap $nmos_gap
    }
    lappend row [element $gap [mos sg13_lv_nmos $pre_sink $drain vss xpre_nbias vss s] xpre_$name]
    set gap $nmos_gap
    if {$name eq "xsink_diodeb"} {
        lappend row [element $nmos_gap [mos sg13_lv_nmos $pre_equalizer outn outp sh vss s spread] xpre_xeq2]
    }
}

lappend rows [list s bottom $row]

# TRACK ORDER
# Node a, held and vth keep to one channel each, with vss between them and
# anything else that runs alongside. The preamp outputs run as a pair with a
# shield on each side and one between them. The latch's pside, outa, outb
# and nside run between two shields in the order outa, pside, nside, outb, so
# that pside and nside see the same neighbours, because latb beside nside alone
# once gave the comparator about 15 mV of offset.
set channel_order(1) {xatt_top1 xatt_top2 vss rail shield a}
set channel_order(2) {sh shb vddq vss held shield vth}
set channel_order(3) {
    shield xlat_outa xlat_pside xlat_nside xlat_outb shield vddq xlat_latb xlat_tail
    xlat_seta xlat_setb xlat_q xlat_qb xlat_stackq xlat_stackb cmp lat
    pbias xpre_tail shield outp shield outn shield sh vss xpre_load1 xpre_load2 xpre_nbias
}

# BALANCE
# The latch's tracks cannot be placed in mirror image in one channel: drops
# to the upper tracks cross the lower ones, so nside and outb carried more
# wiring than pside and outa, and the comparator tripped 8 to 10 mV low.
# These tracks run on past their last drop by the lengths below (um), chosen
# on the extracted core to even out the two sides.
array set balance {xlat_pside 8 xlat_outa 16}

# CHANNELS
# Channel k lies below row k. Each channel lists its nets from the bottom
# up, and a shield is a vss line from the spine across the channel.
set count [llength $rows]
set index 0
foreach entry $rows {
    lassign $entry dir align row
    foreach element $row {
        lassign $element gap item name options
        set side [expr {[dict exists $options side] ? [dict get $options side] : $dir}]
        foreach pin [dict get $item pins] {
            set net [lindex $pin 0]
            set face $side
            if {[dict exists $options up] && $net in [dict get $options up]} {
                set face n
            }
            if {[dict exists $options down] && $net in [dict get $options down]} {
                set face s
            }
            set channel [expr {$face eq "n" ? $index + 1 : $index}]
            set from [expr {$face eq "n" ? "below" : "above"}]
            lappend pin_channel($index,$name) $channel
            if {![info exists side_nets($channel,$from)] || $net ni $side_nets($channel,$from)} {
                lappend side_nets($channel,$from) $net
            }
        }
    }
    incr index
}
for {set k 0} {$k <= $count} {incr k} {
    set below [expr {[info exists side_nets($k,below)] ? $side_nets($k,below) : {}}]
    set above [expr {[info exists side_nets($k,above)] ? $side_nets($k,above) : {}}]
    set found [lsort -unique [concat $below $above]]
    set order [expr {[info exists channel_order($k)] ? $channel_order($k) : {}}]
    set channel_nets($k) [lsearch -all -inline -not -exact $order shield]
    if {[lsort $channel_nets($k)] ne $found} {
        error "channel $k lists {[lsort $channel_nets($k)]} but holds {$found}"
    }
    set channel_order($k) $order
}

# Y PLACEMENT
set y 0
for {set k 0} {$k <= $count} {incr k} {
    set tracks [llength $channel_order($k)]
    if {$tracks == 0} {
        set height 1.0
    } else {
        set height [expr {2 * $channel_margin + ($tracks - 1) * $track_pitch}]
    }
    set position 0
    set shield_y($k) {}
    foreach net $channel_order($k) {
        set ty [snap [expr {$y + $channel_margin + $position * $track_pitch}]]
        if {$net eq "shield"} {
            lappend shield_y($k) $ty
        } else {
            set track_y($k,$net) $ty
        }
        incr position
    }
    set y [expr {$y + $height}]
    if {$k < $count} {
        set tallest 0
        foreach element [lindex $rows $k 2] {
            set tallest [expr {max($tallest, [dict get [lindex $element 1] height])}]
        }
        set row_low($k) $y
        set row_high($k) [expr {$y + $tallest}]
        set y [expr {$y + $tallest}]
    }
}

# PLACEMENT
set drops {}
set index 0
foreach entry $rows {
    lassign $entry dir align row
    set x 0
    foreach element $row {
        lassign $element gap item name options
        set x [expr {$x + $gap}]
        set cx [snap [expr {$x + [dict get $item width] / 2.0}]]
        set half_height [expr {[dict get $item height] / 2.0}]
        switch $align {
            top {set cy [snap [expr {$row_high($index) - $half_height}]]}
            bottom {set cy [snap [expr {$row_low($index) + $half_height}]]}
            default {set cy [snap [expr {($row_low($index) + $row_high($index)) / 2.0}]]}
        }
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
        foreach pin [dict get $item pins] channel $pin_channel($index,$name) {
            lassign $pin net layer dx dy
            lappend drops [list $net $layer [snap [expr {$cx + $dx}]] [snap [expr {$cy + $dy}]] $channel]
        }
        set x [expr {$x + [dict get $item width]}]
    }
    incr index
}

# SPINES
# Nets in more than one channel rise on Metal4 spines left of the rows. The
# clock phases take neighbouring spines, so their paths to the switch and
# the dummy match.
foreach k [array names channel_nets] {
    foreach net $channel_nets($k) {
        lappend net_channels($net) $k
    }
}
set spine_order {sh shb}
foreach net [lsort [array names net_channels]] {
    if {[llength $net_channels($net)] > 1 && $net ni $spine_order} {
        lappend spine_order $net
    }
}
set position 0
foreach net $spine_order {
    set spine_x($net) [snap [expr {-1.5 - $position * $spine_pitch}]]
    incr position
}

# DROPS
set checked {}
foreach drop $drops {
    lassign $drop net layer x y channel
    set ty $track_y($channel,$net)
    # A vss drop lands on the nearest vss line of its channel, track or shield.
    if {$net eq "vss"} {
        foreach line $shield_y($channel) {
            if {abs($line - $y) < abs($ty - $y)} {
                set ty $line
            }
        }
    }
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
    set low [expr {min($y, $ty) - $half}]
    set high [expr {max($y, $ty) + $half}]
    rect metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    # A drop that lands beside another drop of its net shares that one's via.
    set shared {}
    if {[info exists track_x($channel,$net)]} {
        foreach other $track_x($channel,$net) {
            if {abs($other - $x) < 0.51} {
                set shared $other
            }
        }
    }
    if {$shared eq ""} {
        square via3 $x $ty 0.29
    } else {
        rect metal4 [expr {min($x, $shared) - $half}] [expr {$ty - $half}] [expr {max($x, $shared) + $half}] [expr {$ty + $half}]
    }
    lappend track_x($channel,$net) $x
    # Drops of two nets from the rows on both sides of a channel must not meet.
    foreach other $checked {
        lassign $other other_net other_x other_low other_high
        set apart [expr {abs($other_x - $x)}]
        if {$other_net ne $net && $apart < 0.505 && $other_low < $high + 0.21 && $low < $other_high + 0.21} {
            error "drops of $net and $other_net meet at x $x in channel $channel"
        }
    }
    lappend checked [list $net $x $low $high]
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
    if {[info exists balance($net)]} {
        lappend xs [expr {[tcl::mathfunc::max {*}$xs] + $balance($net)}]
    }
    set track_low($key) [tcl::mathfunc::min {*}$xs]
    rect metal3 [expr {$track_low($key) - $half}] [expr {$ty - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$ty + $half}]
    lappend channel_x($channel) {*}$xs
}
foreach k [array names shield_y] {
    foreach ty $shield_y($k) {
        set right [tcl::mathfunc::max {*}$channel_x($k)]
        rect metal3 [expr {$spine_x(vss) - $half}] [expr {$ty - $half}] [expr {$right + $half}] [expr {$ty + $half}]
        square via3 $spine_x(vss) $ty 0.29
    }
}

foreach net $spine_order {
    set ys {}
    foreach channel $net_channels($net) {
        lappend ys $track_y($channel,$net)
        if {$net eq "vss"} {
            lappend ys {*}$shield_y($channel)
        }
    }
    set x $spine_x($net)
    set low [tcl::mathfunc::min {*}$ys]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 2.0}]
    rect metal4 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
    set label_y($net) $high
}

# PORTS
# Ports on a spine are labelled at its top, the others at the left end of
# their one track.
foreach net [concat $ports a held] {
    if {[info exists spine_x($net)]} {
        square metal4 $spine_x($net) $label_y($net) 0.29
        label $net c metal4
    } else {
        set k [lindex $net_channels($net) 0]
        square metal3 $track_low($k,$net) $track_y($k,$net) 0.29
        label $net c metal3
    }
    if {$net in $ports} {
        port make
    }
}

# OUTPUT
# The GDS is written before any DRC run, which would otherwise drop the
# pSD over the rppd bodies.
select top cell
puts "core size: [box values]"
file mkdir [file join $project build layout]
gds write [file join $project build layout core.gds]
quit -noprompt
