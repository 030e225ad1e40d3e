#!/usr/bin/env tclsh
# Takes the sweep sequencer through the stock OpenROAD flow: tclsh scripts/flow.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_reports.tcl]

set work [file join $root build flow]
set stage_folders {}
foreach kind {logs objects reports results} {
    lappend stage_folders [file join $work $kind ihp-sg13g2 sweep_sequencer]
}
set logs [file join $work logs ihp-sg13g2 sweep_sequencer base]
set reports [file join $work reports ihp-sg13g2 sweep_sequencer base]

proc fail {message} {
    puts "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}

# RUN THE FLOW
# Every stage starts afresh, so that no report of an earlier run can be read.
foreach folder $stage_folders {
    file delete -force $folder
}
file mkdir $work

# signoff sets OMP_NUM_THREADS to 1 for its simulations, and nproc obeys it too.
# The flow takes every core of the machine instead.
unset -nocomplain env(OMP_NUM_THREADS) env(OMP_THREAD_LIMIT)
set cores [exec nproc]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=$cores]

# OpenMP threads that spin while they wait starve one another on a loaded machine:
# global placement took 50 s on 8 threads against 0.5 s with passive waiting.
set env(OMP_WAIT_POLICY) PASSIVE

set start [clock seconds]
if {[catch {exec {*}$make >& [file join $work make.log]}]} {
    fail "make failed, see build/flow/make.log"
}
puts "flow took [expr {[clock seconds] - $start}] s on $cores cores"

# SLACK AT EACH CORNER
# make run pipes openroad through tee, which hides its exit status, so only the report tells.
set slack_report [file join $reports corner_slack.rpt]
catch {exec {*}$make run RUN_SCRIPT=[file join $root scripts flow_slack.tcl] \
    RUN_LOG_NAME_STEM=corner_slack >& [file join $work slack.log]}

# FIGURES
set failed 0
if {[catch {flow_reports::route_violations [file join $logs 5_2_route.json]} violations]} {
    puts "flow: $violations"
    set failed 1
} else {
    puts "violations = $violations"
}

if {[catch {flow_reports::corner_slacks $slack_report} slacks]} {
    puts "flow: $slacks"
    set failed 1
} else {
    dict for {corner found} $slacks {
        puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner \
            [dict get $found setup] [dict get $found hold]]
    }
    puts "setup_slack_ns = [flow_reports::worst_slack $slacks setup]"
    puts "hold_slack_ns = [flow_reports::worst_slack $slacks hold]"
}
exit $failed
