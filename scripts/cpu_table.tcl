#!/usr/bin/env tclsh
# Prints each bench's ngspice CPU time from a signoff run: tclsh scripts/cpu_table.tcl ?SPEC_FOLDER?

# ngspice's analysis time runs on from analysis to analysis until a reset, so
# a deck prints it once before each reset and once at the end, and the lines
# of a log add up.
proc cpu_seconds {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)\s*$} $text]
    if {[llength $found] == 0} {
        error "$log has no analysis time"
    }
    set total 0.0
    foreach {line value} $found {
        if {![string is double -strict $value] || $value < 0} {
            error "$log gives analysis time '$value'"
        }
        set total [expr {$total + $value}]
    }
    return $total
}

proc bench_table {folder} {
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }
    set rows {}
    foreach bench [lsort [glob -nocomplain -types d -directory $folder *]] {
        set logs [glob -nocomplain -directory $bench */run.log]
        # A command bench leaves command.log, and its ngspice runs, if any,
        # are its own, so it is listed without a time.
        set commands [glob -nocomplain -directory $bench */command.log]
        if {[llength $logs] == 0 && [llength $commands] > 0} {
            lappend rows [list [file tail $bench] [llength $commands] {} {} {}]
            continue
        }
        if {[llength $logs] == 0} {
            error "[file tail $bench] has no runs"
        }
        set total 0.0
        set longest 0.0
        set longest_run ""
        foreach log [lsort $logs] {
            set seconds [cpu_seconds $log]
            set total [expr {$total + $seconds}]
            if {$seconds > $longest} {
                set longest $seconds
                set longest_run [file tail [file dirname $log]]
            }
        }
        lappend rows [list [file tail $bench] [llength $logs] $total $longest $longest_run]
    }
    if {[llength $rows] == 0} {
        error "no benches in $folder"
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/sampler/spec"}]
    if {[catch {bench_table $folder} rows]} {
        puts stderr $rows
        exit 1
    }
    puts "| Bench | Runs | CPU in all (s) | Longest run (s) | Longest at |"
    puts "|---|---|---|---|---|"
    foreach row $rows {
        lassign $row bench runs total longest where
        if {$total eq ""} {
            puts [format "| %s | %d | command bench, not timed here | | |" $bench $runs]
            continue
        }
        puts [format "| %s | %d | %.0f | %.1f | %s |" $bench $runs $total $longest $where]
    }
}
