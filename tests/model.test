package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]

proc case {name} {
    file join $::root tests cases model $name
}

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Returns 1 and the message when the script fails, 0 and its result otherwise.
proc refused {script} {
    list [catch {uplevel 1 $script} message] $message
}

# 50 PERCENT POINT

test point50-single-flip {one flip lands halfway between its two levels} -body {
    set point [model::point50 {1.1952 1.1957 1.1962 1.1967 1.1972 1.1977} {0 0 0 0 1 1}]
    near $point 1.19695 1e-9
} -result 1

test point50-symmetric {a symmetric ramp of fractions gives its centre} -body {
    set point [model::point50 {1.195 1.1955 1.196 1.1965 1.197} {0 0.2 0.5 0.8 1}]
    near $point 1.196 1e-9
} -result 1

test point50-half-step {a single level at one half moves the point by half a step} -body {
    format %.6f [model::point50 {0 1 2 3 4} {0 0.5 1 1 1}]
} -result 1.000000

test point50-step-scale {twice the step doubles the distance from the first level} -body {
    list [format %.6f [model::point50 {10 11 12 13 14} {0 0 0 1 1}]] \
        [format %.6f [model::point50 {10 12 14 16 18} {0 0 0 1 1}]]
} -result {12.500000 15.000000}

test point50-starts-high {the first level reads 1 now and then} -body {
    lindex [refused {model::point50 {0 1 2 3} {0.1 0.5 1 1}}] 0
} -result 1

test point50-ends-low {the last level still reads 0 now and then} -body {
    lindex [refused {model::point50 {0 1 2 3} {0 0 0.5 0.9}}] 0
} -result 1

test point50-uneven {a step of double size is refused} -body {
    refused {model::point50 {0 1 2 4 5} {0 0 1 1 1}}
} -result {1 {staircase step 3 is 2 against 1}}

test point50-falling {falling levels are refused} -body {
    refused {model::point50 {3 2 1 0} {0 0 1 1}}
} -result {1 {staircase levels do not rise}}

test point50-lengths {levels and fractions of unequal length} -body {
    refused {model::point50 {0 1 2 3} {0 0 1}}
} -result {1 {4 levels but 3 fractions}}

test point50-garbled {a level that is not a number} -body {
    refused {model::point50 {0 1 x 3} {0 0 1 1}}
} -result {1 {staircase value 'x' is not a number}}

test point50-fraction-range {a fraction above 1} -body {
    refused {model::point50 {0 1 2 3} {0 0 1.5 1}}
} -result {1 {fraction 1.5 lies outside 0 to 1}}

# RUN LOGS

test log-figures {measure lines with padding and echoed figures} -body {
    set figures [model::read_log [read_case pedestal_run.log]]
    list [dict get $figures v_before] [dict get $figures v_after] [dict get $figures pedestal_mv]
} -result {0.3006996 0.2997057 0.9939}

test log-garbled {a figure that is not a number fails the log} -body {
    refused {model::read_log [read_case garbled_value.log] garbled_value.log}
} -result {1 {garbled_value.log line 4 gives v_after as '2.99x7057e-01'}}

test log-timestep {a transient that stopped fails the log} -body {
    lindex [refused {model::read_log [read_case timestep.log] timestep.log}] 0
} -result 1

test log-missing-file {no log at all} -body {
    lindex [refused {model::read_log_file [case no_such.log]}] 0
} -result 1

test figure-missing {a figure the run did not print} -body {
    refused {model::figure [model::read_log [read_case pedestal_no_after.log]] v_after pedestal}
} -result {1 {pedestal printed no v_after}}

# PEDESTAL AND OFFSET AT THE LATCH EDGE

set pedestals {pedestal_low_mv 1.0 pedestal_mid_mv 1.5 pedestal_high_mv 2.4}

test edge-pedestal-below {held below the gain times the rail gives a negative pedestal} -body {
    set figures [model::read_log [read_case edge_pedestal_run.log]]
    format %.4f [model::edge_pedestal_mv $figures 0.25]
} -result -1.5000

test edge-pedestal-gain {the gain scales the rail, not held} -body {
    set figures [model::read_log [read_case edge_pedestal_run.log]]
    format %.4f [model::edge_pedestal_mv $figures 0.24]
} -result 10.5000

test edge-pedestal-withheld {a run that withheld its figures} -body {
    set figures [model::read_log [read_case edge_pedestal_withheld.log]]
    refused {model::edge_pedestal_mv $figures 0.25 offset_32}
} -result {1 {offset_32 printed no held_mv}}

test edge-pedestal-no-gain {a gain of zero is refused} -body {
    set figures [model::read_log [read_case edge_pedestal_run.log]]
    lindex [refused {model::edge_pedestal_mv $figures 0}] 0
} -result 1

test pedestal-at-points {the parabola passes through its three pedestals} -body {
    lmap node_a {0.2 0.3 0.4} {format %.4f [model::pedestal_at $pedestals $node_a]}
} -result {1.0000 1.5000 2.4000}

test pedestal-at-between {three quarters of the way to the high point} -body {
    format %.4f [model::pedestal_at $pedestals 0.375]
} -result 2.1375

test pedestal-at-below {a quarter of the way to the low point} -body {
    format %.4f [model::pedestal_at $pedestals 0.275]
} -result 1.3375

test pedestal-fit-taps {pedestals at taps 8, 32 and 56 give back the parabola at 0.2, 0.3 and 0.4 V} -body {
    set fit [model::pedestal_fit {{0.225 1.0875} {0.3 1.5} {0.375 2.1375}}]
    lmap key {low mid high} {format %.4f [dict get $fit pedestal_${key}_mv]}
} -result {1.0000 1.5000 2.4000}

test pedestal-fit-order {the points in the other order give the same parabola} -body {
    set fit [model::pedestal_fit {{0.375 2.1375} {0.225 1.0875} {0.3 1.5}}]
    lmap key {low mid high} {format %.4f [dict get $fit pedestal_${key}_mv]}
} -result {1.0000 1.5000 2.4000}

test pedestal-fit-line {a straight line is extended, not doubled} -body {
    set fit [model::pedestal_fit {{0.25 -1.0} {0.3 -0.5} {0.35 0.0}}]
    lmap key {low mid high} {format %.4f [dict get $fit pedestal_${key}_mv]}
} -result {-1.5000 -0.5000 0.5000}

test pedestal-fit-round-trip {the model's parabola passes through the measured points} -body {
    set points {{0.2249 1.087} {0.29993 1.5025} {0.37491 1.841}}
    set fit [model::pedestal_fit $points]
    lmap point $points {format %.4f [model::pedestal_at $fit [lindex $point 0]]}
} -result {1.0870 1.5025 1.8410}

test pedestal-fit-two {two points are refused} -body {
    refused {model::pedestal_fit {{0.225 1.0} {0.3 1.5}}}
} -result {1 {a pedestal fit needs three points, not 2}}

test pedestal-fit-close {two points at one node a are refused} -body {
    lindex [refused {model::pedestal_fit {{0.3 1.0} {0.3 1.5} {0.375 2.0}}}] 0
} -result 1

test pedestal-fit-garbled {a pedestal that is not a number} -body {
    refused {model::pedestal_fit {{0.225 1.0} {0.3 x1.5} {0.375 2.0}}}
} -result {1 {pedestal point '0.3 x1.5' is not a node a and a pedestal}}

test pedestal-at-model {the parabola matches the one in sampler_model.sv} -body {
    set folder [file join $root build tests model pedestal]
    file mkdir $folder
    file copy -force [case params_ok.params] [file join $folder sampler_model.params]
    exec iverilog -g2012 -o [file join $folder pedestal.vvp] -s pedestal_tb \
        [file join $root model sampler_model.sv] [case pedestal_tb.sv] 2>@1
    set output [exec sh -c "cd '$folder' && exec vvp -n pedestal.vvp"]
    if {![regexp -line {^pedestal (\S+) (\S+) (\S+)$} $output -> low mid high]} {
        error "the model printed no pedestal line: $output"
    }
    set params [model::read_params [case params_ok.params]]
    set differences {}
    foreach node_a {0.225 0.3 0.375} model [list $low $mid $high] {
        lappend differences [expr {abs([model::pedestal_at $params $node_a] - $model) < 1e-6}]
    }
    list $differences [format %.4f $high]
} -result {{1 1 1} -0.0511}

test edge-offset-run {trip point minus the gain times the rail minus the pedestal there} -body {
    set figures [model::read_log [read_case offset_run.log]]
    format %.4f [model::edge_offset_mv $figures 0.25 {pedestal_low_mv 1.5 pedestal_mid_mv 1.5 pedestal_high_mv 1.5}]
} -result -0.6775

test edge-offset-high-tap {the pedestal is taken at node a, here 0.375 V} -body {
    set figures {trip_mv 377.0 rail_mv 1500.0}
    format %.4f [model::edge_offset_mv $figures 0.25 $pedestals]
} -result -0.1375

test edge-offset-positive {a trip point above held gives a positive offset} -body {
    set figures {trip_mv 303.0 rail_mv 1200.0}
    format %.4f [model::edge_offset_mv $figures 0.25 $pedestals]
} -result 1.5000

test edge-offset-no-rail {the rail pin was not printed} -body {
    set figures [model::read_log [read_case offset_no_rail.log]]
    refused {model::edge_offset_mv $figures 0.25 $pedestals offset_8}
} -result {1 {offset_8 printed no rail_mv}}

test edge-offset-garbled {a held value that is not a number fails the log} -body {
    lindex [refused {model::read_log [read_case offset_garbled.log] offset_garbled.log}] 0
} -result 1

# STAIRCASES

test transistor-staircase {fine levels of the path deck, flip between 1.1967 and 1.1972} -body {
    lassign [model::transistor_staircase [model::read_log [read_case path_run.log]]] levels fractions
    list $fractions [format %.5f [model::point50 $levels $fractions]]
} -result {{0.0 0.0 0.0 0.0 1.0 1.0} 1.19695}

test transistor-undecided {a fine decision that is neither 0 nor 1} -body {
    refused {model::transistor_staircase [model::read_log [read_case path_undecided.log]] path}
} -result {1 {path: fine_cmp_3 is 0.5, not 0 or 1}}

test transistor-missing-decision {a fine level without its decision} -body {
    refused {model::transistor_staircase [model::read_log [read_case path_no_cmp.log]] path}
} -result {1 {path printed no fine_cmp_4}}

test transistor-empty {a log without a fine staircase} -body {
    refused {model::transistor_staircase [model::read_log [read_case pedestal_run.log]] path}
} -result {1 {path printed no fine staircase}}

test model-staircase {counts of the model bench, centred on 1.196} -body {
    lassign [model::model_staircase [read_case model_tap.log]] levels fractions
    list $fractions [format %.5f [model::point50 $levels $fractions]]
} -result {{0.0 0.2 0.5 0.8 1.0} 1.19600}

test model-overcount {more high decisions than decisions} -body {
    lindex [refused {model::model_staircase [read_case model_overcount.log] model}] 0
} -result 1

test model-short-line {a level line with a field missing} -body {
    refused {model::model_staircase [read_case model_short_line.log] model}
} -result {1 {model line 4: 'level 1.1960000 100'}}

test model-empty {no level line at all} -body {
    refused {model::model_staircase "VCD info: nothing to dump\n" model}
} -result {1 {model printed no staircase level}}

# WORST ERROR

test worst-first-tap {the largest difference at the first tap, model above} -body {
    model::worst_error_mv {8 0.9000 32 1.2003 56 1.5000} {8 0.8990 32 1.2000 56 1.5005}
} -result {1.0000000000000009 8}

test worst-last-tap {the largest difference at the last tap, model below} -body {
    lassign [model::worst_error_mv {8 0.9000 32 1.2003 56 1.4980} {8 0.8995 32 1.2000 56 1.5000}] error tap
    list [format %.4f $error] $tap
} -result {2.0000 56}

test worst-taps-differ {a tap that only the model has} -body {
    lindex [refused {model::worst_error_mv {8 0.9 32 1.2} {8 0.9 56 1.5}}] 0
} -result 1

# TRIP ERROR

test trip-error-first-tap {the worst tap first, transistors above the ideal} -body {
    lassign [model::trip_error_mv {8 0.9020 32 1.2010 56 1.5005} 0.2 0.4] error tap signed
    list [format %.4f $error] $tap [format %.4f $signed]
} -result {2.0000 8 2.0000}

test trip-error-last-tap {the worst tap last, transistors below the ideal} -body {
    lassign [model::trip_error_mv {8 0.9005 32 1.2010 56 1.4970} 0.2 0.4] error tap signed
    list [format %.4f $error] $tap [format %.4f $signed]
} -result {3.0000 56 -3.0000}

test trip-error-references {the ideal tap is four times reflo plus k of 64 steps} -body {
    lassign [model::trip_error_mv {8 0.6040 32 1.2000 56 1.7980} 0.1 0.5] error tap signed
    list [format %.4f $error] $tap [format %.4f $signed]
} -result {4.0000 8 4.0000}

test trip-error-from-log {references as the path deck prints them} -body {
    set figures [model::read_log [read_case path_run.log]]
    lassign [model::trip_error_mv {32 1.19695} [dict get $figures reflo_v] [dict get $figures refhi_v]] error tap
    list [format %.4f $error] $tap
} -result {3.0500 32}

test trip-error-empty {no tap at all} -body {
    refused {model::trip_error_mv {} 0.2 0.4}
} -result {1 {no tap to compare}}

test trip-error-garbled-reference {a reference that is not a number} -body {
    refused {model::trip_error_mv {32 1.2} 0.2x 0.4}
} -result {1 {reference '0.2x' is not a number}}

test trip-error-swapped-references {refhi below reflo} -body {
    lindex [refused {model::trip_error_mv {32 1.2} 0.4 0.2}] 0
} -result 1

test trip-error-garbled-tap {a tap that is not a number} -body {
    refused {model::trip_error_mv {eight 0.9 32 1.2} 0.2 0.4}
} -result {1 {tap 'eight' is not one of 0 to 63}}

test trip-error-garbled-point {a trip point that is not a number} -body {
    refused {model::trip_error_mv {8 0.9 32 nan} 0.2 0.4}
} -result {1 {tap 32 trips at 'nan'}}

# NOISE ESTIMATE

test bandwidth-long-window {a window long against the pole gives 1 / (4 tau)} -body {
    format %.4g [model::window_bandwidth 100e-9 1e-9]
} -result 2.5e+08

test bandwidth-short-window {a window short against the pole gives 1 / (2 T)} -body {
    format %.4g [model::window_bandwidth 1e-12 1e-6]
} -result 5e+11

test bandwidth-equal {window equal to the pole, coth(1/2) / (4 tau)} -body {
    format %.5g [model::window_bandwidth 1e-9 1e-9]
} -result 5.4099e+08

test bandwidth-negative {a negative window is refused} -body {
    lindex [refused {model::window_bandwidth -1e-9 1e-9}] 0
} -result 1

test noise-ktc {kT/C of 200 fF alone at 27 C} -body {
    format %.5f [model::noise_mv 0 0 6 100e-9 1e-9 27]
} -result 0.14394

test noise-preamp {10 nV per root hertz over 250 MHz with no kT/C} -body {
    format %.5f [model::noise_mv 1e-8 0 6 100e-9 1e-9 -273.15]
} -result 0.15811

test noise-latch {the latch's floor is divided by the preamp gain at the edge} -body {
    format %.5f [model::noise_mv 0 6e-8 6 100e-9 1e-9 -273.15]
} -result 0.15811

test noise-floor {least density from 1 MHz to 1 GHz} -body {
    near [model::noise_floor [case noise_floor.txt] 1e6 1e9] 1.43542004e-08 1e-16
} -result 1

test noise-floor-wider {the least density moves when the band reaches 10 GHz} -body {
    near [model::noise_floor [case noise_floor.txt] 1e6 1e10] 1.08152608e-08 1e-16
} -result 1

test noise-floor-extra-field {a line with three fields} -body {
    refused {model::noise_floor [case noise_extra_field.txt] 1e6 1e9}
} -match glob -result {1 {* line 6 has the wrong number of fields}}

test noise-floor-no-header {no header line} -body {
    lindex [refused {model::noise_floor [case noise_no_header.txt] 1e6 1e9}] 0
} -result 1

test noise-floor-empty-band {a band with fewer than two points} -body {
    lindex [refused {model::noise_floor [case noise_floor.txt] 2e9 5e9}] 0
} -result 1

# PARAMETER FILE

test params-read {every name once} -body {
    set params [model::read_params [case params_ok.params]]
    list [dict size $params] [dict get $params offset_mv] [dict get $params wake_ns]
} -result {10 -0.013 72.3817}

test params-round-trip {written and read back unchanged} -body {
    set folder [file join $root build tests model]
    file mkdir $folder
    set path [file join $folder round_trip.params]
    set params [model::read_params [case params_ok.params]]
    model::write_params $path $params
    expr {[model::read_params $path] eq $params}
} -result 1

test params-write-missing {a parameter missing from the dict leaves no file} -body {
    set folder [file join $root build tests model]
    file mkdir $folder
    set path [file join $folder missing.params]
    file delete $path
    set params [dict remove [model::read_params [case params_ok.params]] decision_ns]
    list [refused {model::write_params $path $params}] [file exists $path]
} -result {{1 {parameter decision_ns is missing}} 0}

test params-missing {a file without noise_mv} -body {
    lindex [refused {model::read_params [case params_no_noise.params]}] 0
} -result 1

test params-twice {a name given twice} -body {
    lindex [refused {model::read_params [case params_twice.params]}] 0
} -result 1

test params-unknown {a name the model does not know} -body {
    lindex [refused {model::read_params [case params_unknown.params]}] 0
} -result 1

test params-garbled {a value that is not a number} -body {
    lindex [refused {model::read_params [case params_garbled.params]}] 0
} -result 1

cleanupTests
