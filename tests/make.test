package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Copies the project without build/ and .git into a fresh folder, as a clean
# clone has it, and returns the commands of make -n TARGET there.
proc dry_run {target} {
    set copy [file join $::root build tests make clean_tree]
    file delete -force $copy
    file mkdir $copy
    foreach entry [glob -directory $::root -tails * .ci .gitignore] {
        if {$entry in {build .git}} {
            continue
        }
        file copy [file join $::root $entry] [file join $copy $entry]
    }
    exec make -n -C $copy $target 2>@1
}

# Every layout that the configuration simulates from, and the RTL that the
# sweep deck's d_cosim loads.
proc sweep_inputs {} {
    set channel [open [file join $::root signoff sampler.toml] r]
    set config [read $channel]
    close $channel
    set inputs [regexp -all -inline -line {^layout\s*=\s*"([^"]+)"} $config]
    set layouts {}
    foreach {-> path} $inputs {
        lappend layouts $path
    }
    set channel [open [file join $::root benches sweep.sp] r]
    set deck [read $channel]
    close $channel
    if {![regexp {sim_args=\["\$ROOT/([^"]+)"\]} $deck -> vvp]} {
        error "benches/sweep.sp loads no RTL through \$ROOT"
    }
    list $layouts $vvp
}

test sweep-inputs {the sweep uses one layout and one compiled RTL} -body {
    lassign [sweep_inputs] layouts vvp
    list $layouts $vvp
} -result {build/layout/core.gds build/rtl/sequencer_cosim.vvp}

test sweep-builds-rtl {make sweep in a clean tree compiles the RTL that d_cosim loads} -body {
    lassign [sweep_inputs] layouts vvp
    set commands [dry_run sweep]
    regexp -line "^iverilog .*-o [string map {. \\.} $vvp] " $commands
} -result 1

test sweep-builds-layout {make sweep in a clean tree draws every layout that it extracts} -body {
    lassign [sweep_inputs] layouts vvp
    set commands [dry_run sweep]
    set drawn {}
    foreach layout $layouts {
        lappend drawn [expr {[regexp -line {^magic .* layout/core\.tcl} $commands] &&
            [regexp -line "^test -s [string map {. \\.} $layout] " $commands]}]
    }
    set drawn
} -result 1

test sweep-order {the simulation comes after both builds} -body {
    set lines [split [dry_run sweep] "\n"]
    set run [lsearch -regexp $lines {^signoff sim \S+ sweep }]
    set rtl [lsearch -regexp $lines {^iverilog }]
    set layout [lsearch -regexp $lines {^magic }]
    expr {$run > $rtl && $run > $layout && $rtl >= 0 && $layout >= 0}
} -result 1

cleanupTests
