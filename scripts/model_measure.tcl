namespace eval model {
    variable names {
        gain pedestal_low_mv pedestal_mid_mv pedestal_high_mv offset_mv noise_mv
        sample_delay_ns lat_delay_ns decision_ns wake_ns
    }
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable boltzmann 1.380649e-23
    variable hold_farad 200e-15
}

proc model::is_number {text} {
    variable number
    return [regexp $number $text]
}

# RUN LOGS

# Returns a dict of every "name = number" line of an ngspice log, with the
# measure lines that ngspice pads with spaces. A name given twice keeps its last
# value. A line that names no number, or a log that shows an error, fails.
proc model::read_log {text {source log}} {
    set figures [dict create]
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        if {[regexp {^(Error|ERROR)|[Ss]imulation interrupted|failed!\s*$|[Tt]imestep too small|doAnalyses:|no such vector} $line]} {
            error "$source line $line_number shows a failed run: [string trim $line]"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![is_number $value]} {
                error "$source line $line_number gives $name as '$value'"
            }
            dict set figures $name [expr {double($value)}]
        }
    }
    return $figures
}

proc model::read_log_file {path} {
    if {![file readable $path]} {
        error "no readable log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [read_log $text $path]
}

proc model::figure {figures name {source run}} {
    if {![dict exists $figures $name]} {
        error "$source printed no $name"
    }
    return [dict get $figures $name]
}

# PEDESTAL AND OFFSET
# Both are read at the latch edge, 100 ps before lat rises, where the
# comparator reads held. Node a is the gain times the rail pin.

# held minus the gain times the rail, in mV, from a run that printed both in mV
proc model::edge_pedestal_mv {figures gain {source pedestal}} {
    set held [figure $figures held_mv $source]
    set rail [figure $figures rail_mv $source]
    if {!($gain > 0.0)} {
        error "$source: gain $gain must be positive"
    }
    return [expr {$held - $gain * $rail}]
}

# The model's pedestal at node a in volts, in mV: the parabola through the
# pedestals at held 0.2, 0.3 and 0.4 V that sampler_model.sv uses.
proc model::pedestal_at {params node_a} {
    foreach key {low mid high} {
        set $key [dict get $params pedestal_${key}_mv]
    }
    set x [expr {($node_a - 0.3) / 0.1}]
    return [expr {$mid + $x * ($high - $low) / 2.0 + $x * $x * (($high + $low) / 2.0 - $mid)}]
}

# Fits the model's parabola to three pedestals measured anywhere in the range.
# points is a list of {node_a pedestal_mv} pairs, node a in volts. Returns the
# parameters pedestal_low_mv, pedestal_mid_mv and pedestal_high_mv, the same
# parabola's values at held 0.2, 0.3 and 0.4 V.
proc model::pedestal_fit {points} {
    if {[llength $points] != 3} {
        error "a pedestal fit needs three points, not [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 2 || ![is_number [lindex $point 0]] || ![is_number [lindex $point 1]]} {
            error "pedestal point '$point' is not a node a and a pedestal"
        }
    }
    foreach first {0 0 1} second {1 2 2} {
        if {abs([lindex $points $first 0] - [lindex $points $second 0]) < 10e-3} {
            error "pedestal points at [lindex $points $first 0] and [lindex $points $second 0] V lie too close for a fit"
        }
    }
    set params [dict create]
    foreach key {low mid high} node_a {0.2 0.3 0.4} {
        set value 0.0
        foreach point $points {
            lassign $point here pedestal
            set weight 1.0
            foreach other $points {
                set there [lindex $other 0]
                if {$other ne $point} {
                    set weight [expr {$weight * ($node_a - $there) / ($here - $there)}]
                }
            }
            set value [expr {$value + $weight * $pedestal}]
        }
        dict set params pedestal_${key}_mv $value
    }
    return $params
}

# The trip point of the threshold staircase (the ideal tap from the reference
# pins) minus the gain times the rail and minus the model's pedestal there, in
# mV. The model trips exactly where this run did when given this offset.
proc model::edge_offset_mv {figures gain params {source offset}} {
    set trip [figure $figures trip_mv $source]
    set rail [figure $figures rail_mv $source]
    if {!($gain > 0.0)} {
        error "$source: gain $gain must be positive"
    }
    set node_a [expr {$gain * $rail}]
    return [expr {$trip - $node_a - [pedestal_at $params [expr {$node_a * 1e-3}]]}]
}

# STAIRCASE

# Returns the 50 percent point of a staircase: levels in rising order with equal
# steps and, at each, the fraction of decisions that read 1. The first level must
# read all 0 and the last all 1. The point is the mean of the distribution that
# the fractions sample, the last level plus half a step less the area under the
# fractions, which is its median for the symmetric noise of the model and the
# middle of the step for a single flip.
proc model::point50 {levels fractions} {
    set count [llength $levels]
    if {$count < 3} {
        error "a staircase needs three levels or more, not $count"
    }
    if {[llength $fractions] != $count} {
        error "$count levels but [llength $fractions] fractions"
    }
    foreach value [concat $levels $fractions] {
        if {![string is double -strict $value]} {
            error "staircase value '$value' is not a number"
        }
    }
    set step [expr {([lindex $levels end] - [lindex $levels 0]) / ($count - 1)}]
    if {$step <= 0.0} {
        error "staircase levels do not rise"
    }
    for {set k 1} {$k < $count} {incr k} {
        set rise [expr {[lindex $levels $k] - [lindex $levels $k-1]}]
        if {abs($rise - $step) > 0.02 * $step} {
            error "staircase step $k is $rise against $step"
        }
    }
    foreach fraction $fractions {
        if {$fraction < 0.0 || $fraction > 1.0} {
            error "fraction $fraction lies outside 0 to 1"
        }
    }
    if {[lindex $fractions 0] != 0.0} {
        error "the first level reads [lindex $fractions 0], not 0: the staircase starts too high"
    }
    if {[lindex $fractions end] != 1.0} {
        error "the last level reads [lindex $fractions end], not 1: the staircase ends too low"
    }
    set area 0.0
    foreach fraction $fractions {
        set area [expr {$area + $fraction * $step}]
    }
    return [expr {[lindex $levels end] + $step / 2.0 - $area}]
}

# Reads the fine staircase that the path deck prints as fine_rail_K and fine_cmp_K.
# Returns {levels fractions}.
proc model::transistor_staircase {figures {source path}} {
    set levels {}
    set fractions {}
    for {set k 1} {[dict exists $figures fine_rail_$k]} {incr k} {
        lappend levels [dict get $figures fine_rail_$k]
        set decision [figure $figures fine_cmp_$k $source]
        if {$decision != 0.0 && $decision != 1.0} {
            error "$source: fine_cmp_$k is $decision, not 0 or 1"
        }
        lappend fractions $decision
    }
    if {[dict exists $figures fine_cmp_$k]} {
        error "$source: fine_cmp_$k has no fine_rail_$k"
    }
    if {[llength $levels] == 0} {
        error "$source printed no fine staircase"
    }
    return [list $levels $fractions]
}

# Reads the model bench's lines "level RAIL HIGH OF" in order. Returns {levels fractions}.
proc model::model_staircase {text {source model}} {
    set levels {}
    set fractions {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        if {![string match "level *" $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "$source line $line_number: '$line'"
        }
        lassign $line -> rail high total
        if {![is_number $rail] || ![string is integer -strict $high] || ![string is integer -strict $total]} {
            error "$source line $line_number: '$line'"
        }
        if {$total <= 0 || $high < 0 || $high > $total} {
            error "$source line $line_number counts $high of $total"
        }
        lappend levels [expr {double($rail)}]
        lappend fractions [expr {double($high) / $total}]
    }
    if {[llength $levels] == 0} {
        error "$source printed no staircase level"
    }
    return [list $levels $fractions]
}

# Largest magnitude of model minus transistors over the taps, in mV from volts.
# Both are dicts of tap to 50 percent point. Returns {error_mv tap}.
proc model::worst_error_mv {model transistors} {
    if {[dict size $transistors] == 0} {
        error "no tap to compare"
    }
    if {[lsort [dict keys $model]] ne [lsort [dict keys $transistors]]} {
        error "taps differ: model [dict keys $model], transistors [dict keys $transistors]"
    }
    set worst -1.0
    set worst_tap ""
    dict for {tap point} $transistors {
        set difference [expr {abs([dict get $model $tap] - $point) * 1e3}]
        if {$difference > $worst} {
            set worst $difference
            set worst_tap $tap
        }
    }
    return [list $worst $worst_tap]
}

# The transistors' 50 percent points against the ideal tap on the rail, four
# times reflo + k (refhi - reflo) / 64, in mV. transistors is a dict of tap to
# rail level in volts. Returns {magnitude tap signed} for the worst tap.
proc model::trip_error_mv {transistors reflo refhi} {
    if {[dict size $transistors] == 0} {
        error "no tap to compare"
    }
    foreach value [list $reflo $refhi] {
        if {![is_number $value]} {
            error "reference '$value' is not a number"
        }
    }
    if {!($refhi > $reflo)} {
        error "refhi $refhi does not lie above reflo $reflo"
    }
    set worst -1.0
    set worst_tap ""
    set worst_signed 0.0
    dict for {tap point} $transistors {
        if {![string is integer -strict $tap] || $tap < 0 || $tap > 63} {
            error "tap '$tap' is not one of 0 to 63"
        }
        if {![is_number $point]} {
            error "tap $tap trips at '$point'"
        }
        set ideal [expr {4.0 * ($reflo + $tap * ($refhi - $reflo) / 64.0)}]
        set signed [expr {($point - $ideal) * 1e3}]
        if {abs($signed) > $worst} {
            set worst [expr {abs($signed)}]
            set worst_tap $tap
            set worst_signed $signed
        }
    }
    return [list $worst $worst_tap $worst_signed]
}

# NOISE ESTIMATE

# The preamp outputs start from zero at the sample and are read T later at the
# latch edge. For white input noise through one pole tau, referred back through
# the signal gain at T, the equivalent bandwidth is coth(T / 2 tau) / (4 tau),
# which tends to 1 / (2 T) for a short window and 1 / (4 tau) for a long one.
proc model::window_bandwidth {window_s tau_s} {
    if {!($window_s > 0.0) || !($tau_s > 0.0)} {
        error "window $window_s s and time constant $tau_s s must be positive"
    }
    set x [expr {$window_s / (2.0 * $tau_s)}]
    return [expr {1.0 / (tanh($x) * 4.0 * $tau_s)}]
}

# Reads a wrdata table of frequency and input-referred density. Returns the least
# density from low_hz to high_hz, the white floor that the estimate uses.
proc model::noise_floor {path low_hz high_hz} {
    if {![file readable $path]} {
        error "no readable noise spectrum $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0 0] ne "frequency"} {
        error "$path has no header line beginning with frequency"
    }
    set floor Inf
    set used 0
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[catch {llength $line} width] || $width != 2} {
            error "$path line $line_number has the wrong number of fields"
        }
        lassign $line frequency density
        if {![is_number $frequency] || ![is_number $density]} {
            error "$path line $line_number holds '$line'"
        }
        if {$density <= 0.0} {
            error "$path line $line_number gives a density of $density"
        }
        if {$frequency >= $low_hz && $frequency <= $high_hz} {
            set floor [expr {min($floor, $density)}]
            incr used
        }
    }
    if {$used < 2} {
        error "$path holds fewer than two points from $low_hz to $high_hz Hz"
    }
    return $floor
}

# Input-referred rms in mV. The preamp's floor and the latch's floor, divided by
# the preamp's gain at the latch edge, are taken over the window's equivalent
# bandwidth, and kT/C of the hold capacitor at the corner's temperature is added.
# Floors in V/sqrt(Hz), times in s.
proc model::noise_mv {preamp_floor latch_floor preamp_gain window_s tau_s temp_c} {
    variable boltzmann
    variable hold_farad
    if {!($preamp_gain > 0.0)} {
        error "preamp gain $preamp_gain must be positive"
    }
    set bandwidth [window_bandwidth $window_s $tau_s]
    set edge_gain [expr {$preamp_gain * (1.0 - exp(-$window_s / $tau_s))}]
    set density [expr {$preamp_floor ** 2 + ($latch_floor / $edge_gain) ** 2}]
    set ktc [expr {$boltzmann * ($temp_c + 273.15) / $hold_farad}]
    return [expr {sqrt($density * $bandwidth + $ktc) * 1e3}]
}

# PARAMETER FILE

proc model::write_params {path params} {
    variable names
    set channel [open $path w]
    foreach name $names {
        if {![dict exists $params $name]} {
            close $channel
            file delete $path
            error "parameter $name is missing"
        }
        set value [dict get $params $name]
        if {![is_number $value]} {
            close $channel
            file delete $path
            error "parameter $name is '$value'"
        }
        puts $channel [format "%s %.6g" $name $value]
    }
    close $channel
}

# Reads a parameter file back as a dict. Every name must appear exactly once.
proc model::read_params {path} {
    variable names
    if {![file readable $path]} {
        error "no readable parameter file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set params [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[catch {llength $line} width] || $width != 2} {
            error "$path line $line_number is not 'name value'"
        }
        lassign $line name value
        if {$name ni $names} {
            error "$path line $line_number names an unknown parameter $name"
        }
        if {[dict exists $params $name]} {
            error "$path gives $name twice"
        }
        if {![is_number $value]} {
            error "$path line $line_number gives $name as '$value'"
        }
        dict set params $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "$path lacks $name"
        }
    }
    return $params
}
