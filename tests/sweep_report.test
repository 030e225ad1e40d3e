package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs the report on one case file and one table of decisions as the sweep bench does, and
# returns the exit code and everything printed. An empty case or table leaves the run
# folder without that file.
proc run_report {case {decisions sweep_decisions.txt}} {
    set tag [expr {$case eq "" ? "empty" : [file rootname $case]}]
    append tag . [expr {$decisions eq "" ? "empty" : [file rootname $decisions]}]
    set folder [file join $::root build tests sweep_report $tag]
    file delete -force $folder
    file mkdir $folder
    if {$case ne ""} {
        file copy [file join $::root tests cases $case] [file join $folder sweep_out.txt]
    }
    if {$decisions ne ""} {
        file copy [file join $::root tests cases $decisions] [file join $folder sweep_decisions.txt]
    }
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {
        exec -ignorestderr [info nameofexecutable] [file join $::root scripts sweep_report.tcl] 2>@1
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return none
}

proc refused {case pattern {decisions sweep_decisions.txt}} {
    lassign [run_report $case $decisions] code output
    list $code [regexp -line {^count_error} $output] [regexp -- $pattern $output]
}

# KNOWN ANSWERS

test ideal-counts {counts rounded from the ideal miss by 0.2126 at taps 24 and 40} -body {
    lassign [run_report sweep_ideal.txt] code output
    list $code [figure $output tap_24] [figure $output ideal_24] [figure $output tap_40] \
        [figure $output ideal_40] [figure $output count_error]
} -result {0 9 8.7874 3 3.2126 0.2126}

test every-tap {one count and one ideal a coarse tap} -body {
    lassign [run_report sweep_ideal.txt] code output
    lmap tap {0 8 16 24 32 40 48 56} {list [figure $output tap_$tap] [figure $output ideal_$tap]}
} -result {{12 12.0000} {12 12.0000} {12 12.0000} {9 8.7874} {6 6.0000} {3 3.2126} {0 0.0000} {0 0.0000}}

test worst-first {a low count at tap 24 outweighs a high one at tap 40} -body {
    lassign [run_report sweep_low_first.txt] code output
    list $code [figure $output count_error]
} -result {0 1.7874}

test worst-last {a high count at tap 40 outweighs a low one at tap 24} -body {
    lassign [run_report sweep_high_last.txt] code output
    list $code [figure $output count_error]
} -result {0 2.7874}

# DECISION MARGINS
# The tables hold three wake decisions 0.1 mV from their threshold, which count for no tap.

test margin-known {held minus vth of single decisions, in mV and with their sign} -body {
    lassign [run_report sweep_ideal.txt] code output
    list $code [figure $output margin_0_0] [figure $output margin_24_9] [figure $output margin_32_7] \
        [figure $output margin_56_11]
} -result {0 3.000 -7.500 -1.250 -8.500}

test margin-every-decision {twelve margins a tap and none from the wake} -body {
    lassign [run_report sweep_ideal.txt] code output
    list [llength [regexp -all -inline -line {^margin_\d+_\d+ = } $output]] \
        [figure $output margin_0_12] [figure $output margin_56_11]
} -result {96 none -8.500}

test margin-least {the least margin and its tap, with the wake left out} -body {
    lassign [run_report sweep_ideal.txt] code output
    list [figure $output least_margin_mv] [figure $output least_margin_tap]
} -result {1.250 32}

test margin-least-first {a positive least margin at tap 24 beats a larger negative one at tap 40} -body {
    lassign [run_report sweep_ideal.txt sweep_decisions_low_first.txt] code output
    list $code [figure $output least_margin_mv] [figure $output least_margin_tap]
} -result {0 0.500 24}

test margin-least-last {a negative least margin at tap 40 beats a larger positive one at tap 24} -body {
    lassign [run_report sweep_ideal.txt sweep_decisions_low_last.txt] code output
    list $code [figure $output least_margin_mv] [figure $output least_margin_tap]
} -result {0 0.500 40}

test margin-above {decisions above their threshold beside the counts} -body {
    lassign [run_report sweep_ideal.txt] code output
    list [figure $output above_24] [figure $output above_40] [figure $output against_sign]
} -result {9 3 0}

test margin-against-count {counts that the signs of the margins do not explain} -body {
    lassign [run_report sweep_low_first.txt] code output
    list [figure $output tap_24] [figure $output above_24] [figure $output tap_40] \
        [figure $output above_40] [figure $output against_sign]
} -result {7 9 4 3 3}

# REFUSED INPUTS

test missing-file {no wrdata file} -body {
    refused "" {no readable file}
} -result {1 0 1}

test garbled-value {a field that is not a number} -body {
    refused sweep_garbled_value.txt {line 21 holds}
} -result {1 0 1}

test short-line {a line with fields missing} -body {
    refused sweep_short_line.txt {line 31 has the wrong number of fields}
} -result {1 0 1}

test missing-column {no count3 column} -body {
    refused sweep_no_count3.txt {column count3 is missing}
} -result {1 0 1}

test missing-tap {tap 56 never reported} -body {
    refused sweep_missing_tap.txt {7 taps were reported where 8 were due}
} -result {1 0 1}

test repeated-tap {tap 16 reported twice} -body {
    refused sweep_repeated_tap.txt {9 taps were reported where 8 were due}
} -result {1 0 1}

test foreign-tap {tap 4 in place of tap 8} -body {
    refused sweep_foreign_tap.txt {tap 4 is not in the coarse sweep}
} -result {1 0 1}

test undecided-bit {a count bit at half the supply in the middle of a pulse} -body {
    refused sweep_undecided_bit.txt {count3 is undecided}
} -result {1 0 1}

test open-pulse {the run ends inside a valid pulse} -body {
    refused sweep_open_pulse.txt {valid is still high}
} -result {1 0 1}

test missing-decisions {no table of decisions} -body {
    refused sweep_ideal.txt {no readable file .*sweep_decisions.txt} ""
} -result {1 0 1}

test garbled-decision {a vth that is not a number} -body {
    refused sweep_ideal.txt {line 22 holds 'x0.22500'} sweep_decisions_garbled.txt
} -result {1 0 1}

test short-decisions {a decision of tap 16 missing} -body {
    refused sweep_ideal.txt {tap 16 has 11 decisions where 12 were due} sweep_decisions_short.txt
} -result {1 0 1}

test unmeasured-decision {held left at -1 by a failed measurement} -body {
    refused sweep_ideal.txt {the decision at 1.291500e-06 s has no held or vth} sweep_decisions_unmeasured.txt
} -result {1 0 1}

test no-run-folder {SIGNOFF_DIR not set} -body {
    set status [catch {
        exec -ignorestderr env -u SIGNOFF_DIR [info nameofexecutable] [file join $root scripts sweep_report.tcl] 2>@1
    } output]
    list $status [regexp {count_error} $output] [regexp {SIGNOFF_DIR is not set} $output]
} -result {1 0 1}

cleanupTests
