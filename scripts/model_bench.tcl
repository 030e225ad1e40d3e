set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]

# Once the attenuator's gain is printed, a later failure withholds only the
# figures still due and exits with 0, so that the gain row is judged and the
# rows with no figure fail in signoff. The attenuator-leg fault needs that,
# because with a third of the rail on held no trip point lies in the
# threshold runs' window.
set gain_printed 0
proc fail {message} {
    puts stderr "model: $message"
    if {$::gain_printed} {
        puts "model: figures after attenuator_gain withheld"
        exit 0
    }
    exit 1
}

# SETTINGS
set jobs 3                      ;# ngspice runs at once, MODEL_JOBS on a shared machine
if {[info exists env(MODEL_JOBS)]} {
    if {![string is integer -strict $env(MODEL_JOBS)] || $env(MODEL_JOBS) < 1} {
        fail "MODEL_JOBS is '$env(MODEL_JOBS)', not a count"
    }
    set jobs $env(MODEL_JOBS)
}
set taps {8 32 56}
set model_step 0.5e-3           ;# rail staircase on the model, V
set model_span 40e-3            ;# either side of the transistors' point
set model_decisions 200

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file readable $path]} {
        fail "no readable $path"
    }
}

# BLOCK RUNS
# Each run is a name, a deck and the parameters that the deck takes from its
# row or its search. The attenuator runs first, because the other decks place
# their rail or string around the held value that its gain gives. The longest
# runs start first.
proc block_runs {gain resistance} {
    global taps
    set runs {}
    # Without mismatch the trip point lies within a few mV of the tap, so a
    # finer staircase of half the span serves.
    foreach tap $taps {
        lappend runs [list offset_$tap benches/offset.sp [list tap $tap sbase -6.5e-3 sstep 0.25e-3]]
    }
    foreach tap $taps {
        set vtap [expr {0.2 + $tap * 0.2 / 64.0}]
        lappend runs [list path_$tap benches/model_path.sp [list tap $tap vcenter [expr {$vtap / $gain}]]]
    }
    # The decision bench puts the rail at four times vcm and, by default, tap 32
    # at vcm. The string is moved to where held will sit.
    set held [expr {$gain * 1.2 * $resistance / ($resistance + 10.0)}]
    lappend runs [list decision benches/decision.sp [list vcm 0.3 tap 32 vbase [expr {$held - 0.1}]]]
    lappend runs [list wake benches/wake.sp [list vmid [expr {0.3 / $gain}]]]
    lappend runs {clock benches/model_clock.sp {}}
    lappend runs {noise benches/model_noise.sp {}}
    return $runs
}

# Writes the run's deck: the bench's title, the corner's header and cells, the
# parameters, and the rest of the bench. A parameter that the bench sets itself
# is replaced in place, as the last .param of a name would win.
proc compose {name deck params} {
    global root folder env
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    set channel [open [file join $root $deck] r]
    set body [split [read $channel] "\n"]
    close $channel

    set given $params
    set lines {}
    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=\s*(\{[^{}]*\}|\S+)\s*$} $line -> key] && [dict exists $given $key]} {
            set line ".param $key=[dict get $given $key]"
            dict unset given $key
        } elseif {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend lines $line
    }

    set channel [open [file join $run run.sp] w]
    puts $channel "[lindex $body 0] at $env(SIGNOFF_CORNER)"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    dict for {key value} $given {
        puts $channel ".param $key=$value"
    }
    puts $channel [join $lines "\n"]
    close $channel

    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $kit $model.osdi]"
    }
    close $channel
    return $run
}

# At most $jobs ngspice runs at a time, each on one thread.
proc start_next {} {
    global queue running folder
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue entry]
    lassign $entry name deck params
    set run [compose $name $deck $params]
    set command [list sh -c "cd '$run' && exec ngspice -b run.sp > run.log 2>&1"]
    set channel [open "|$command" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $name $channel]
    dict set running $name [clock seconds]
    puts stderr "model: $name started"
}

proc finish {name channel} {
    global running status
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    set seconds [expr {[clock seconds] - [dict get $running $name]}]
    dict unset running $name
    dict set status $name $code
    puts stderr "model: $name done in $seconds s[expr {$code ? ", ngspice failed" : ""}]"
    start_next
    if {[dict size $running] == 0} {
        set ::all_done 1
    }
}

proc run_all {runs} {
    global queue running status jobs figures folder corner
    set queue $runs
    set running [dict create]
    set status [dict create]
    for {set k 0} {$k < $jobs} {incr k} {
        start_next
    }
    vwait ::all_done

    set failures {}
    foreach entry $runs {
        set name [lindex $entry 0]
        set log [file join $folder $name run.log]
        if {[dict get $status $name]} {
            lappend failures "$name: ngspice failed, see $log"
            continue
        }
        if {[catch {model::read_log_file $log} result]} {
            lappend failures "$name: $result"
            continue
        }
        dict set figures $name $result
    }
    if {[llength $failures]} {
        fail "block runs failed at $corner:\n  [join $failures "\n  "]"
    }
}

proc from {run name} {
    global figures
    return [model::figure [dict get $figures $run] $name $run]
}

set started [clock seconds]
set figures [dict create]
run_all {{gain benches/model_gain.sp {}}}
if {[catch {
    set gain [from gain attenuator_gain]
    set resistance [from gain rail_resistance_ohm]
} message]} {
    fail "attenuator at $corner: $message"
}
puts [format "attenuator_gain = %.6g" $gain]
set gain_printed 1
run_all [block_runs $gain $resistance]

# PARAMETERS
if {[catch {
    set params [dict create]
    dict set params gain $gain

    # Pedestal and offset both come from the threshold runs at their trip
    # points, read at the latch edge. The pedestal is held minus the gain times
    # the rail, and the parabola through the three taps is handed to the model
    # at held 0.2, 0.3 and 0.4 V. The latch's kicks on held follow its
    # decisions, so a pedestal taken with held far from the selected tap does
    # not hold at a trip point: on the extracted core at tt, pedestal runs
    # with tap 32 selected gave 2.39 mV at 0.375 V through their parabola,
    # against 1.84 mV at tap 56's trip point. The offset is the mean over the
    # taps of the trip point minus the gain times the rail and the pedestal,
    # so it carries the comparator's offset and the string's tap error.
    set points {}
    set pedestals [dict create]
    foreach tap $taps {
        set run [dict get $figures offset_$tap]
        dict set pedestals $tap [model::edge_pedestal_mv $run $gain offset_$tap]
        lappend points [list [expr {$gain * [model::figure $run rail_mv offset_$tap] * 1e-3}] [dict get $pedestals $tap]]
    }
    set params [dict merge $params [model::pedestal_fit $points]]
    set offsets [dict create]
    foreach tap $taps {
        dict set offsets $tap [model::edge_offset_mv [dict get $figures offset_$tap] $gain $params offset_$tap]
    }
    dict set params offset_mv [expr {[tcl::mathop::+ {*}[dict values $offsets]] / [dict size $offsets]}]
    dict set params decision_ns [from decision decision_ns]
    dict set params sample_delay_ns [from clock sample_delay_ns]
    dict set params lat_delay_ns [from clock lat_delay_ns]
    dict set params wake_ns [from wake wake_ns]

    # Noise, an estimate from .noise at DC: the white floors of the preamp and
    # the latch, input-referred, over the equivalent bandwidth of the window from
    # the sample to the latch edge with the preamp's own pole, plus kT/C of the
    # hold capacitor. The floors are read from 1 MHz, because below that the
    # held node's switch noise in the noise deck stands in for kT/C, so flicker
    # noise is left out. The latch sits at its DC balance point, where its pair
    # runs with little drain voltage, which overstates its noise.
    set window [expr {([dict get $params lat_delay_ns] - [dict get $params sample_delay_ns]) * 1e-9}]
    set tau [expr {1.0 / (2.0 * acos(-1.0) * [from noise preamp_corner_hz])}]
    set bandwidth [model::window_bandwidth $window $tau]
    set preamp_floor [model::noise_floor [file join $folder noise noise_preamp.txt] 1e6 $bandwidth]
    set latch_floor [model::noise_floor [file join $folder noise noise_latch.txt] 1e6 $bandwidth]
    dict set params noise_mv [model::noise_mv $preamp_floor $latch_floor [from noise preamp_gain] \
        $window $tau $env(SIGNOFF_TEMP)]

    set params_file [file join $folder sampler_model.params]
    model::write_params $params_file $params
    set params [model::read_params $params_file]
} message]} {
    fail "parameters at $corner: $message"
}

# TRANSISTORS' 50 PERCENT POINTS
set transistors [dict create]
set references [dict create]
foreach tap $taps {
    if {[catch {
        from path_$tap trip_offset_mv
        lassign [model::transistor_staircase [dict get $figures path_$tap] path_$tap] levels fractions
        dict set transistors $tap [model::point50 $levels $fractions]
        dict set references $tap [list [from path_$tap reflo_v] [from path_$tap refhi_v]]
    } message]} {
        fail "transistor staircase at tap $tap, $corner: $message"
    }
}

# Every path run drives the same references, so the first one's serve.
if {[catch {
    lassign [dict get $references [lindex $taps 0]] reflo refhi
    dict for {tap pair} $references {
        if {$pair ne [list $reflo $refhi]} {
            error "tap $tap ran with references $pair against $reflo $refhi"
        }
    }
    lassign [model::trip_error_mv $transistors $reflo $refhi] trip_error trip_error_tap
} message]} {
    fail "trip error at $corner: $message"
}

# MODEL'S 50 PERCENT POINTS
set vvp [file join $folder model_path.vvp]
if {[catch {
    exec iverilog -g2012 -o $vvp -s model_path_tb \
        [file join $root model sampler_model.sv] [file join $root benches model_path_tb.sv] 2>@1
} message]} {
    fail "model bench does not compile: $message"
}
set model [dict create]
set levels [expr {int(round(2.0 * $model_span / $model_step)) + 1}]
foreach tap $taps {
    set start [expr {[dict get $transistors $tap] - $model_span}]
    set log [file join $folder model_tap$tap.log]
    if {[catch {
        exec sh -c "cd '$folder' && exec vvp -n model_path.vvp +tap=$tap +start=$start +step=$model_step +levels=$levels +decisions=$model_decisions > model_tap$tap.log 2>&1"
    } message]} {
        fail "model run at tap $tap failed, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {
        lassign [model::model_staircase $text $log] model_levels fractions
        if {[llength $model_levels] != $levels} {
            error "[llength $model_levels] levels where $levels were due"
        }
        dict set model $tap [model::point50 $model_levels $fractions]
    } message]} {
        fail "model staircase at tap $tap, $corner: $message"
    }
}
lassign [model::worst_error_mv $model $transistors] v50_error worst_tap

# FIGURES
foreach name $model::names {
    puts [format "%s = %.6g" $name [dict get $params $name]]
}
puts [format "noise_preamp_nv = %.4g" [expr {$preamp_floor * 1e9}]]
puts [format "noise_latch_nv = %.4g" [expr {$latch_floor * 1e9}]]
puts [format "noise_bandwidth_mhz = %.4g" [expr {$bandwidth * 1e-6}]]
foreach tap $taps {
    puts [format "pedestal_tap%d_mv = %.4f" $tap [dict get $pedestals $tap]]
}
foreach tap $taps {
    puts [format "offset_tap%d_mv = %.4f" $tap [dict get $offsets $tap]]
}
foreach tap $taps {
    puts [format "v50_transistors_tap%d = %.6f" $tap [dict get $transistors $tap]]
    puts [format "v50_model_tap%d = %.6f" $tap [dict get $model $tap]]
}
puts [format "v50_worst_tap = %d" $worst_tap]
puts [format "v50_error_mv = %.4f" $v50_error]
foreach tap $taps {
    lassign [model::trip_error_mv [dict create $tap [dict get $transistors $tap]] $reflo $refhi] -> -> signed
    puts [format "trip_error_tap%d_mv = %.4f" $tap $signed]
}
puts [format "trip_error_tap = %d" $trip_error_tap]
puts [format "trip_error_mv = %.4f" $trip_error]
puts stderr "model: $corner done in [expr {[clock seconds] - $started}] s"
