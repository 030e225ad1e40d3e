package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs the report on one case file as the sweep bench does, and returns the exit code and
# everything printed. An empty case leaves the run folder without its wrdata file.
proc run_report {case} {
    set folder [file join $::root build tests sweep_report [expr {$case eq "" ? "empty" : [file rootname $case]}]]
    file delete -force $folder
    file mkdir $folder
    if {$case ne ""} {
        file copy [file join $::root tests cases $case] [file join $folder sweep_out.txt]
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

proc refused {case pattern} {
    lassign [run_report $case] code output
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

test no-run-folder {SIGNOFF_DIR not set} -body {
    set status [catch {
        exec -ignorestderr env -u SIGNOFF_DIR [info nameofexecutable] [file join $root scripts sweep_report.tcl] 2>@1
    } output]
    list $status [regexp {count_error} $output] [regexp {SIGNOFF_DIR is not set} $output]
} -result {1 0 1}

cleanupTests
