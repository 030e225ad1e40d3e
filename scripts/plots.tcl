#!/usr/bin/env tclsh
# Writes the datasheet's plots from runs of the extracted core: tclsh scripts/plots.tcl ?JOBS? ?replot?

set corners {tt slow_cold fast_hot}
set held_values {0.2 0.25 0.3 0.35 0.4}
set overdrives {1e-3 2e-3 5e-3 10e-3 20e-3}
set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : 3}]
# replot draws again from the tables of the last run in build/plots.
set replot [expr {[lindex $argv 1] eq "replot"}]
set root [pwd]
set work [file join $root build plots]
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is not installed, so no plot can be drawn (on Debian: apt-get install gnuplot-nox)"
    exit 1
}
file mkdir $work

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {!$replot} {
# DECKS
# The attenuator's frequency response comes from the attenuator_ac deck with
# its control section replaced, so both see the same circuit.
set deck [read_file benches/attenuator_ac.sp]
set start [string first ".control" $deck]
if {$start < 0} {
    error "benches/attenuator_ac.sp has no control section"
}
write_file [file join $work attenuator_response.sp] "[string range $deck 0 [expr {$start - 1}]].control
op
ac dec 20 1e6 2e9
let gain_db = vdb(xcore.a) - vdb(rail)
wrdata response.txt gain_db
let points = length(gain_db)
echo \"points = \$&points\"
.endc
.end
"

set deck [read_file benches/decision.sp]
if {![regexp {\nset overdrive = \S+\n} $deck]} {
    error "benches/decision.sp has no overdrive line"
}
foreach overdrive $overdrives {
    regsub {\nset overdrive = \S+\n} $deck "\nset overdrive = $overdrive\n" variant
    write_file [file join $work decision_[format %g [expr {$overdrive * 1e3}]]mv.sp] $variant
}

# RUNS
# At most JOBS runs of ngspice at once, each in its own folder of run_deck.tcl.
set queue {}
foreach corner $corners {
    lappend queue [list attenuator $corner {} [file join $work attenuator_response.sp]]
    foreach held $held_values {
        lappend queue [list pedestal $corner $held benches/pedestal.sp vheld=$held]
    }
    foreach overdrive $overdrives {
        set name decision_[format %g [expr {$overdrive * 1e3}]]mv
        lappend queue [list decision $corner $overdrive [file join $work $name.sp] vcm=0.2]
    }
}

proc start_run {entry} {
    global running
    lassign $entry kind corner value deck
    set command [list [info nameofexecutable] scripts/run_deck.tcl $corner $deck {*}[lrange $entry 4 end]]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    set running($channel) [list $entry ""]
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running results done
    lassign $running($channel) entry text
    append text [read $channel]
    if {![eof $channel]} {
        set running($channel) [list $entry $text]
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    unset running($channel)
    set results($entry) [list $failed $text]
    incr done
}

set done 0
set total [llength $queue]
array set running {}
while {$done < $total} {
    while {[array size running] < $jobs && [llength $queue] > 0} {
        start_run [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}

# FIGURES
proc figure {entry name} {
    global results
    lassign $results($entry) failed text
    lassign $entry kind corner
    if {$failed} {
        error "$kind run at $corner failed:\n$text"
    }
    if {![regexp -line "^$corner $name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "$kind run at $corner printed no $name:\n$text"
    }
    return $value
}

set table {}
foreach entry [lsort [array names results]] {
    lassign $entry kind corner value deck
    switch $kind {
        attenuator {
            figure $entry points
            set name [file rootname [file tail $deck]]
            set source [file join $root build decks $name.$corner response.txt]
            if {![file readable $source]} {
                error "no $source"
            }
            file copy -force $source [file join $work attenuator_$corner.txt]
        }
        pedestal {
            dict lappend table pedestal_$corner "$value [figure $entry pedestal_mv]"
        }
        decision {
            dict lappend table decision_$corner "[expr {$value * 1e3}] [figure $entry decision_ns]"
        }
    }
}
dict for {name lines} $table {
    write_file [file join $work $name.txt] "[join [lsort -real -index 0 $lines] \n]\n"
}

}

# PLOTS
set style {
set terminal pngcairo size 640,420 font "sans,10" noenhanced
set grid
set key bottom left
}
set plot_attenuator "$style
set output 'doc/attenuator_gain.png'
set logscale x
set xrange \[1e6:1e9\]
set format x '%.0s %cHz'
set xlabel 'Frequency'
set ylabel 'a / rail (dB)'
set yrange \[-13:-11\]
set arrow from 5e8, graph 0 to 5e8, graph 1 nohead dashtype 2
plot 'build/plots/attenuator_tt.txt' using 1:2 with lines title 'tt', \\
     'build/plots/attenuator_slow_cold.txt' using 1:2 with lines title 'slow_cold', \\
     'build/plots/attenuator_fast_hot.txt' using 1:2 with lines title 'fast_hot'
"
set plot_pedestal "$style
set output 'doc/pedestal.png'
set xlabel 'Held value (V)'
set ylabel 'Pedestal (mV)'
plot 'build/plots/pedestal_tt.txt' using 1:2 with linespoints title 'tt', \\
     'build/plots/pedestal_slow_cold.txt' using 1:2 with linespoints title 'slow_cold', \\
     'build/plots/pedestal_fast_hot.txt' using 1:2 with linespoints title 'fast_hot'
"
set plot_decision "$style
set output 'doc/decision_time.png'
set key top right
set logscale x
set xlabel 'Overdrive at the comparator input (mV)'
set ylabel 'Decision time from lat (ns)'
plot 'build/plots/decision_tt.txt' using 1:2 with linespoints title 'tt', \\
     'build/plots/decision_slow_cold.txt' using 1:2 with linespoints title 'slow_cold', \\
     'build/plots/decision_fast_hot.txt' using 1:2 with linespoints title 'fast_hot'
"
foreach script [list $plot_attenuator $plot_pedestal $plot_decision] {
    write_file [file join $work plot.gp] $script
    exec gnuplot [file join $work plot.gp]
}
if {!$replot} {
    foreach name [lsort [dict keys $table]] {
        puts "$name: [join [lsort -real -index 0 [dict get $table $name]] {, }]"
    }
}
puts "wrote doc/attenuator_gain.png, doc/pedestal.png and doc/decision_time.png"
