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

cleanupTests
