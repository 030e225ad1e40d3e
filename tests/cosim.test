package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sweep_report.tcl]

proc measured {log name} {
    if {[regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} {
        return $value
    }
    return none
}

# The deck names its files from the project root, as it is run by hand.
test cosim-smoke {coarse sweep in ngspice d_cosim against a fixed comparator pattern} -setup {
    set here [pwd]
    cd $root
} -body {
    file mkdir build/rtl
    exec iverilog -g2012 -o build/rtl/sequencer_cosim.vvp -s sequencer_cosim \
        rtl/sequencer_cosim.sv rtl/sweep_sequencer.sv
    file delete build/cosim_smoke.txt
    set log [exec -ignorestderr ngspice -b tests/cases/cosim_smoke.sp 2>@1]
    set pulses [sweep_report::decode [sweep_report::read_table build/cosim_smoke.txt]]
    set words [lmap pulse $pulses {lrange $pulse 0 1}]
    list [regexp -line {^\s*(Error|ERROR)} $log] $words \
        [expr {abs([lindex $pulses 0 2] - 820.2e-9) < 0.5e-9}] \
        [expr {abs([measured $log tap8_rise] - 820.2e-9) < 0.5e-9}] \
        [expr {abs([measured $log busy_fall] - 2500.2e-9) < 0.5e-9}] \
        [expr {abs([measured $log pd_rise] - 2500.2e-9) < 0.5e-9}]
} -cleanup {
    cd $here
} -result {0 {{0 12} {8 0} {16 11} {24 1} {32 9} {40 3} {48 7} {56 5}} 1 1 1 1}

cleanupTests
