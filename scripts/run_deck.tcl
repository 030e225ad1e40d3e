#!/usr/bin/env tclsh
# Runs one deck by hand at one corner: tclsh scripts/run_deck.tcl CORNER DECK ?NAME=VALUE ...?

# CORNERS
# process, passives, supply, temperature. The first three are the corners of
# the specification, the others the crossings its ranges allow.
set corners {
    tt          {tt typ 1.2  27}
    slow_cold   {ss wcs 1.08 -40}
    fast_hot    {ff bcs 1.32 125}
    slow_hot    {ss wcs 1.08 125}
    fast_hot_lv {ff bcs 1.08 125}
    fast_cold   {ff bcs 1.32 -40}
    sf          {sf typ 1.2  27}
    fs          {fs typ 1.2  27}
    slow_bcs    {ss bcs 1.08 -40}
    fast_wcs    {ff wcs 1.32 125}
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/run_deck.tcl CORNER DECK ?NAME=VALUE ...?"
    exit 2
}
lassign $argv corner deck
set overrides [lrange $argv 2 end]
if {![dict exists $corners $corner]} {
    puts stderr "unknown corner $corner, known: [dict keys $corners]"
    exit 2
}
if {![file readable $deck]} {
    puts stderr "no deck $deck"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 2
}
lassign [dict get $corners $corner] process passives vdd temp
set params [dict create vdd $vdd vrail 1.2 vreflo 0.2 vrefhi 0.4]
set given [dict create]
foreach override $overrides {
    if {![regexp {^(\w+)=([^\s/]+)$} $override -> key value]} {
        puts stderr "bad parameter $override"
        exit 2
    }
    dict set given $key $value
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set root [pwd]

# RUN FOLDER
# Each set of parameters gets its own folder, so runs of one deck can go side by side.
set name [file rootname [file tail $deck]]
set tag $name.$corner
foreach override $overrides {
    append tag _[string map {= _} $override]
}
set folder [file join $root build decks $tag]
file mkdir $folder
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1"
puts $init "set ng_nomodcheck"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $init "osdi [file join $kit osdi $model.osdi]"
}
puts $init "setcs sourcepath = ( \$sourcepath $root )"
close $init

# DECK
set source [open $deck r]
set body [split [read $source] "\n"]
close $source

# A later .param wins in ngspice, so a parameter given here replaces the
# deck's own default in place.
set lines {}
foreach line $body {
    if {[regexp -nocase {^\.param\s} $line]} {
        dict for {key value} $given {
            if {[regexp -nocase "\\m$key\\s*=" $line]} {
                if {![regexp -nocase "^\\.param\\s+$key\\s*=\\s*\\S+\\s*\$" $line]} {
                    puts stderr "$deck sets $key beside other parameters on one line"
                    exit 2
                }
                set line ".param $key=$value"
                dict unset given $key
            }
        }
    }
    lappend lines $line
}
set body $lines
set params [dict merge $params $given]
set out [open [file join $folder run.sp] w]
puts $out "[lindex $body 0] at $corner"
puts $out ".lib [file join $kit models cornerMOSlv.lib] mos_$process"
puts $out ".lib [file join $kit models cornerRES.lib] res_$passives"
puts $out ".lib [file join $kit models cornerCAP.lib] cap_$passives"
puts $out ".temp $temp"
dict for {key value} $params {
    puts $out ".param $key=$value"
}
puts $out ".option reltol=1e-4 method=gear"
# The decks probe and steer the core by the flat net names of its extraction,
# which signoff extract writes. The block files stay for decks that use a
# block alone.
set extracted [file join $root build extracted core.spice]
if {![file readable $extracted]} {
    puts stderr "no $extracted, run signoff extract signoff/core.toml core first"
    exit 2
}
foreach cell {attenuator sample_hold preamp latch} {
    puts $out ".include [file join $root circuits $cell.spice]"
}
puts $out ".include $extracted"
foreach cell {dac bias clockgen} {
    puts $out ".include [file join $root circuits $cell.spice]"
}
puts $out [join [lrange $body 1 end] "\n"]
close $out

# SIMULATION
cd $folder
if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
    puts stderr "ngspice failed at $corner, see [file join $folder run.log]"
    exit 1
}
set log [open run.log r]
set failed 0
set figures 0
foreach line [split [read $log] "\n"] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
        puts "$corner $key = $value"
        incr figures
    }
    if {[regexp {^Error|Simulation interrupted|failed!$|timestep too small} $line]} {
        set failed 1
    }
}
close $log
if {$figures == 0} {
    puts stderr "no figure in [file join $folder run.log]"
    set failed 1
}
if {$failed} {
    puts stderr "run failed, see [file join $folder run.log]"
    exit 1
}
