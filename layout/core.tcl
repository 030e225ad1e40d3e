# SIZES
# Widths are per finger, lengths in um. They must follow the circuit files.
set att_resistor {w 1 l 38.5}
set c1_side 2
set c1_units 16
set c1_gate {w 4.3 l 1 nf 1}
set c2_side 4.1
set c2_units 4
set switch_n {w 4 l 0.13 nf 4}
set switch_p {w 2 l 0.13 nf 1}
set dummy_n {w 4 l 0.13 nf 2}
set dummy_p {w 1 l 0.13 nf 1}
set hold_side 5.72                ;# four units, 200 fF
set pre_tail {w 8 l 1 nf 1}
set pre_pair {w 6 l 0.35 nf 2}    ;# one unit, two units per side
set pre_sink {w 8 l 4 nf 1}       ;# one unit, two units per device
set pre_equalizer {w 1 l 0.13 nf 1}  ;# one half
set load_resistor {w 2 l 85}      ;# two in series per load
set neutral_side 2.6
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

# START
set top_cell core
load core
box values 0 0 0 0
set project [pwd]
source [file join $project layout devices.tcl]

# FRONT END
# The attenuator, the switch and its dummy as one tile, drawn from its lower
# left corner. Node a leaves the resistors at their right ends and runs
# below the switch, and held leaves the switch upwards between two vss
# shields, so a and held never share a channel.
proc front_end {x0 y0} {
    global origin att_resistor c1_side c1_units c1_gate c2_side c2_units
    global switch_n switch_p dummy_n dummy_p
    set origin [list $x0 $y0]

    # C1, C2 and the gate capacitor
    # C1 has its top plates on node a and its Metal5 bottom plate on the
    # rail, which keeps the plate's own capacitance off node a.
    device xatt_c1 [cap_array $c1_side $c1_units a rail] 30.1 4.1 {a 18.3 all}
    device xatt_xc2 [mirror [cap_block $c2_side $c2_units 1 a vss]] 74.1 4.1 {a 18.3 all}
    device xatt_xc1_gate [mos sg13_lv_pmos $c1_gate rail rail a rail n] 66 13.5 {a 18.3 all rail 9.5 all}

    # Resistors
    # One column of units lying on their side, R2 at the bottom next to C1's
    # island. The top leg folds at both ends, so node a and the rail's head
    # sit at opposite ends.
    foreach {name left right y} {
        dummy1 vss vss 12
        xr2 vss a 16.4
        xr1c top2 a 20.8
        xr1b top2 top1 25.2
        xr1a rail top1 29.6
        dummy2 vss vss 34
    } {
        place [turn [rppd $att_resistor $left $right vss]] xatt_$name 38 $y
    }
    link xatt_xr1c top2 23.3
    link xatt_xr1b top2 23.3
    link xatt_xr1b top1 27.1
    link xatt_xr1a top1 27.1
    lead xatt_xr2 a 18.3
    lead xatt_xr1c a 18.3

    # Resistor vss
    # Every ring and both dummies' heads go to the vss line along the left
    # ends, which the right line joins at the bottom.
    riser 17.76 10.2 35.06
    riser 58.24 10.2 33.7
    track 10.2 17.76 58.24
    junction 17.76 10.2
    junction 58.24 10.2
    foreach name {dummy1 xr2 xr1c xr1b xr1a dummy2} {
        lassign [lindex [pins xatt_$name vss] 0] x y
        stack $x $y 1 4
    }
    foreach {x y to} {18.47 12.3 17.76 18.47 16.7 17.76 18.47 34.3 17.76 57.53 11.7 58.24 57.53 33.7 58.24} {
        stack $x $y 2 3
        track $y $x $to
        junction $to $y
    }

    # Rail
    # From the top leg's head along the left edge down to C1's bottom plate,
    # and from the plate's right end to the gate capacitor
    stack 18.47 29.9 2 3
    track 29.9 0 18.47
    foreach {x y} {0.5 29.9 57.4 9.5} {
        stack $x 4.1 4 5
        riser $x 4.1 $y
        junction $x $y
    }
    track 9.5 57.4 67.2

    # Switch and dummy
    # Gates face down to the clock tracks, and held leaves upwards.
    device xsh_xmn [mos sg13_lv_nmos $switch_n a held sh vss s short] 72 23.5 {
        a 18.3 all sh 17.1 all vss 17.7 0 held 28.0 all
    }
    device xsh_xdn [mos sg13_lv_nmos $dummy_n held held shb vss s] 76.32 23.5 {
        shb 16.5 all vss 17.7 0 held 28.0 all
    }
    device xsh_xmp [mos sg13_lv_pmos $switch_p a held shb vddq s short] 80.98 23.5 {
        a 18.3 all shb 16.5 all vddq 15.3 0 held 28.0 all
    }
    device xsh_xdp [mos sg13_lv_pmos $dummy_p held held sh vddq s] 83.43 23.5 {
        sh 17.1 all vddq 15.3 0 held 28.0 all
    }
    track 18.3 57.53 80.725
    track 17.7 58.24 87
    junction 58.24 17.7
    track 17.1 58.9 86.1
    track 16.5 75.21 86.7
    track 15.3 81.745 87

    # Held between vss shields
    # On the extraction of this drawing the coupling capacitors between a and
    # held sum to 2.70 fF. A trial cell in Magic with the two switches alone,
    # their strips joined on Metal3 at the pads, gave 2.41 fF, so the leads
    # add about 0.3 fF and the rest is the switches' own strips and pads.
    track 28.0 71.49 87.38
    track 27.4 69.5 86.6
    track 28.6 69.5 86.6
    post 69.5 17.7 28.6
    junction 69.5 27.4

    set origin {0 0}
}

front_end 0 0

# HOLD CAPACITOR
# held rises from the island to the preamp between two vss risers.
device xsh_chold [cap_block $hold_side 2 2 held vss 1] 95.5 28.95 {held 38.9 all}
junction 87.38 28.0
track 28.6 86.6 87.98
post 86.78 28.6 38.3
post 87.98 28.6 38.3

# PREAMP PAIR
# ABBA about the axis at x 85 with a dummy at each end, the right half
# mirrored. Gates face down to held and vth, drains up to the outputs.
set unit [mos sg13_lv_pmos $pre_pair xpre_tail xpre_tail xpre_tail xpre_tail s short]
device xpre_dummy1 $unit 76.5 46 {xpre_tail 41.3 {0 1 2 3}}
device xpre_dummy2 [mirror $unit] 93.5 46 {xpre_tail 41.3 {0 2 3 4 5}}
set unit [mos sg13_lv_pmos $pre_pair xpre_tail outn held xpre_tail s short]
device xpre_xin1a $unit 79.9 46 {xpre_tail 41.3 {0 1 2} held 38.9 all outn 52.5 all}
device xpre_xin1b [mirror $unit] 90.1 46 {xpre_tail 41.3 {0 2 3} held 38.9 all outn 52.5 all}
set unit [mos sg13_lv_pmos $pre_pair xpre_tail outp vth xpre_tail s short]
device xpre_xin2a $unit 83.3 46 {xpre_tail 41.3 {0 1 2} vth 40.1 all outp 51.3 all}
device xpre_xin2b [mirror $unit] 86.7 46 {xpre_tail 41.3 {0 2 3} vth 40.1 all outp 51.3 all}

# Neutralization
device xpre_xneutp [cap_block $neutral_side 1 1 held outp] 63 46 {held 38.9 all outp 51.3 all}
device xpre_xneutn [cap_block $neutral_side 1 1 vth outn] 70.5 46 {vth 40.1 all outn 52.5 all}

# Tail and the sinks' reference
foreach {name drain x} {
    xtail1 xpre_tail 103 xtail2 xpre_tail 106.32 xsink_ref xpre_nbias 109.64
    xtail3 xpre_tail 112.96 xtail4 xpre_tail 116.28
} {
    device xpre_$name [mos sg13_lv_pmos $pre_tail $drain vddq pbias vddq n] $x 46 {
        vddq 52.3 {0 2} pbias 51.7 all
    }
    lead xpre_$name $drain [expr {$drain eq "xpre_tail" ? 41.3 : 37.7}] 0
}
track 51.7 101.76 120
track 52.3 101.69 118

# Held, vth and tail tracks with vss shields
track 38.9 65.825 91.38
track 40.1 73.325 120
track 41.3 75.22 115.59
track 38.3 64.5 97
track 39.5 64.5 119.4
post 96.8 38.3 40.7
junction 96.8 39.5

# SINKS AND EQUALIZER
# Mirrored about the middle of the row, outp on the outer sinks so that the
# two outputs span about the same length of track
foreach {name drain x mirrored} {
    xsink2a outp 13.5 0
    xsink1a outn 20.61 0
    xsink_diodea xpre_nbias 30.97 0
    xsink_diodeb xpre_nbias 38.09 1
    xsink1b outn 48.46 1
    xsink2b outp 55.58 1
} {
    set item [mos sg13_lv_nmos $pre_sink $drain vss xpre_nbias vss s]
    if {$mirrored} {
        set item [mirror $item]
    }
    device xpre_$name $item $x 46 [list vss 40.7 [expr {$mirrored ? {0 2} : {0 1}}] xpre_nbias 37.7 all]
    if {$drain ne "xpre_nbias"} {
        lead xpre_$name $drain [expr {$drain eq "outp" ? 51.3 : 52.5}]
    }
}
set leads {outp 51.3 all outn 52.5 all sh 39.5 all vss 40.7 0}
device xpre_xeq1 [mos sg13_lv_nmos $pre_equalizer outp outn sh vss s spread] 25.785 46 $leads
device xpre_xeq2 [mirror [mos sg13_lv_nmos $pre_equalizer outn outp sh vss s spread]] 43.275 46 $leads
track 37.7 10 108.95
track 40.7 10 119.4
track 39.5 24.98 58.9
post 58.9 17.1 39.5

# Outputs between vss shields
# A drain of the preamp pair reaches the nearest latch gate in about 6.5 um
# of lead and track. The tracks themselves run 76 um (outp) and 72 um (outn)
# to the outer sinks.
track 51.3 11.31 87.2
track 52.5 18.42 90.1
foreach y {50.7 51.9 53.1} {
    track $y 10 92
}
post 10 40.7 53.1
post 91.9 50.7 53.1
foreach y {50.7 51.9} {
    junction 10 $y
}
junction 91.9 51.9

# LOADS
# Standing on the output tracks, two units in series per load, ABBA with a
# dummy at each end
foreach {name top bottom x leads} {
    rdummy1 vss vss 24.34 {vss 53.1 {0 2} vss 141.8 {1 3}}
    xload1a xpre_load1 outn 28.42 {outn 52.5 all vss 53.1 0 xpre_load1 143.0 all}
    xload2a xpre_load2 outp 32.5 {outp 51.3 all vss 53.1 0 xpre_load2 142.4 all}
    xload2b xpre_load2 vss 36.58 {vss 53.1 {0 1} xpre_load2 142.4 all}
    xload1b xpre_load1 vss 40.66 {vss 53.1 {0 1} xpre_load1 143.0 all}
    rdummy2 vss vss 44.74 {vss 53.1 {0 2} vss 141.8 {1 3}}
} {
    device xpre_$name [rppd $load_resistor $top $bottom vss] $x 97.67 $leads
}
track 141.8 24.94 25.9
track 141.8 45.34 46.3
track 143.0 29.02 41.26
track 142.4 33.1 37.18

# LATCH
# Two halves mirrored about the preamp's axis, the inp side (xin1, pside,
# outa, seta) on the left. Rows from the bottom: input pair with the pair
# resets, PMOS cross pair with the tail switch, NMOS cross pair with the
# output resets and inverters, then the SR latch around the clock inverter.
# Where a lead from above meets one from below on the same track, one via
# serves both and a Metal4 bar joins them.

# Input pair
# ABBA with xin1 in the middle, gates down to the preamp's outputs, drains
# and tail up. Each drain pair crosses the axis once, pside on the upper
# track from its own half, nside on the lower one from its own half, with
# pside's drains on the outer strips of the inner units and nside's on the
# inner strips of the outer units, so the two tracks differ by 1.9 um
# (3.7 um with all drains inward, which left -3.2 mV of offset at tap 32 on
# the extraction). No shield runs beside them, so neither track has a vss
# neighbour that the other lacks. The space left of
# x 70.5 and right of x 99.5, y 54 to 60, outside the tap ring, is kept free
# for a mirror pair of isolation switches in the gate leads.
set unit [mos sg13_lv_nmos $lat_reset xlat_pside vss xlat_latb vss n]
device xlat_xresetp1 $unit 73.9 56.8 {xlat_pside 63.5 all xlat_latb 61.1 all vss 60.5 {0 2}}
set unit [mos sg13_lv_nmos $lat_reset xlat_nside vss xlat_latb vss n]
device xlat_xresetp2 [mirror $unit] 96.1 56.8 {xlat_nside 62.9 all xlat_latb 61.1 all vss 60.5 {1 2}}
set unit [mos sg13_lv_pmos $lat_pair xlat_tail xlat_tail xlat_tail xlat_tail n]
device xlat_dummy1 $unit 78.45 56.8 {xlat_tail 61.7 {0 1 2 4}}
device xlat_dummy2 [mirror $unit] 91.55 56.8 {xlat_tail 61.7 {1 2 3 4}}
set unit [mos sg13_lv_pmos $lat_pair xlat_tail xlat_nside outn xlat_tail s]
device xlat_xin2a $unit 81.07 56.8 {xlat_tail 61.7 0 outn 52.5 all xlat_nside 62.9 all}
device xlat_xin2b [mirror $unit] 88.93 56.8 {xlat_tail 61.7 2 outn 52.5 all xlat_nside 62.9 all}
set unit [mos sg13_lv_pmos $lat_pair xlat_pside xlat_tail outp xlat_tail s]
device xlat_xin1a $unit 83.69 56.8 {xlat_tail 61.7 0 outp 51.3 all xlat_pside 63.5 all}
device xlat_xin1b [mirror $unit] 86.31 56.8 {xlat_tail 61.7 2 outp 51.3 all xlat_pside 63.5 all}
# The xin2 units' rings are tapped at their outer corners, so that each
# drain lead has the tail's strip and ring leads on the same side.
foreach x {80.22 89.78} {
    stack $x 59.39 1 4
    riser $x 59.39 61.7
    junction $x 61.7
}
link xlat_xin1a xlat_tail 61.7 2
link xlat_xin1b xlat_tail 61.7 1
bar 61.7 84.54 85.46
track 60.5 71.8 98.2
track 61.1 72.4 97.6
track 61.7 77.56 92.44
track 62.9 81.41 96.355
track 63.5 73.645 86.65

# PMOS cross pair, tail switch and inverters
set unit [mos sg13_lv_pmos $lat_inv_p vddq xlat_seta xlat_outa vddq n]
device xlat_xinvap $unit 79.195 68.6 {vddq 74.3 {0 2} xlat_outa 76.1 all xlat_seta 77.9 all}
set unit [mos sg13_lv_pmos $lat_inv_p vddq xlat_setb xlat_outb vddq n]
device xlat_xinvbp [mirror $unit] 90.805 68.6 {vddq 74.3 {1 2} xlat_outb 76.7 all xlat_setb 77.9 all}
set unit [mos sg13_lv_pmos $lat_cross_p xlat_pside xlat_outa xlat_outb vddq n short]
device xlat_xcrossp1 $unit 81.97 68.6 {xlat_pside 63.5 all vddq 74.3 end xlat_outa 76.1 all xlat_outb 76.7 all}
set unit [mos sg13_lv_pmos $lat_cross_p xlat_nside xlat_outb xlat_outa vddq n short]
device xlat_xcrossp2 [mirror $unit] 88.03 68.6 {xlat_nside 62.9 all vddq 74.3 1 xlat_outa 76.1 all xlat_outb 76.7 all}
device xlat_xtail [mos sg13_lv_pmos $lat_tail vddq xlat_tail xlat_latb vddq n] 85 68.6 {
    xlat_tail 61.7 all xlat_latb 74.9 all vddq 74.3 {0 1 3}
}

# NMOS cross pair, resets and inverters
set unit [mos sg13_lv_nmos $lat_reset xlat_outa vss xlat_latb vss s]
device xlat_xreseto1 $unit 75.625 81 {xlat_outa 76.1 all xlat_latb 74.9 all vss 84.7 {0 end}}
set unit [mos sg13_lv_nmos $lat_reset xlat_outb vss xlat_latb vss s]
device xlat_xreseto2 [mirror $unit] 94.375 81 {xlat_outb 76.7 all xlat_latb 74.9 all vss 84.7 {1 end}}
set unit [mos sg13_lv_nmos $lat_inv_n vss xlat_seta xlat_outa vss s]
device xlat_xinvan $unit 78.875 81 {vss 84.7 {0 end}}
set unit [mos sg13_lv_nmos $lat_inv_n vss xlat_setb xlat_outb vss s]
device xlat_xinvbn [mirror $unit] 91.125 81 {vss 84.7 {1 end}}
set unit [mos sg13_lv_nmos $lat_cross_n xlat_outa vss xlat_outb vss s short]
device xlat_xcrossn1 $unit 82.75 81 {xlat_outa 76.1 all vss 84.7 {0 end}}
set unit [mos sg13_lv_nmos $lat_cross_n xlat_outb vss xlat_outa vss s short]
device xlat_xcrossn2 [mirror $unit] 87.25 81 {xlat_outb 76.7 all vss 84.7 {1 end}}
foreach {name net y x1 x2} {
    xinvan xlat_outa 76.1 78.07 78.39
    xcrossn2 xlat_outa 76.1 88.68 89.16
    xinvbn xlat_outb 76.7 91.61 91.93
    xcrossn1 xlat_outb 76.7 80.84 81.32
    xinvan xlat_seta 77.9 79.13 79.45
    xinvbn xlat_setb 77.9 90.55 90.87
} {
    link xlat_$name $net $y
    bar $y $x1 $x2
}
# outa and outb run side by side between vss shields, so each sees the
# other and one shield.
track 74.3 78.94 107
track 74.9 72.4 97.6
track 75.5 71.8 98.2
track 76.1 75.37 89.16
track 76.7 80.84 94.63
track 77.3 71.8 98.2
track 77.9 73.5 79.45
track 77.9 90.55 96.5

# SR latch, clock inverter and output buffer
# The NMOS row faces up and the PMOS row down, so the latch's own nets run
# in the channel between them. seta and setb rise at the two ends.
device xlat_xnandbn2 [mos sg13_lv_nmos $lat_nand vss xlat_stackb xlat_q vss n] 78.2 91.2 {
    vss 84.7 0 xlat_stackb 95.9 all xlat_q 96.5 all
}
device xlat_xnandbn1 [mos sg13_lv_nmos $lat_nand xlat_stackb xlat_qb xlat_seta vss n] 81.45 91.2 {
    vss 84.7 0 xlat_stackb 95.9 all xlat_qb 97.1 all xlat_seta 97.7 all
}
device xlat_xclkn [mos sg13_lv_nmos $lat_clock_n vss xlat_latb lat vss n] 85 91.2 {
    vss 84.7 2 xlat_latb 98.3 all
}
set unit [mos sg13_lv_nmos $lat_nand xlat_stackq xlat_q xlat_setb vss n]
device xlat_xnandqn1 [mirror $unit] 88.55 91.2 {vss 84.7 0 xlat_stackq 95.9 all xlat_q 96.5 all xlat_setb 97.7 all}
set unit [mos sg13_lv_nmos $lat_nand vss xlat_stackq xlat_qb vss n]
device xlat_xnandqn2 [mirror $unit] 91.8 91.2 {vss 84.7 2 xlat_stackq 95.9 all xlat_qb 97.1 all}
device xlat_xbufn [mos sg13_lv_nmos $lat_buf_n cmp vss xlat_qb vss n] 95.05 91.2 {
    vss 84.7 {0 1} xlat_qb 97.1 all cmp 99.5 all
}
device xlat_xnandbp2 [mos sg13_lv_pmos $lat_nand vddq xlat_qb xlat_q vddq s] 79.845 104.2 {
    vddq 108.9 {0 2} xlat_q 96.5 all xlat_qb 97.1 all
}
device xlat_xnandbp1 [mos sg13_lv_pmos $lat_nand xlat_qb vddq xlat_seta vddq s] 82.295 104.2 {
    vddq 108.9 {0 2} xlat_seta 97.7 all
}
device xlat_xclkp [mos sg13_lv_pmos $lat_clock_p vddq xlat_latb lat vddq s] 85 104.2 {
    vddq 108.9 {0 1 3} xlat_latb 98.3 all
}
set unit [mos sg13_lv_pmos $lat_nand xlat_q vddq xlat_setb vddq s]
device xlat_xnandqp1 [mirror $unit] 87.705 104.2 {vddq 108.9 {1 2} xlat_setb 97.7 all}
set unit [mos sg13_lv_pmos $lat_nand vddq xlat_q xlat_qb vddq s]
device xlat_xnandqp2 [mirror $unit] 90.155 104.2 {vddq 108.9 {1 2} xlat_q 96.5 all xlat_qb 97.1 all}
device xlat_xbufp [mos sg13_lv_pmos $lat_buf_p vddq cmp xlat_qb vddq s] 92.86 104.2 {
    vddq 108.9 {0 1 3} xlat_qb 97.1 all cmp 99.5 all
}
foreach {name net y x1 x2} {
    xnandbn2 vss 84.7 78.62 78.965
    xnandqn2 vss 84.7 91.035 91.38
    xclkn vss 84.7 84.14 84.49
    xclkn vss 84.7 85.51 85.86
    xnandqp1 xlat_q 96.5 87.96 88.295
    xnandbp1 xlat_qb 97.1 81.705 82.04
} {
    bar $y $x1 $x2
}
link xlat_xnandbn2 vss 84.7 1
link xlat_xnandqn2 vss 84.7 0
link xlat_xclkn vss 84.7 {0 1}
link xlat_xnandqp1 xlat_q 96.5
link xlat_xnandbp1 xlat_qb 97.1
link xlat_xclkn lat 98.9
link xlat_xclkp lat 98.9
track 84.7 70.9 116.5
track 95.9 78.455 81.195
track 95.9 88.805 91.545
track 96.5 77.395 89.9
track 97.1 80.1 94.245
track 97.7 73.5 81.49
track 97.7 88.51 96.5
track 98.3 72.4 97.6
track 99.5 92.86 120
track 108.9 79.5 107

# Risers at the two ends: vss, latb, seta and setb
foreach {x low high} {71.8 60.5 84.7 98.2 60.5 84.7 72.4 61.1 98.3 97.6 61.1 98.3 73.5 77.9 97.7 96.5 77.9 97.7} {
    post $x $low $high
}
foreach x {71.8 98.2} {
    foreach y {75.5 77.3} {
        junction $x $y
    }
}
junction 72.4 74.9
junction 97.6 74.9

# Substrate ring
# The latch's own tap ring, on the latch's vss at both sides
tap_ring 70.9 52.9 99.1 110
stack 70.9 84.7 1 3
stack 99.1 84.7 1 3

# SUPPLIES
# Resistances are typical, from the kit's Magic extraction rules
# (ihp-sg13g2-extract.tech): 18 mohm/sq on TopMetal1, 88 mohm/sq on Metal3
# to Metal5, 9 ohm a Via3 or Via4 cut and 2.2 ohm a TopVia1 cut. The
# high-end corner of the same file adds about 20% on metal and doubles the
# cuts. Cut counts are taken from the written GDS, and every figure runs
# from the port to where the block's own track begins.

# Straps
# vddq is 3 um wide up to y 38.5 and 7 um above, 0.07 ohm to the
# sample-and-hold tap, 0.27 to the tails, 0.32 to the latch's middle row
# and 0.41 to its top row. Latch vss is 4.8 um wide, 0.32 ohm to its plate.
# Quiet vss is 3 um wide, 0.07 ohm to its lower tap and 0.23 to the sink
# row. The two vss straps meet only in the bar under the port.
rect metal6 105.5 0 108.5 111.75
rect metal6 101.5 38.5 105.5 111.75
rect metal6 110.2 0 113.2 42
rect metal6 115 0 118 3
rect metal6 115 3 119.8 91.8
rect metal6 110.2 0 118 3

# Sample-and-hold vddq
# 21 TopVia1 and 559 Via3 and Via4 cuts, then three metals to x 87.5,
# 0.23 ohm (0.30 from the port)
via_array 87.6 9.1 108.4 15.35 3 5
via_array 105.82 9.1 108.18 15.35 5 6
rect metal3 81.6 13.6 87.6 15.445

# Preamp tails and latch middle row vddq
# One plate on three metals, 175 TopVia1, 1726 Via3 and 1794 Via4 cuts, 0.02 ohm, so
# 0.29 ohm to the tails and 0.35 to the latch's middle row at its ring. The
# Metal3 part keeps 0.6 um from the pbias track (M3.f), and the tails reach
# it through their leads on Metal4. Inside the latch the row's track is
# 0.75 um wide with 1 um of Metal5 above, about 0.7 ohm more to the tail
# switch.
via_array 99.45 53.15 118.15 74.4 3 4
via_array 99.45 52.2 118.15 74.4 4 5
via_array 101.82 52.5 108.18 74.1 5 6
rect metal3 75.6 73.7 99.5 74.445
rect metal5 75.6 73.7 99.5 74.7
foreach x {78.94 79.96 83.06 84.49 85.51 86.02 86.94 90.04 91.06} {
    square via4 $x 74.3 0.29
}

# Latch top row vddq
# A TopMetal1 branch over the row, 105 TopVia1 and 315 Via3 and Via4 cuts,
# 0.16 ohm (0.57 from the port). The Metal4 blocks stop 0.5 um short of
# the lat riser and its mirror image, and the right one runs on to the strap.
rect metal6 75.2 108.45 108.5 111.75
rect metal5 75.5 108.755 108.5 111.4
rect metal3 75.5 108.755 108.5 111.4
via_array 75.55 108.805 83.5 111.35 3 5
via_array 86.5 108.805 108.4 111.35 3 5
via_array 75.82 108.9 108.18 111.35 5 6

# Latch vss
# Plate on three metals beside the strap, 70 TopVia1 and 1134 Via3 and Via4
# cuts, 0.08 ohm (0.40 from the port at the ring). Inside, the track and
# Metal4 and Metal5 above it are 2.3 um wide, mirrored about x 85, and add
# 0.18 ohm to the middle.
via_array 99.45 78.55 119.75 91.45 3 5
via_array 115.32 78.82 119.48 91.18 5 6
rect metal3 70.755 84.44 99.5 86.9
rect metal5 70.6 84.555 99.5 86.9
via_array 73.95 84.605 96.05 86.85 3 5

# Quiet vss
# Sample-and-hold: 54 TopVia1 and 136 Via3 and Via4 cuts, 0.17 ohm, and
# 0.34 ohm on three metals to x 87, so 0.58 from the port.
via_array 110.05 9.1 113.15 19.5 3 5
via_array 110.52 3.7 112.88 19.3 5 6
rect metal3 81.2 17.555 87.1 19.55
via_array 87.1 17.6 110.05 19.5 3 5

# C2's bottom plate: 0.8 ohm of Metal5 4.8 um wide, 0.86 from the port
rect metal5 67.1 3.6 110.5 8.4

# Hold capacitor: 12 TopVia1 cuts and 3.6 um of Metal5, 0.55 ohm from the port
rect metal5 103.6 27.15 113.0 30.75
via_array 110.52 27.2 112.88 30.7 5 6

# Sink row
# Metal5 5.2 um wide over the track, 15 TopVia1 cuts at the strap, and one
# Via4 on every vss lead and post. TopMetal1 cannot cross the vddq strap,
# so a TopMetal1 sheet 4.8 um wide from x 99.8 leftwards joins the Metal5
# through 530 TopVia1 cuts. From the port 0.74 ohm to the nearest sink and
# 0.86 ohm to the farthest.
via_array 109.4 40.6 111.85 40.8 3 5
via_array 110.52 37.0 112.88 41.36 5 6
rect metal5 9.6 36.7 112.93 41.9
rect metal6 9.6 37.1 99.8 41.9
via_array 9.92 37.42 99.48 41.58 5 6
foreach x {10 15.69 16.2 22.8 23.31 26.55 33.16 33.67 35.39 35.9 42.51 45.76 46.27 52.88 53.39 96.8} {
    square via4 $x 40.7 0.29
}

# Lid
# TopMetal2 on vss over every MIM array, joined to the vss port's bar
rect metal7 -0.5 -0.5 68.5 9
rect metal7 68.5 0 118 3
rect metal7 68.5 3 87.5 9
rect metal7 86.4 21.3 104.6 36.6
rect metal7 100 3 103 21.3
rect metal7 59.2 43.7 74.3 48.3
rect metal7 74.3 43.7 89.4 46.5
rect metal7 86.4 36.6 89.4 43.7
square via6 114.1 1.5 2.0

# PORTS
# Each port's metal is painted in the top cell under its label at the edge.
proc edge_port {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}
riser 83.94 98.9 144
riser 86.1 0 17.1
riser 86.7 0 16.5
square via3 86.1 17.1 0.29
square via3 86.7 16.5 0.29
edge_port rail metal3 0 29.755 0.6 30.045
edge_port sh metal4 85.955 0 86.245 0.6
edge_port shb metal4 86.555 0 86.845 0.6
edge_port lat metal4 83.795 143.4 84.085 144
edge_port vth metal3 119.4 39.955 120 40.245
edge_port pbias metal3 119.4 51.555 120 51.845
edge_port cmp metal3 119.4 99.355 120 99.645
edge_port vddq metal6 105.5 0 108.5 2
edge_port vss metal6 110.2 0 118 2

# OUTPUT
# The GDS is written before any DRC run, which would otherwise drop the
# pSD over the rppd bodies.
select top cell
puts "core size: [box values]"
file mkdir [file join $project build layout]
gds write [file join $project build layout core.gds]
quit -noprompt
