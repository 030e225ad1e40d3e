set half 0.145                    ;# via pads and wires are 0.29 um wide

# DRAWING
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Coordinates are taken from the current origin, so a tile can be drawn
# relative to its own corner.
set origin {0 0}

proc rect {layer x1 y1 x2 y2} {
    lassign $::origin ox oy
    box values [snap [expr {$x1 + $ox}]] [snap [expr {$y1 + $oy}]] [snap [expr {$x2 + $ox}]] [snap [expr {$y2 + $oy}]]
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
    load $::top_cell
    box values 0 0 0 0
    return $b
}

# An item is a dict: width, height, cells {def x y}, rects, pins {net layer x y}.
proc item_new {width height} {
    return [dict create width $width height $height cells {} rects {} pins {}]
}

# MOS: strips alternate even and odd nets from the left. The gate leaves
# from a pad left of the first strip on the side given by dir, and the bulk
# has a pin at both right-hand corners of the ring.
# On one finger the generator's gate strap can come within 0.15 um of the
# strips, so single fingers keep separate gate pads and get their own strap,
# raised clear of the strip ends. Below 1 um the generator's gate pads themselves
# sit too close to the strips, so those devices are drawn without any Via1
# and get short Via1 pads here.
# Strips marked short get only a Via1 pad near one end instead of the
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
    dict lappend item pins [list $bulk m1 [expr {$last + 0.51}] [expr {-$sign * ($w / 2.0 + 0.59)}]]
    return $item
}

# rppd: a pin at each head and at two corners of the ring
proc rppd {size top bottom bulk} {
    set w [dict get $size w]
    set l [dict get $size l]
    set def [generate rppd w $w l $l bar 0]
    # Magic draws no EXTBlock over rppd, so the block is given as a mask hint:
    # the PolyRes body and GatPoly heads, grown by 0.2 um.
    load $def
    property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" \
        [expr {-$w / 2.0 - 0.2}] [expr {-$l / 2.0 - 0.63}] [expr {$w / 2.0 + 0.2}] [expr {$l / 2.0 + 0.63}]]
    load $::top_cell
    box values 0 0 0 0
    set item [item_new [expr {$w + 1.48}] [expr {$l + 2.34}]]
    dict lappend item cells [list $def 0 0]
    set head [expr {$l / 2.0 + 0.28}]
    dict lappend item pins [list $top m2 [expr {0.3 * $w}] $head]
    dict lappend item pins [list $bottom m2 [expr {-0.3 * $w}] [expr {-$head}]]
    dict lappend item pins [list $bulk m1 [expr {$w / 2.0 + 0.56}] [expr {$l / 2.0 + 0.99}]]
    dict lappend item pins [list $bulk m1 [expr {$w / 2.0 + 0.56}] [expr {-$l / 2.0 - 0.99}]]
    return $item
}

# MIM plates: the top plate is TopMetal1 and leaves through TopVia1 to its
# own Metal5 island, the bottom plate is a Metal5 sheet under the units.
proc top_exit {item x y} {
    dict lappend item rects [list via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]]
    dict lappend item rects [list metal5 [expr {$x - 0.5}] [expr {$y - 1.3}] [expr {$x + 0.5}] [expr {$y + 0.5}]]
    return $item
}

# The top plates leave through the island at y, the bottom plate at the
# sheet's left end. The item is then centred, and mirrored if asked.
proc cap_pins {item island y sheet_left top bottom mirror} {
    set item [top_exit $item $island $y]
    dict lappend item pins [list $top m5 $island [expr {$y - 0.95}]]
    dict lappend item pins [list $bottom m5 [expr {$sheet_left + 0.5}] 0]
    dict set item offset [expr {-($sheet_left + $island + 0.5) / 2.0}]
    set item [shift $item]
    if {$mirror} {
        set item [mirror $item]
    }
    return $item
}

# A row of units whose top plates rise to one strap that runs to the island.
# Mirrored, the island is on the left.
proc cap_array {side count top bottom {mirror 0}} {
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
    dict lappend item rects [list metal5 $sheet_left [expr {-$unit / 2.0}] $sheet_right [expr {$unit / 2.0}]]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$left + $i * $pitch}]
        dict lappend item cells [list $def $x 0]
        dict lappend item rects [list metal6 [expr {$x - $plate}] 0 [expr {$x + $plate}] $strap_high]
    }
    dict lappend item rects [list metal6 [expr {$left - $plate}] $strap_low [expr {$island + 0.82}] $strap_high]
    return [cap_pins $item $island $strap_mid $sheet_left $top $bottom $mirror]
}

# Maps every cell, rectangle and pin of an item through a lambda of its own.
# Each lambda takes the entry and then the extra arguments.
proc remap {item cell_map rect_map pin_map args} {
    foreach {key map} [list cells $cell_map rects $rect_map pins $pin_map] {
        set mapped {}
        foreach entry [dict get $item $key] {
            lappend mapped [apply $map $entry {*}$args]
        }
        dict set item $key $mapped
    }
    return $item
}

# Mirrors a centred item about its vertical axis, cells included.
proc mirror {item} {
    remap $item {cell {
        lassign $cell def x y orient
        list $def [expr {-$x}] $y [expr {$orient eq "h" ? 0 : "h"}]
    }} {shape {
        lassign $shape layer x1 y1 x2 y2
        list $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }} {pin {
        lassign $pin net layer x y
        list $net $layer [expr {-$x}] $y
    }}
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
    return [cap_pins $item $island 0 $sheet_left $top $bottom $mirror]
}

# Moves a cap item's contents so that its bounding box is centred.
proc shift {item} {
    remap $item {{cell dx} {
        lassign $cell def x y orient
        list $def [expr {$x + $dx}] $y $orient
    }} {{shape dx} {
        lassign $shape layer x1 y1 x2 y2
        list $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
    }} {{pin dx} {
        lassign $pin net layer x y
        list $net $layer [expr {$x + $dx}] $y
    }} [dict get $item offset]
}

# PLACEMENT
# Draws an item centred at x y and records its pins as pin(name) {net layer x y}.
proc place {item name x y} {
    global pin
    lassign $::origin ox oy
    set cells [dict get $item cells]
    set number 0
    foreach cell $cells {
        lassign $cell def dx dy orient
        if {$orient eq ""} {
            set orient 0
        }
        box values 0 0 0 0
        getcell $def $orient child 0 0 parent [snap [expr {$x + $dx + $ox}]] [snap [expr {$y + $dy + $oy}]]
        if {[llength $cells] == 1} {
            identify $name
        } else {
            identify ${name}_[incr number]
        }
    }
    foreach shape [dict get $item rects] {
        lassign $shape layer x1 y1 x2 y2
        rect $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    }
    set pin($name) {}
    foreach entry [dict get $item pins] {
        lassign $entry net layer dx dy
        lappend pin($name) [list $net $layer [snap [expr {$x + $dx + $ox}]] [snap [expr {$y + $dy + $oy}]]]
    }
}

# Pins of one net on a placed item, as {x y metal} from the left and then
# from the bottom, relative to the current origin
proc pins {name net} {
    global pin
    lassign $::origin ox oy
    set found {}
    foreach entry $pin($name) {
        lassign $entry pin_net layer x y
        if {$pin_net eq $net} {
            lappend found [list [snap [expr {$x - $ox}]] [snap [expr {$y - $oy}]] [string index $layer 1]]
        }
    }
    if {$found eq ""} {
        error "$name has no pin on $net"
    }
    return [lsort -real -index 0 [lsort -real -index 1 $found]]
}

# WIRES
# A straight wire between two points on one layer, 0.29 um wide unless given
proc segment {layer x1 y1 x2 y2 {width 0.29}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# A via stack at x y from one metal up to another (1 to 6), with a pad on
# every metal between long enough for the minimum area
proc stack {x y from to} {
    global half
    if {$from == 1} {
        square metal1 $x $y 0.29
    }
    for {set m $from} {$m < $to} {incr m} {
        set upper [expr {$m + 1}]
        if {$m < 5} {
            square via$m $x $y 0.29
            rect metal$upper [expr {$x - $half}] [expr {$y - 0.26}] [expr {$x + $half}] [expr {$y + 0.26}]
        } else {
            square metal5 $x $y 1.0
            square via5 $x $y 0.62
            square metal6 $x $y 1.64
        }
    }
}

# A via array over a rectangle, from one metal up to another (3 to 6), each
# level with metal 0.05 um beyond the cuts. Magic fills the rectangle with as
# many cuts as the kit's rules allow. TopVia1 needs 0.32 um of TopMetal1
# around it.
proc via_array {x1 y1 x2 y2 from to} {
    for {set m $from} {$m < $to} {incr m} {
        set upper [expr {$m + 1}]
        rect metal$m [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        set margin [expr {$upper == 6 ? 0.32 : 0.05}]
        rect metal$upper [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        rect via$m $x1 $y1 $x2 $y2
    }
}

# Turns an item a quarter turn anticlockwise about its centre.
proc turn {item} {
    set item [remap $item {cell {
        lassign $cell def x y
        list $def [expr {-$y}] $x 90
    }} {shape {
        lassign $shape layer x1 y1 x2 y2
        list $layer [expr {-$y2}] $x1 [expr {-$y1}] $x2
    }} {pin {
        lassign $pin net layer x y
        list $net $layer [expr {-$y}] $x
    }}]
    set width [dict get $item height]
    dict set item height [dict get $item width]
    dict set item width $width
    return $item
}

# A Metal4 drop from pins of a net on one device to a Metal3 track at y.
# Without indices every pin of the net drops. Join leaves out the via onto
# the track, for two pins joined on Metal4 alone.
proc lead {name net y {indices all} {via 1}} {
    set list [pins $name $net]
    if {$indices ne "all"} {
        set picked {}
        foreach index $indices {
            set entry [lindex $list $index]
            if {$entry eq ""} {
                error "$name has no pin $index on $net: $list"
            }
            lappend picked $entry
        }
        set list $picked
    }
    foreach entry $list {
        lassign $entry x py metal
        if {$metal == 5} {
            stack $x $py 4 5
        } else {
            stack $x $py $metal 4
        }
        segment metal4 $x $py $x $y
        if {$via} {
            square via3 $x $y 0.29
        }
    }
}

proc link {name net y {indices all}} {
    lead $name $net $y $indices 0
}

# A Metal3 track
proc track {y x1 x2 {width 0.29}} {
    segment metal3 $x1 $y $x2 $y $width
}

# A Metal4 riser
proc riser {x y1 y2 {width 0.29}} {
    segment metal4 $x $y1 $x $y2 $width
}

# A Metal4 bar along a track, where two leads land too close for two vias
proc bar {y x1 x2} {
    segment metal4 $x1 $y $x2 $y
}

# A Metal3 to Metal4 via where a riser meets a track
proc junction {x y} {
    square via3 $x $y 0.29
}

# A riser with a via onto a track at each end
proc post {x y1 y2} {
    riser $x $y1 $y2
    junction $x $y1
    junction $x $y2
}

# Places an item and draws its leads, each given as a net, the y of its
# track and the pins (all, or indices into the net's pins from the left)
proc device {name item x y {leads {}}} {
    place $item $name $x $y
    foreach {net track_y indices} $leads {
        lead $name $net $track_y $indices
    }
}

# A substrate tap ring on the given centre line, drawn as the kit's
# generators draw their guard rings
proc tap_ring {x1 y1 x2 y2} {
    lassign $::origin ox oy
    box values [snap [expr {$x1 + $ox}]] [snap [expr {$y1 + $oy}]] [snap [expr {$x2 + $ox}]] [snap [expr {$y2 + $oy}]]
    sg13g2::guard_ring_draw psc psd
}
