package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set profile {{0 -13} {6e-6 -13} {31e-6 -5} {35e-6 -5} {60e-6 -13}}

# Peak of the envelope sample nearest to t
proc peak_near {points t} {
    set best {}
    foreach {time peak} $points {
        if {$best eq "" || abs($time - $t) < abs([lindex $best 0] - $t)} {
            set best [list $time $peak]
        }
    }
    lindex $best 1
}

# PROFILE

test dbm-on-ramp {halfway up the ramp is -9 dBm, halfway down too} -body {
    list [near [ramp::dbm_at $profile 18.5e-6] -9.0 1e-9] \
        [near [ramp::dbm_at $profile 47.5e-6] -9.0 1e-9] \
        [near [ramp::dbm_at $profile 3e-6] -13.0 1e-9]
} -result {1 1 1}

test envelope-ends {the envelope starts at the -13 dBm peak and reaches the -5 dBm peak} -body {
    set points [ramp::envelope $profile 1e-6]
    list [near [peak_near $points 0] 0.14158 1e-4] \
        [near [peak_near $points 31e-6] 0.35565 1e-4] \
        [near [peak_near $points 60e-6] 0.14158 1e-4] \
        [expr {[llength $points] / 2}]
} -result {1 1 1 61}

test envelope-power {each sample's peak gives the power of the profile at its time} -body {
    set points [ramp::envelope $profile 1e-6]
    set peak [peak_near $points 11e-6]
    near [expr {10.0 * log10($peak * $peak / 400.0 / 1e-3)}] [ramp::dbm_at $profile 11e-6] 1e-9
} -result 1

test profile-backward {a profile whose times go back fails} -body {
    ramp::dbm_at {{0 -13} {5e-6 -5} {4e-6 -13}} 1e-6
} -returnCodes error -match glob -result {*do not increase*}

test profile-garbled {a corner with a word in it fails} -body {
    ramp::envelope {{0 -13} {5e-6 high}} 1e-6
} -returnCodes error -match glob -result {*not a number*}

test profile-short {a single corner fails} -body {
    ramp::envelope {{0 -13}} 1e-6
} -returnCodes error -match glob -result {*two corners*}

test envelope-step {a zero step fails} -body {
    ramp::envelope $profile 0
} -returnCodes error -match glob -result {*positive*}

# EDGES

test count-window {edges are counted by direction inside the window only} -body {
    set crossings {{1e-6 rise} {2e-6 fall} {3e-6 rise} {4e-6 rise} {9e-6 fall}}
    set up [ramp::count $crossings 1.5e-6 5e-6]
    list [dict get $up rise] [dict get $up fall] [dict get $up first_rise] [dict get $up first_fall]
} -result {2 1 3e-6 2e-6}

test count-empty {no edge in the window leaves both counts at zero} -body {
    set found [ramp::count {{1e-6 rise}} 2e-6 3e-6]
    list [dict get $found rise] [dict get $found fall] [dict get $found first_rise]
} -result {0 0 {}}

test count-garbled {a crossing with no direction fails} -body {
    ramp::count {{1e-6 up}} 0 2e-6
} -returnCodes error -match glob -result {*no direction*}

test chatter-clean {one closing up and one opening down is no chatter} -body {
    ramp::chatter {rise 0 fall 1} {rise 1 fall 0}
} -result 0

test chatter-up {two closings and one opening on the way up are two extra edges} -body {
    ramp::chatter {rise 1 fall 2} {rise 1 fall 0}
} -result 2

test chatter-down {the same pair on the way down counts the same} -body {
    ramp::chatter {rise 0 fall 1} {rise 2 fall 1}
} -result 2

test chatter-swapped {an opening up and a closing down are chatter, not the expected edges} -body {
    ramp::chatter {rise 1 fall 0} {rise 0 fall 1}
} -result 2

test chatter-none {a switch that never moves shows no chatter} -body {
    ramp::chatter {rise 0 fall 0} {rise 0 fall 0}
} -result 0

test chatter-garbled {a negative count fails} -body {
    ramp::chatter {rise -1 fall 1} {rise 1 fall 0}
} -returnCodes error -match glob -result {*non-negative*}

test chatter-missing {a half without its rise count fails} -body {
    ramp::chatter {fall 1} {rise 1 fall 0}
} -returnCodes error -match glob -result *

# REVERSE PULSES

# Forward 10 uA, a triangle to -4 uA over 1 to 3 us, forward again, and a second
# triangle to -1 uA over 5 to 6 us
set time {0 1e-6 2e-6 3e-6 4e-6 5e-6 5.5e-6 6e-6 7e-6}
set current {10e-6 0 -4e-6 0 10e-6 0 -1e-6 0 10e-6}

test pulses-known {two triangles give their peaks, charges and edges} -body {
    set found [ramp::pulses $time $current 0 7e-6 0]
    set first [lindex $found 0]
    set second [lindex $found 1]
    list [llength $found] \
        [near [dict get $first peak] 4e-6 1e-12] [near [dict get $first charge] 4e-12 1e-18] \
        [near [dict get $first start] 1e-6 1e-15] [near [dict get $first end] 3e-6 1e-15] \
        [near [dict get $second peak] 1e-6 1e-12] [near [dict get $second charge] 0.5e-12 1e-18]
} -result {2 1 1 1 1 1 1}

test pulses-floor {a floor of 2 uA keeps only the larger pulse} -body {
    set found [ramp::pulses $time $current 0 7e-6 2e-6]
    list [llength $found] [near [dict get [lindex $found 0] peak] 4e-6 1e-12]
} -result {1 1}

test pulses-order {the larger pulse found second keeps its own figures} -body {
    set found [ramp::pulses $time [lreplace $current 2 2 -0.5e-6] 0 7e-6 0]
    list [near [dict get [lindex $found 0] peak] 0.5e-6 1e-12] \
        [near [dict get [lindex $found 1] peak] 1e-6 1e-12]
} -result {1 1}

test pulses-crossing {a sign change between samples is split at the interpolated zero} -body {
    set found [ramp::pulses {0 1e-6 2e-6} {2e-6 -2e-6 2e-6} 0 2e-6 0]
    set pulse [lindex $found 0]
    list [llength $found] [near [dict get $pulse start] 0.5e-6 1e-15] \
        [near [dict get $pulse end] 1.5e-6 1e-15] [near [dict get $pulse charge] 1e-12 1e-18]
} -result {1 1 1 1}

test pulses-open-end {a pulse still on at the end of the window ends there} -body {
    set found [ramp::pulses $time $current 0 2e-6 0]
    set pulse [lindex $found 0]
    list [near [dict get $pulse end] 2e-6 1e-15] [near [dict get $pulse charge] 2e-12 1e-18]
} -result {1 1}

test pulses-none {a forward current has no pulse} -body {
    llength [ramp::pulses {0 1e-6} {1e-6 2e-6} 0 1e-6 0]
} -result 0

test pulses-nan {a NaN in the current fails} -body {
    ramp::pulses $time [lreplace $current 3 3 nan] 0 7e-6 0
} -returnCodes error -match glob -result {*not a number*}

test pulses-short {a current with a sample missing fails} -body {
    ramp::pulses $time [lrange $current 1 end] 0 7e-6 0
} -returnCodes error -match glob -result {*values for*}

test pulses-window {a window past the data fails} -body {
    ramp::pulses $time $current 0 8e-6 0
} -returnCodes error -match glob -result {*outside*}

cleanupTests
