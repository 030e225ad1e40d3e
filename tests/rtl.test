package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build tests]
file mkdir $build

test sequencer-smoke {coarse and full sweeps against a pseudo-random comparator in Icarus} -body {
    set bench [file join $build sweep_sequencer_tb.vvp]
    exec iverilog -g2012 -o $bench -s sweep_sequencer_tb \
        [file join $root tests sweep_sequencer_tb.sv] [file join $root rtl sweep_sequencer.sv]
    set output [exec -ignorestderr vvp -n $bench 2>@1]
    list [regexp -line {^sweeps = 2$} $output] [regexp -line {^failures = 0$} $output] \
        [regexp -all -inline -line {^FAIL.*$} $output]
} -result {1 1 {}}

test sequencer-synthesis {Yosys maps the sequencer to flip-flops and gates with no latch} -body {
    set script "read_slang [file join $root rtl sweep_sequencer.sv]; synth -top sweep_sequencer;"
    append script { select -assert-none t:$_DLATCH* t:$dlatch t:$adlatch; stat}
    set log [exec -ignorestderr yosys -p $script 2>@1]
    regexp {(\d+)\s+\$_DFFE?_PN[01]P?_} $log -> flops
    list [regexp {ERROR} $log] [expr {$flops > 0}]
} -result {0 1}

cleanupTests
