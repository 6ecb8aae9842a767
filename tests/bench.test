package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# POWER AND PCE

test source-peak-m8 {-8 dBm behind 50 ohm needs a 0.2518 V peak} -body {
    near [bench::source_peak -8] 0.25179 1e-4
} -result 1

test pce-known {1 V^2 into 15 kohm at -8 dBm is 42.06%} -body {
    near [bench::pce_pct 1.0 -8] 42.0638 1e-3
} -result 1

test pce-power-scale {the same output at -5 dBm is half the PCE of -8 dBm} -body {
    near [expr {[bench::pce_pct 0.5 -8] / [bench::pce_pct 0.5 -5]}] 1.99526 1e-4
} -result 1

test pce-garbled {a garbled mean square fails} -body {
    bench::pce_pct nan -8
} -returnCodes error -match glob -result {*not a non-negative number*}

test pce-negative {a negative mean square fails} -body {
    bench::pce_pct -0.1 -8
} -returnCodes error -match glob -result {*not a non-negative number*}

# CHARGES

test charges-split {+3 uA for 1 us then -1 uA for 1 us} -body {
    set time {0 1e-6 1.000001e-6 2e-6}
    set current {3e-6 3e-6 -1e-6 -1e-6}
    set q [bench::charges $time $current 0 2e-6]
    list [near [dict get $q forward] 3e-12 1e-14] [near [dict get $q reverse] 1e-12 1e-14]
} -result {1 1}

test charges-order {the sign decides the bucket, not the order} -body {
    set time {0 1e-6 1.000001e-6 2e-6}
    set current {-2e-6 -2e-6 5e-6 5e-6}
    set q [bench::charges $time $current 0 2e-6]
    list [near [dict get $q forward] 5e-12 1e-14] [near [dict get $q reverse] 2e-12 1e-14]
} -result {1 1}

test charges-outside {a window outside the data fails} -body {
    bench::charges {0 1e-6} {1e-6 1e-6} 0 2e-6
} -returnCodes error -match glob -result *

# TRIM SPAN

proc span {step offset hysteresis {kink {}}} {
    set off [dict create]
    set on [dict create]
    for {set k -7} {$k <= 7} {incr k} {
        set value [expr {$offset + $step * $k}]
        if {$kink ne "" && $k >= [lindex $kink 0]} {
            set value [expr {$value + [lindex $kink 1]}]
        }
        dict set off $k $value
        dict set on $k [expr {$value + $hysteresis}]
    }
    list $off $on
}

test span-rising {7 mV steps upwards give 49 mV each way} -body {
    set f [bench::span_figures {*}[span 7.0 10.0 6.0]]
    list [near [dict get $f step_max_mv] 7.0 1e-9] [near [dict get $f range_up_mv] 49.0 1e-9] \
        [near [dict get $f range_down_mv] 49.0 1e-9] [near [dict get $f hysteresis_min_mv] 6.0 1e-9] \
        [llength [lsearch -all -regexp [dict keys $f] {^step_[mp][0-9]+_mv$}]]
} -result {1 1 1 1 14}

test span-falling {a falling trim gives the same ranges} -body {
    set f [bench::span_figures {*}[span -7.0 10.0 6.0]]
    list [near [dict get $f range_up_mv] 49.0 1e-9] [near [dict get $f range_down_mv] 49.0 1e-9]
} -result {1 1}

test span-largest-step {one doubled step is the largest, whichever side it is on} -body {
    set up [bench::span_figures {*}[span 7.0 10.0 6.0 {3 7.0}]]
    set down [bench::span_figures {*}[span 7.0 10.0 6.0 {-5 7.0}]]
    list [near [dict get $up step_max_mv] 14.0 1e-9] [near [dict get $down step_max_mv] 14.0 1e-9] \
        [near [dict get $up step_p2_mv] 14.0 1e-9] [near [dict get $down step_m6_mv] 14.0 1e-9]
} -result {1 1 1 1}

test span-unequal-ends {the range each way comes from its own end} -body {
    lassign [span 7.0 10.0 6.0 {1 5.0}] off on
    set f [bench::span_figures $off $on]
    list [near [dict get $f range_up_mv] 54.0 1e-9] [near [dict get $f range_down_mv] 49.0 1e-9]
} -result {1 1}

test span-inverted-hysteresis {a code whose turn-on lies below its turn-off shows as negative} -body {
    lassign [span 7.0 10.0 6.0] off on
    dict set on 4 [expr {[dict get $off 4] - 2.0}]
    near [dict get [bench::span_figures $off $on] hysteresis_min_mv] -2.0 1e-9
} -result 1

test span-missing-code {a code missing from one ramp fails} -body {
    lassign [span 7.0 10.0 6.0] off on
    dict unset on 3
    bench::span_figures $off $on
} -returnCodes error -match glob -result {*same codes*}

# WORST

test worst-both-orders {the largest wins in either order} -body {
    list [bench::worst {a 3 b 5} {a b}] [bench::worst {a 5 b 3} {a b}]
} -result {5 5}

test worst-empty {nothing to compare fails} -body {
    bench::worst {} {}
} -returnCodes error -match glob -result *

# PARALLEL RUNS

test together-order {results come back in the order given, whichever child ends first} -body {
    bench::together {
        {apply {{} {after 400; expr {2 * 3}}}}
        {expr {10 - 3}}
        {apply {{} {after 100; string repeat ab 2}}}
    }
} -result {6 7 abab}

test together-overlap {the children run at the same time} -body {
    lassign [bench::together {
        {apply {{} {set t0 [clock milliseconds]; after 600; list $t0 [clock milliseconds]}}}
        {apply {{} {set t0 [clock milliseconds]; after 600; list $t0 [clock milliseconds]}}}
    }] first second
    expr {[lindex $second 0] < [lindex $first 1] && [lindex $first 0] < [lindex $second 1]}
} -result 1

test together-library {a child has the bench library loaded} -body {
    bench::together {{bench::Label -13}}
} -result m13

test together-failure {a failing child fails the set with its message, after the others} -body {
    bench::together {{expr {1 + 1}} {error "no such corner"}}
} -returnCodes error -match glob -result {*error failed: no such corner*}

test together-garbled {a command that is not Tcl fails} -body {
    bench::together {{nosuchcommand 1 2}}
} -returnCodes error -match glob -result {*invalid command name*}

# DETECTOR OUTPUT

# VOUT rises by 0.1 V a microsecond from 0 to 1.2 V. EN follows VOUT below 0.25 V, as
# unpowered logic does, and otherwise sits at VOUT from sample rise_at up to the sample
# before fall_at, and at 0 V elsewhere.
proc start_waves {rise_at {fall_at 99}} {
    set time {}
    set en {}
    set vout {}
    for {set i 0} {$i <= 12} {incr i} {
        set v [expr {0.1 * $i}]
        lappend time [expr {$i * 1e-6}]
        lappend vout $v
        lappend en [expr {$v < 0.25 || ($i >= $rise_at && $i < $fall_at) ? $v : 0.0}]
    }
    return [list $time $en $vout]
}

test enable-one-rise {EN steps up between 0.7 and 0.8 V and crosses VOUT/2 at 0.7467 V} -body {
    lassign [start_waves 8] time en vout
    set edges [bench::enable_edges $time $en $vout]
    lassign [lindex $edges 0] t direction v
    list [llength $edges] $direction [near $t 7.46667e-6 1e-11] [near $v 0.746667 1e-6]
} -result {1 rise 1 1}

test enable-floor {EN that follows VOUT only below the floor makes no edge} -body {
    lassign [start_waves 99] time en vout
    bench::enable_edges $time $en $vout
} -result {}

test enable-floor-moved {a floor of 0.45 V moves the rise from 0.343 V to 0.48 V} -body {
    lassign [start_waves 4] time en vout
    set low [lindex [bench::enable_edges $time $en $vout] 0 2]
    set high [lindex [bench::enable_edges $time $en $vout 0.45] 0 2]
    list [near $low 0.342857 1e-6] [near $high 0.48 1e-6]
} -result {1 1}

test enable-fall {EN dropping between 0.8 and 0.9 V is a fall at 0.8471 V} -body {
    lassign [start_waves 4 9] time en vout
    set edges [bench::enable_edges $time $en $vout]
    list [llength $edges] [lindex $edges 0 1] [lindex $edges 1 1] [near [lindex $edges 1 2] 0.847059 1e-6]
} -result {2 rise fall 1}

test enable-chatter {rise, fall and rise again are three edges in order} -body {
    lassign [start_waves 6 8] time en vout
    lset en 10 1.0
    lset en 11 1.1
    lset en 12 1.2
    set directions {}
    foreach edge [bench::enable_edges $time $en $vout] {
        lappend directions [lindex $edge 1]
    }
    set directions
} -result {rise fall rise}

test enable-short {EN with fewer samples than VOUT fails} -body {
    lassign [start_waves 8] time en vout
    bench::enable_edges $time [lrange $en 0 end-1] $vout
} -returnCodes error -match glob -result {*values for*}

test enable-garbled {a NaN in EN fails} -body {
    lassign [start_waves 8] time en vout
    bench::enable_edges $time [lreplace $en 5 5 nan] $vout
} -returnCodes error -match glob -result {*not a number*}

test enable-word {a word in VOUT fails} -body {
    lassign [start_waves 8] time en vout
    bench::enable_edges $time $en [lreplace $vout 5 5 high]
} -returnCodes error -match glob -result {*not a number*}

# TRIM PINS IN THE DECK

test trim-sources {code -5 drives TRIMN to 5 from VOUT} -body {
    bench::trim_sources -5
} -result "etrimp0 trimp0 0 vout 0 0\netrimp1 trimp1 0 vout 0 0\netrimp2 trimp2 0 vout 0 0\netrimn0 trimn0 0 vout 0 1\netrimn1 trimn1 0 vout 0 0\netrimn2 trimn2 0 vout 0 1"

# COMPARATOR OVER ITS SUPPLY

set cases [file join $root tests cases]

proc with_header {body} {
    set ::env(SIGNOFF_HEADER) [file join $::cases model_pins.spice]
    set ::env(SIGNOFF_NETLIST) [file join $::cases model_pins.spice]
    try {
        uplevel 1 $body
    } finally {
        unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    }
}

proc ramp_setup {code args} {
    set setup [tester::plan fall $args]
    dict set setup pins [trim::pins $code]
    dict set setup code $code
}

test probe-core {a probed core ramp saves and writes VSW by its name in path_core} -body {
    with_header {
        set plain [bench::ramp_deck core [ramp_setup 0]]
        set probed [bench::ramp_deck core [ramp_setup 0] 1]
    }
    list [string match *vsw* $plain] \
        [regexp {\.save v\(vrect2\) v\(vout\) i\(vhp_meter\) v\(xcore\.vsw\)\n} $probed] \
        [regexp {wrdata ramp\.txt v\(vrect2\) v\(vout\) i\(vhp_meter\) v\(xcore\.vsw\)\n} $probed]
} -result {0 1 1}

test probe-macro {a probed macro ramp reads VSW inside the macro} -body {
    with_header {
        set probed [bench::ramp_deck macro [ramp_setup 0 hold 15e-6] 1]
    }
    regexp {\.save [^\n]* v\(xdut\.xcore\.vsw\)\n} $probed
} -result 1

test probe-level {a ramp at another VOUT holds both supplies and EN there} -body {
    with_header {
        set deck [bench::ramp_deck core [ramp_setup 3 level 1.5 hi 0.06 lo -0.02] 1]
    }
    list [regexp {\.param vlevel=\{1\.5\} ramp_begin=0\.06 ramp_finish=-0\.02} $deck] \
        [regexp {ven en 0 \{vlevel\}} $deck] [regexp {etrimp0 trimp0 0 vout 0 1\n} $deck]
} -result {1 1 1}

# A ramp file in the order ramp_deck writes: VSW low until 60 us, a 0.1 us pulse high
# and low again at 61 us, then high for good; VOUT at 1.5 V
proc vsw_wave {pulse} {
    set time {}
    set vsw {}
    set vout {}
    for {set n 0} {$n <= 1000} {incr n} {
        set t [expr {$n * 0.1e-6}]
        lappend time $t
        lappend vout 1.5
        if {$t < 60e-6} {
            lappend vsw 0.01
        } elseif {$pulse && $t >= 60.4e-6 && $t < 60.6e-6} {
            lappend vsw 0.02
        } else {
            lappend vsw 1.49
        }
    }
    list $time $vsw $vout
}

test vsw-one {one rise of VSW is one edge, and its range} -body {
    set f [bench::vsw_figures {*}[vsw_wave 0]]
    list [dict get $f vsw_edges] [dict get $f vsw_min] [dict get $f vsw_max] \
        [near [dict get $f vsw_opened] 60e-6 0.1e-6]
} -result {1 0.01 1.49 1}

test vsw-never {a VSW that never rises has no opening time} -body {
    lassign [vsw_wave 0] time vsw vout
    dict get [bench::vsw_figures $time [lrepeat [llength $time] 0.01] $vout] vsw_opened
} -result {}

test vsw-three {a VSW that opens, closes and opens again makes three edges} -body {
    dict get [bench::vsw_figures {*}[vsw_wave 1]] vsw_edges
} -result 3

test vsw-garbled {a NaN in VSW fails} -body {
    lassign [vsw_wave 0] time vsw vout
    bench::vsw_figures $time [lreplace $vsw 3 3 nan] $vout
} -returnCodes error -match glob -result *

test ramp-charges {2 uA forward for 10 us of the ramp then 0.5 uA back for 4 us, the holds left out} -body {
    set setup [tester::plan fall {hi 0.02 lo -0.02}]
    set time {}
    set current {}
    for {set n 0} {$n <= 460} {incr n} {
        set t [expr {$n * 0.1e-6}]
        lappend time $t
        if {$t < 4e-6} {
            lappend current 1e-3
        } elseif {$t < 15e-6} {
            lappend current 2e-6
        } elseif {$t < 19e-6} {
            lappend current -0.5e-6
        } elseif {$t <= 46e-6} {
            lappend current 0.0
        } else {
            lappend current -1e-3
        }
    }
    set record [dict create time $time current $current]
    set q [bench::ramp_charges [dict create setup $setup record $record]]
    set opened [bench::ramp_charges [dict create setup $setup record $record vsw_opened 17e-6]]
    list [near [dict get $q forward_pc] 20.0 0.2] [near [dict get $q reverse_pc] 2.0 0.1] \
        [near [dict get $q reverse_closed_pc] 2.0 0.1] [near [dict get $opened reverse_closed_pc] 1.0 0.1]
} -result {1 1 1 1}

test verdict-holds {one edge each way and 3 mV from the reference holds} -body {
    bench::floor_verdict {mv 13.0 edges 1 vsw_edges 1} 10.0
} -result {}

test verdict-shift {6 mV from the reference fails} -body {
    bench::floor_verdict {mv 4.0 edges 1 vsw_edges 1} 10.0
} -match glob -result {threshold 4.00 mV, -6.00 mV from 10.00 mV*}

test verdict-edges {three VSW edges fail even with one tester edge} -body {
    bench::floor_verdict {mv 10.0 edges 1 vsw_edges 3} 10.0
} -match glob -result {*3 VSW edges*}

test verdict-unread {a ramp the tester could not read fails with its reason} -body {
    bench::floor_verdict {vsw_edges 0 message {no edge on the fall ramp}} 10.0
} -result {no reading: no edge on the fall ramp}

test bisect-floor {a part that holds from 0.634 V has its floor at 0.64 V in eight levels} -body {
    set search [bench::bisect_floor {apply {{level} {expr {$level >= 0.634}}}} 0.29 1.0 0.01]
    list [dict get $search floor] [llength [dict get $search tried]] [lindex [dict get $search tried] 0]
} -result {0.64 8 {1.0 1}}

test bisect-bottom {a part that holds everywhere has the grid's lowest level run} -body {
    dict get [bench::bisect_floor {apply {{level} {expr 1}}} 0.29 1.0 0.01] floor
} -result 0.3

test bisect-top {a part that fails at the top has no floor and runs only the top} -body {
    set search [bench::bisect_floor {apply {{level} {expr 0}}} 0.29 1.0 0.01]
    list [dict get $search floor] [dict get $search tried]
} -result {{} {{1.0 0}}}

test bisect-empty {an empty grid fails} -body {
    bench::bisect_floor {apply {{level} {expr 1}}} 1.0 0.5 0.01
} -returnCodes error -match glob -result {*is empty*}

test summary-read {every ramp read gives the threshold range and edge range} -body {
    set s [bench::supply_summary {a {mv 4.0 vsw_edges 1} b {mv 26.0 vsw_edges 3} c {mv 9.0 vsw_edges 1}}]
    list [dict get $s threshold_min_mv] [dict get $s threshold_max_mv] [dict get $s edges_min] \
        [dict get $s edges_max] [dict get $s unread]
} -result {4.0 26.0 1 3 0}

test summary-unread {one unread ramp leaves the threshold range out} -body {
    set s [bench::supply_summary {a {mv 4.0 vsw_edges 1} b {vsw_edges 0 message none}}]
    list [dict exists $s threshold_min_mv] [dict get $s edges_min] [dict get $s unread]
} -result {0 0 1}

test level-name {levels as parts of names} -body {
    list [bench::level_name 0.8] [bench::level_name 1.5] [bench::level_name 1.0]
} -result {0p8 1p5 1}

test unswitched {a failed measure is a switch that did not move, other errors are not} -body {
    list [bench::Unswitched "ngspice reported a failure in x: meas tran t_open when ... failed!"] \
        [bench::Unswitched "ngspice reported a failure in x: Error: no such vector t_open"] \
        [bench::Unswitched "ngspice reported a failure in x: timestep too small"]
} -result {1 1 0}

# DELAY DECK OPTIONS

test delay-level {a deck at VOUT 0.9 V holds supply, enable and half level there} -body {
    with_header {
        set deck [bench::delay_deck -1 4.0 26.0 level 0.9]
    }
    list [regexp {v_high = \{0\.9 \+ 26\.0\*1e-3 \+ 0\.010\}} $deck] [regexp {vout vout 0 \{0\.9\}} $deck] \
        [regexp {v_half = \{0\.9 / 2\}} $deck] [regexp {ven en_src 0 pwl\(0 0 0\.2u 0 0\.205u \{0\.9\}\)} $deck] \
        [string match *vdd* $deck] [string match *turnon* $deck] [regexp {\.tran 1n 11u 0 10n} $deck]
} -result {1 1 1 1 0 0 1}

test delay-high {a start level from a tester hold replaces the turn-on threshold} -body {
    with_header {
        set deck [bench::delay_deck 7 55.0 105.0 high_mv 115.0]
    }
    regexp {v_high = \{vdd \+ 115\.0\*1e-3\}} $deck
} -result 1

test delay-back {a return 20 mV above the turn-on threshold adds the turn-on delay} -body {
    with_header {
        set deck [bench::delay_deck 0 10.0 30.0 back_at 10.4e-6]
    }
    list [regexp {\.param t_back = 1\.04e-0?5\n} $deck] [regexp {v_back = \{vdd \+ 30\.0\*1e-3 \+ 20\.0\*1e-3\}} $deck] \
        [regexp {\{t_back\} \{v_low\} \{t_back \+ 5n\} \{v_back\}\)} $deck] \
        [regexp {t_close when v\(xcore\.vsw\) = v_half fall=1 td=t_back} $deck] \
        [regexp {\.tran 1n 1\.24e-0?5 0 10n} $deck]
} -result {1 1 1 1 1}

test delay-back-early {a return before the step has ended fails} -body {
    bench::delay_deck 0 10.0 30.0 back_at 10e-6
} -returnCodes error -match glob -result {*before the step*}

test delay-high-low {a start below the step's end fails} -body {
    bench::delay_deck 0 10.0 30.0 high_mv -5.0
} -returnCodes error -match glob -result {*not above the step's end*}

test delay-option {an unknown option fails} -body {
    bench::delay_deck 0 10.0 30.0 vout 1.5
} -returnCodes error -match glob -result {*unknown option 'vout'*}

# DELAYS AND FLOOR OVER STUBBED RUNS
# spice::run and supply_ramp are replaced for a test; the stubs record what they get.

proc stub {name arguments body script} {
    rename $name ${name}_real
    proc $name $arguments $body
    try {
        uplevel 1 $script
    } finally {
        rename $name {}
        rename ${name}_real $name
    }
}

test turn-delays {the second run returns 100 ns after VSW rose in the first} -body {
    set ::decks {}
    with_header {
        stub spice::run {folder deck names} {
            lappend ::decks [file tail $folder] $deck
            if {[string match *t_back* $deck]} {
                return {turnoff_delay_ns 250.0 turnon_delay_ns 180.0}
            }
            return {turnoff_delay_ns 250.0 turnoff_at_s 10.2525e-6}
        } {
            set d [bench::turn_delays /tmp/none 0 10.0 30.0 level 1.5]
        }
    }
    list $d [lindex $::decks 0] [lindex $::decks 2] [regexp {t_back = 1\.03525e-0?5\n} [lindex $::decks 3]] \
        [regexp {vout vout 0 \{1\.5\}} [lindex $::decks 3]]
} -result {{turnoff_ns 250.0 turnon_ns 180.0} off on 1 1}

test floor-holds {a level holds when every code reads near its reference and turns off in time} -body {
    set ::ramps {}
    stub bench::supply_ramp {folder direction code args} {
        lappend ::ramps $code $args
        dict create mv [expr {[dict get {-7 -30.0 0 14.0 7 60.0} $code] - 2.0}] edges 1 vsw_edges 1
    } {
        stub spice::run {folder deck names} {
            lappend ::decks $deck
            return {turnoff_delay_ns 300.0}
        } {
            set ::decks {}
            set ok [with_header {bench::floor_holds /tmp/none {-7 -30.0 0 14.0 7 60.0} 0.85}]
        }
    }
    list $ok [lindex $::ramps 0] [lindex $::ramps 1] \
        [regexp {v_high = \{0\.85 \+ -2\.0\*1e-3\}} [lindex $::decks 0]] \
        [regexp {v_low = \{0\.85 \+ -32\.0\*1e-3 - 0\.010\}} [lindex $::decks 0]]
} -result {1 -7 {level 0.85 hi 0.03 lo -0.05} 1 1}

test floor-slow {a turn-off delay over 400 ns fails the level at the first code} -body {
    set ::ramps {}
    stub bench::supply_ramp {folder direction code args} {
        lappend ::ramps $code
        dict create mv 14.0 edges 1 vsw_edges 1
    } {
        stub spice::run {folder deck names} {
            return {turnoff_delay_ns 450.0}
        } {
            set ok [with_header {bench::floor_holds /tmp/none {0 14.0 7 60.0} 0.85}]
        }
    }
    list $ok $::ramps
} -result {0 0}

test floor-no-turnoff {a step after which VSW never rises fails the level} -body {
    stub bench::supply_ramp {folder direction code args} {
        dict create mv 14.0 edges 1 vsw_edges 1
    } {
        stub spice::run {folder deck names} {
            error "ngspice reported a failure in x: meas tran t_open when failed!"
        } {
            with_header {bench::floor_holds /tmp/none {0 14.0} 0.85}
        }
    }
} -result 0

test floor-crash {a simulation that fails otherwise stops the search} -body {
    stub bench::supply_ramp {folder direction code args} {
        dict create mv 14.0 edges 1 vsw_edges 1
    } {
        stub spice::run {folder deck names} {
            error "ngspice reported a failure in x: timestep too small"
        } {
            with_header {bench::floor_holds /tmp/none {0 14.0} 0.85}
        }
    }
} -returnCodes error -match glob -result {*timestep too small*}

cleanupTests
