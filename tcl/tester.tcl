namespace eval tester {
    variable defaults {
        hi 0.10 lo -0.08 rate 1e3 hold 5e-6 after 1e-6 window 1e-6 sample 50e-9 guard 50e-9
        level vdd source_ohm 100.0 min_siemens 1e-5 spread 0.2
    }
    variable columns {v(vrect2) v(vout) i(vhp_meter)}
}

# TEST PLAN
# Levels are VRECT2 - VOUT in volts at the tester's source, times in seconds from the
# start of the run. The conductance hold sits at hi, so hi must close the switch.

proc tester::plan {direction {overrides {}}} {
    variable defaults
    if {$direction ni {fall rise}} {
        error "ramp direction must be fall or rise, not '$direction'"
    }
    if {[llength $overrides] % 2} {
        error "plan options '$overrides' are not name and value pairs"
    }
    set plan $defaults
    foreach {name value} $overrides {
        if {![dict exists $defaults $name]} {
            error "unknown plan option '$name', expected one of [dict keys $defaults]"
        }
        dict set plan $name $value
    }
    dict for {name value} $plan {
        if {$name eq "level" && $value eq "vdd"} {
            continue
        }
        if {![string is double -strict $value] || $value != $value} {
            error "plan option $name is '$value', not a number"
        }
    }
    dict with plan {}
    if {$level ne "vdd" && $level <= 0} {
        error "VOUT level must be vdd or a positive number of volts, not '$level'"
    }
    if {$hi <= $lo || $hi <= 0} {
        error "ramp must run from a positive hi ($hi V) above lo ($lo V)"
    }
    foreach name {rate window sample guard source_ohm min_siemens spread} {
        if {[set $name] <= 0} {
            error "plan option $name must be positive, not [set $name]"
        }
    }
    if {$hold < $window || $after < $window} {
        error "both holds ($hold s, $after s) must last at least the window of $window s"
    }

    dict set plan direction $direction
    dict set plan ramp_at $hold
    dict set plan ramp_end [expr {$hold + ($hi - $lo) / $rate}]
    dict set plan stop [expr {$hold + ($hi - $lo) / $rate + $after}]
    if {$direction eq "fall"} {
        dict set plan begin $hi
        dict set plan finish $lo
        dict set plan closed_from [expr {$hold - $window}]
        dict set plan closed_to $hold
    } else {
        dict set plan begin $lo
        dict set plan finish $hi
        dict set plan closed_from [expr {[dict get $plan stop] - $window}]
        dict set plan closed_to [dict get $plan stop]
    }
    return $plan
}

# SAMPLES
# A tester's record of one ramp: time, VRECT2 - VOUT at the pins and the current that
# the switch passes out of VHP into the tester's channel

proc tester::samples {path} {
    variable columns
    set data [wave::read $path]
    foreach name $columns {
        if {![dict exists $data $name]} {
            error "ramp file $path has no column $name"
        }
    }
    set vdiff {}
    foreach r [dict get $data v(vrect2)] o [dict get $data v(vout)] {
        lappend vdiff [expr {$r - $o}]
    }
    dict create time [dict get $data time] vdiff $vdiff current [dict get $data i(vhp_meter)]
}

proc tester::Check {record plan} {
    foreach name {time vdiff current} {
        if {![dict exists $record $name]} {
            error "ramp record has no $name"
        }
    }
    set time [dict get $record time]
    set count [llength $time]
    if {$count < 2} {
        error "ramp record holds fewer than two samples"
    }
    foreach name {time vdiff current} {
        set values [dict get $record $name]
        if {[llength $values] != $count} {
            error "ramp record has [llength $values] $name samples for $count times"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value} {
                error "ramp record holds '$value' in $name, not a number"
            }
        }
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $time $i] <= [lindex $time $i-1]} {
            error "ramp record time does not increase at sample $i"
        }
    }
    set first [lindex $time 0]
    set last [lindex $time end]
    # A thousandth of a sample of slack for a stop time that does not fall on the grid
    # by rounding (a window of 80 mV from hi and lo taken off another reading)
    if {$first > [dict get $plan closed_from] || $last < [dict get $plan stop] - 1.001 * [dict get $plan sample]} {
        error "ramp record runs from $first to $last s, short of the plan's 0 to [dict get $plan stop] s"
    }
}

# READING
# The closed switch's conductance comes from the hold at hi. A sample counts as closed
# when the current, signed with VRECT2 - VOUT, exceeds half of what that conductance
# would carry at the sample's VRECT2 - VOUT. A sample at exactly 0 V says nothing and
# is skipped. The reading is VRECT2 - VOUT before the one edge, before the path
# current's step through the source resistance moves the pin.
#
# The switch's gate swing couples into both pins for a few nanoseconds around the
# current step, and a sample caught there can still count on the edge's near side.
# The reading is therefore taken at the last sample at least the guard time (one
# sample, 0.05 mV of a 1 mV/us ramp) before the last sample on the near side.
#
# A ramp with two or more edges fails the part. A bench that judges the edge count
# by a row of its own (comparator_supply) passes first 1, and the reading is then
# taken at the first edge; the result always holds the count of edges.

proc tester::measure {record plan {first 0}} {
    Check $record $plan
    set direction [dict get $plan direction]
    set from [dict get $plan closed_from]
    set to [dict get $plan closed_to]

    # Conductance in the hold
    set conductances {}
    foreach t [dict get $record time] v [dict get $record vdiff] i [dict get $record current] {
        if {$t >= $from && $t <= $to && $v != 0} {
            lappend conductances [expr {$i / $v}]
        }
    }
    if {[llength $conductances] < 2} {
        error "fewer than two samples in the conductance hold from $from to $to s"
    }
    set siemens [expr {[tcl::mathop::+ {*}$conductances] / [llength $conductances]}]
    set hold_ua [expr {1e6 * $siemens * [dict get $plan hi]}]
    if {$siemens < [dict get $plan min_siemens]} {
        error [format "the switch is not closed in the hold: %.4g uA at %.1f mV, below %.4g S" \
            $hold_ua [expr {1e3 * [dict get $plan hi]}] [dict get $plan min_siemens]]
    }
    set low [tcl::mathfunc::min {*}$conductances]
    set high [tcl::mathfunc::max {*}$conductances]
    set spread [dict get $plan spread]
    if {$low < (1 - $spread) * $siemens || $high > (1 + $spread) * $siemens} {
        error [format "the switch is not steadily closed in the hold: conductance from %.4g to %.4g S" \
            $low $high]
    }

    # Classes and edges from the last window of the hold before the ramp on
    set from [expr {[dict get $plan ramp_at] - [dict get $plan window]}]
    set edges {}
    set previous {}
    set index 0
    foreach t [dict get $record time] v [dict get $record vdiff] i [dict get $record current] {
        incr index
        if {$t < $from || $v == 0} {
            continue
        }
        set sign [expr {$v > 0 ? 1 : -1}]
        set closed [expr {$sign * $i > 0.5 * $siemens * abs($v)}]
        if {$previous ne "" && $closed != [lindex $previous 0]} {
            lappend edges [list $t [lindex $previous 1]]
        }
        set previous [list $closed [expr {$index - 1}]]
    }

    set ends [dict get {fall {closed open} rise {open closed}} $direction]
    if {[llength $edges] == 0} {
        error "no edge on the $direction ramp: the switch stayed [lindex $ends 0]"
    }
    if {[llength $edges] > 1 && !$first} {
        set times {}
        foreach edge $edges {
            lappend times [format %.3f [expr {1e6 * [lindex $edge 0]}]]
        }
        error "[llength $edges] edges on the $direction ramp, expected one (at [join $times {, }] us)"
    }
    lassign [lindex $edges 0] t_edge near
    set time [dict get $record time]
    set latest [expr {[lindex $time $near] - 0.999 * [dict get $plan guard]}] ;# slack for rounded times
    set index [expr {$near - 1}]
    while {$index >= 0 && [lindex $time $index] > $latest} {
        incr index -1
    }
    if {$index < 0 || [lindex $time $index] < [dict get $plan ramp_at]} {
        error "the $direction edge at [format %.3f [expr {1e6 * $t_edge}]] us comes too early in the ramp to read"
    }
    dict create mv [expr {1e3 * [lindex [dict get $record vdiff] $index]}] t_edge $t_edge \
        t_read [lindex $time $index] siemens $siemens edges [llength $edges]
}

# RAMPS
# The instrument is a command prefix that takes one setup (the plan with code, trim
# pin levels and direction) and returns the ramp record.

proc tester::threshold {instrument direction overrides code} {
    set setup [plan $direction $overrides]
    dict set setup pins [::trim::pins $code]
    dict set setup code $code
    set record [uplevel #0 [list {*}$instrument $setup]]
    dict get [measure $record $setup] mv
}

# TRIM SEARCH
# Turn-off thresholds on falling ramps, searched by trim::search. The turn-on
# threshold at the code found costs one more ramp and is taken only on request.
# evaluations keeps the search's {code mV} pairs of the falling ramps.

proc tester::search {instrument args} {
    set options [::trim::options {-target 10.0 -turn_on 0 -plan {}} $args]
    set overrides [dict get $options -plan]
    plan fall $overrides

    set search [::trim::search [list tester::threshold $instrument fall $overrides] \
        [dict get $options -target]]
    set code [dict get $search code]
    set ramps {}
    foreach evaluation [dict get $search evaluations] {
        lappend ramps [list fall {*}$evaluation]
    }
    set result [dict create code $code untrimmed_mv [dict get $search untrimmed_mv] \
        trimmed_mv [dict get $search mv] ramps $ramps evaluations [dict get $search evaluations] \
        in_range [dict get $search in_range]]

    if {[dict get $options -turn_on]} {
        set on [threshold $instrument rise $overrides $code]
        dict lappend result ramps [list rise $code $on]
        dict set result turn_on_mv $on
    }
    return $result
}
