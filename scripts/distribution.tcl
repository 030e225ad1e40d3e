#!/usr/bin/env tclsh
# Usage: tclsh scripts/distribution.tcl PARAMS ?PLOT?
# PARAMS is a parameter file that the model bench wrote, normally the one of the
# sign-off run at tt (build/signoff/sampler/spec/model/tt/sampler_model.params).
# The table, the CSV and the plot name it, and copy its values.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]
source [file join $root scripts arcsine.tcl]

proc fail {message} {
    puts stderr "distribution: $message"
    exit 1
}

# SETTINGS
set phases 32                   ;# offsets across the 30 degrees between bounce phases
set repeats 4                   ;# twelve decisions each, so 1536 decisions a tap
set folder [file join $root build distribution]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh scripts/distribution.tcl PARAMS ?PLOT?"
}
set source_params [file normalize [lindex $argv 0]]
set plot [expr {[llength $argv] == 2 ? [file normalize [lindex $argv 1]] : ""}]
if {$plot ne "" && [auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed, so no plot can be drawn (on Debian: apt-get install gnuplot-nox)"
}
if {[catch {model::read_params $source_params} params]} {
    fail $params
}
# The bench evaluates the bounce for 2 ns after each falling clk edge.
if {[dict get $params sample_delay_ns] >= 2.0} {
    fail "sample_delay_ns [dict get $params sample_delay_ns] lies beyond the bench's 2 ns window"
}

# BOUNCE
# Taken from the sweep bench, so the model sees the rail that the transistors see.
set channel [open [file join $root benches sweep.sp] r]
set deck [read $channel]
close $channel
if {![regexp -line {^\.param fbounce=\{([0-9.e+\-*/ ]+)\}\s*$} $deck -> frequency_text]} {
    fail "benches/sweep.sp has no .param fbounce line of plain numbers"
}
if {![regexp -line {^vrail rail_src 0 sin\(\{vrail\} (\S+) \{fbounce\} 0 0 (\S+)\)\s*$} $deck -> amplitude phase]} {
    fail "benches/sweep.sp has no vrail sine of the expected form"
}
set frequency [expr $frequency_text]
set center $arcsine::center
if {abs($amplitude - $arcsine::amplitude) > 1e-9} {
    fail "sweep bench amplitude $amplitude differs from the arcsine reference $arcsine::amplitude"
}

# MODEL RUN
file mkdir $folder
file copy -force $source_params [file join $folder sampler_model.params]
set vvp [file join $folder distribution.vvp]
if {[catch {
    exec iverilog -g2012 -o $vvp -s model_distribution_tb \
        [file join $root model sampler_model.sv] [file join $root benches model_distribution_tb.sv] 2>@1
} message]} {
    fail "the distribution bench does not compile: $message"
}
set log [file join $folder distribution.log]
if {[catch {
    exec sh -c "cd '$folder' && exec vvp -n distribution.vvp +center=$center +amplitude=$amplitude +frequency=$frequency +phase=$phase +phases=$phases +repeats=$repeats > distribution.log 2>&1"
} message]} {
    fail "the model run failed, see $log"
}

# COUNTS
set channel [open $log r]
set counts [dict create]
foreach line [split [read $channel] "\n"] {
    if {![string match "tap *" $line]} {
        continue
    }
    if {[llength $line] != 4 || ![string is integer -strict [lindex $line 1]] ||
        ![string is integer -strict [lindex $line 2]] || ![string is integer -strict [lindex $line 3]]} {
        fail "$log holds '$line'"
    }
    lassign $line -> tap high total
    if {[dict exists $counts $tap] || $tap < 0 || $tap > 63 || $total != 12 * $phases * $repeats || $high > $total} {
        fail "$log holds '$line'"
    }
    dict set counts $tap [list $high $total]
}
close $channel
if {[dict size $counts] != 64} {
    fail "$log reports [dict size $counts] taps where 64 were due"
}

# TABLE
set shown [expr {[string first "$root/" $source_params] == 0 ? [string range $source_params [string length "$root/"] end] : $source_params}]
set generator "Written by scripts/distribution.tcl from $shown"
set csv [open [file join $folder distribution.csv] w]
puts $csv "# $generator"
puts $csv "tap,rail_v,decisions,high,fraction,ideal,difference"
set worst 0.0
set worst_tap 0
set rows {}
for {set tap 0} {$tap < 64} {incr tap} {
    lassign [dict get $counts $tap] high total
    set level [arcsine::tap_level $tap]
    set fraction [expr {double($high) / $total}]
    set ideal [arcsine::ideal_count $level 1.0]
    set difference [expr {$fraction - $ideal}]
    if {abs($difference) > abs($worst)} {
        set worst $difference
        set worst_tap $tap
    }
    puts $csv [format "%d,%.4f,%d,%d,%.4f,%.4f,%.4f" $tap $level $total $high $fraction $ideal $difference]
    if {$tap >= 20 && $tap <= 44 && $tap % 2 == 0} {
        lappend rows [format "| %d | %.4f | %.3f | %.3f | %+.3f |" $tap $level $fraction $ideal $difference]
    }
}
close $csv

set decisions [expr {12 * $phases * $repeats}]
set md [open [file join $folder distribution.md] w]
puts $md "<!-- $generator -->"
puts $md ""
puts $md "| Tap | Rail (V) | Fraction above | Ideal arcsine | Difference |"
puts $md "|---|---|---|---|---|"
puts $md [join $rows "\n"]
puts $md ""
puts $md [format "Real-number model, %d decisions a tap over %d sampling phases %.4g degrees apart, bounce of %.0f mV at %.4g MHz around %.1f V. The largest difference from the ideal is %+.3f at tap %d. Model parameters:" \
    $decisions [expr {12 * $phases}] [expr {360.0 / (12 * $phases)}] [expr {$amplitude * 1e3}] [expr {$frequency * 1e-6}] $center $worst $worst_tap]
puts $md ""
puts $md "| Parameter | Value |"
puts $md "|---|---|"
foreach name $model::names {
    puts $md [format "| %s | %.6g |" $name [dict get $params $name]]
}
close $md

puts "decisions_per_tap = $decisions"
puts [format "worst_difference = %.4f" $worst]
puts "worst_tap = $worst_tap"
puts "table: [file join $folder distribution.csv], [file join $folder distribution.md]"

# PLOT
if {$plot ne ""} {
    set script [open [file join $folder distribution.gp] w]
    puts $script "set terminal pngcairo size 640,400 font ',10'"
    puts $script "set output '$plot'"
    puts $script "set datafile separator ','"
    puts $script "set xlabel 'Rail (V)'"
    puts $script "set ylabel 'Fraction of samples above the tap'"
    set low 1.0
    set high 1.4
    set first_tap [expr {int(ceil(($low / $arcsine::attenuation - $arcsine::reflo) * 64.0 / ($arcsine::refhi - $arcsine::reflo) - 1e-9))}]
    set last_tap [expr {int(floor(($high / $arcsine::attenuation - $arcsine::reflo) * 64.0 / ($arcsine::refhi - $arcsine::reflo) + 1e-9))}]
    puts $script [format "set title 'Real-number model, taps %d to %d of 64 (%.1f to %.1f V on the rail)'" $first_tap $last_tap $low $high]
    puts $script "set xrange \[$low:$high\]"
    puts $script "set yrange \[-0.02:1.02\]"
    puts $script "set key top right"
    puts $script "set grid"
    puts $script "ideal(x) = x <= $center - $amplitude ? 1 : (x >= $center + $amplitude ? 0 : 0.5 - asin((x - $center) / $amplitude) / pi)"
    puts $script "set samples 400"
    puts $script "plot ideal(x) with lines lw 2 title 'ideal arcsine', \\"
    puts $script "     '[file join $folder distribution.csv]' using 2:5 every ::1 with points pt 7 ps 0.8 title 'model, $decisions decisions a tap'"
    close $script
    if {[catch {exec gnuplot [file join $folder distribution.gp] 2>@1} message]} {
        fail "gnuplot failed: $message"
    }
    puts "plot: $plot"
}
