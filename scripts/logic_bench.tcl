namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # bench name, top, sources, figure
    variable benches {
        {logic logic_tb {benches/logic_tb.sv rtl/sweep_sequencer.sv model/sampler_model.sv} failures}
        {reset reset_tb {benches/reset_tb.sv rtl/sweep_sequencer.sv} reset_unknowns}
    }
    variable parameter_file tests/cases/logic/sampler_model.params
}

# READ A FIGURE

# Returns the count printed once as "name = N" in a simulation's output. A missing,
# repeated or garbled line is an error, so that no figure is guessed.
proc logic_bench::figure {output name} {
    set lines [regexp -all -inline -line "^$name\\s*=.*\$" $output]
    if {[llength $lines] == 0} {
        error "no line $name"
    }
    if {[llength $lines] > 1} {
        error "$name printed [llength $lines] times"
    }
    set line [lindex $lines 0]
    if {![regexp "^$name = (0|\[1-9\]\[0-9\]*)\$" $line -> value]} {
        error "garbled line '$line'"
    }
    return $value
}

# Returns the lines to print and 0, or 1 when a figure could not be read. Each
# simulation's failure lines are passed on ahead of its figure.
proc logic_bench::report {outputs} {
    variable benches
    set lines {}
    set status 0
    foreach bench $benches output $outputs {
        lassign $bench name top sources wanted
        foreach line [regexp -all -inline -line {^(?:FAIL|UNKNOWN) .*$} $output] {
            lappend lines $line
        }
        if {[catch {figure $output $wanted} value]} {
            lappend lines "logic_bench: $name: $value"
            set status 1
        } else {
            lappend lines "$wanted = $value"
        }
    }
    return [list $lines $status]
}

# SIMULATE

# Compiles and runs one bench in the run folder and returns everything it printed.
# A failed compilation or a simulation that stops with an error raises an error.
proc logic_bench::simulate {bench folder} {
    variable root
    variable parameter_file
    lassign $bench name top sources
    set image [file join $folder $name.vvp]
    set paths [lmap source $sources {file join $root $source}]
    set define "-DPARAMETER_FILE=\"[file join $root $parameter_file]\""
    if {[catch {exec iverilog -g2012 $define -o $image -s $top {*}$paths 2>@1} message]} {
        error "compilation failed: $message"
    }
    set log [file join $folder $name.log]
    set status [catch {exec vvp -n $image > $log 2>@1} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status} {
        error "simulation failed: $message\n$output"
    }
    return $output
}

proc logic_bench::main {} {
    variable root
    variable benches
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder

    set outputs {}
    set failed 0
    foreach bench $benches {
        if {[catch {simulate $bench $folder} output]} {
            puts stderr "logic_bench: [lindex $bench 0]: $output"
            set failed 1
            set output ""
        }
        lappend outputs $output
    }
    lassign [report $outputs] lines status
    puts [join $lines "\n"]
    return [expr {$failed || $status}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [logic_bench::main]
}
