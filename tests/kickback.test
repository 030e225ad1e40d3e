package require tcltest 2
namespace import ::tcltest::*

# The kickback bench's .control block runs on made-up waveforms of lat, held
# and vth with steps of known size at each lat edge.

set root [file dirname [file dirname [file normalize [info script]]]]

proc control_block {} {
    set channel [open [file join $::root benches kickback.sp] r]
    set text [read $channel]
    close $channel
    if {![regexp {\n(\.control\n.*?\n\.endc)} $text -> block]} {
        error "kickback.sp has no .control block"
    }
    return $block
}

# Each step is in mV and peaks 0.2 ns after its edge. The level 50 ps before
# each edge is 0.3 V, and a peak returns halfway within the next 0.5 ns.
proc wave {rise fall} {
    set rise_v [expr {0.3 + $rise * 1e-3}]
    set back_v [expr {0.3 + $rise * 0.5e-3}]
    set fall_v [expr {$back_v + $fall * 1e-3}]
    set end_v [expr {$back_v + $fall * 0.5e-3}]
    return "pwl(0 0.3 110.1n 0.3 110.3n $rise_v 110.8n $back_v 120.1n $back_v 120.3n $fall_v 120.8n $end_v 130n $end_v)"
}

proc kicks {held_rise held_fall vth_rise vth_fall {lat_rises 1}} {
    set lat [expr {$lat_rises ? "pwl(0 0 110n 0 110.1n 1.2 120n 1.2 120.1n 0)" : "0"}]
    set deck "kickback measurement test\nvdd vddq 0 1.2\nvlat xdut.lat 0 $lat\n"
    append deck "vheld xdut.xcore.held 0 [wave $held_rise $held_fall]\n"
    append deck "vvth xdut.vth 0 [wave $vth_rise $vth_fall]\n"
    append deck [control_block] "\n.end\n"
    set dir [makeDirectory kickback]
    set path [file join $dir kick.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [exec -ignorestderr ngspice -b $path 2>@1]
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {[string match "*figures withheld*" $log]} {
        dict set figures withheld 1
    }
    return $figures
}

proc near {value expected} {
    expr {abs($value - $expected) <= 0.02}
}

test kick-held-worst {held's rise kick is the largest, each step keeps its sign} -body {
    set figures [kicks 10 -4 3 -6]
    list [near [dict get $figures kick_held_mv] 10] [near [dict get $figures kick_held_fall_mv] -4] \
        [near [dict get $figures kick_vth_mv] 3] [near [dict get $figures kick_vth_fall_mv] -6] \
        [near [dict get $figures kick_mv] 10] [dict exists $figures withheld]
} -result {1 1 1 1 1 0}

test kick-vth-fall-worst {a larger negative vth step at lat fall wins as a magnitude} -body {
    set figures [kicks 2 -1 1.5 -12]
    list [near [dict get $figures kick_mv] 12] [near [dict get $figures kick_vth_fall_mv] -12] \
        [near [dict get $figures kick_held_mv] 2]
} -result {1 1 1}

test kick-dip-on-rise {a dip at lat rise is read as a negative step, not the later level} -body {
    set figures [kicks -5 2 1 1]
    list [near [dict get $figures kick_held_mv] -5] [near [dict get $figures kick_mv] 5]
} -result {1 1}

test kick-no-edge {no lat edge withholds every figure} -body {
    set figures [kicks 10 -4 3 -6 0]
    list [dict exists $figures kick_mv] [dict exists $figures withheld]
} -result {0 1}

cleanupTests
