package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs a script from the project root with an empty PATH, so gnuplot is not
# found. Returns the exit code and the output.
proc without_gnuplot {args} {
    set folder [file join $::root build tests plots empty_path]
    file mkdir $folder
    set here [pwd]
    set path $::env(PATH)
    cd $::root
    set ::env(PATH) $folder
    set code [catch {exec -ignorestderr [info nameofexecutable] {*}$args 2>@1} output]
    set ::env(PATH) $path
    cd $here
    list $code $output
}

test distribution-no-gnuplot {a plot without gnuplot names the package to install} -body {
    lassign [without_gnuplot scripts/distribution.tcl tests/cases/model/params_ok.params build/tests/plots/distribution.png] code output
    list $code [string match "*gnuplot*gnuplot-nox*" $output]
} -result {1 1}

test plots-no-gnuplot {the datasheet plots without gnuplot name the package to install} -body {
    lassign [without_gnuplot scripts/plots.tcl 1] code output
    list $code [string match "*gnuplot*gnuplot-nox*" $output]
} -result {1 1}

test plots-no-gnuplot-replot {replotting without gnuplot fails the same way} -body {
    lassign [without_gnuplot scripts/plots.tcl 1 replot] code output
    list $code [string match "*gnuplot*gnuplot-nox*" $output]
} -result {1 1}

cleanupTests
