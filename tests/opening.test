package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Straight segments through the given corners, sampled every 10 ns up to 4 us
proc segments {corners} {
    set time {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend time $t
        lappend values [wave::at [dict keys $corners] [dict values $corners] $t]
    }
    list $time $values
}

proc flat {level} {
    lindex [segments [list 0 $level 4e-6 $level]] 1
}

lassign [segments {0 1.0 1.5e-6 1.0 2.0e-6 0.0 4e-6 0.0}] time en_early
set en_late [lindex [segments {0 1.0 3.0e-6 1.0 3.5e-6 0.0 4e-6 0.0}] 1]
set en_high [flat 1.0]
set vsw_rise [lindex [segments {0 0.0 2.0e-6 0.0 3.0e-6 1.0 4e-6 1.0}] 1]
set vsw_low [flat 0.0]
set vout [flat 1.0]

# KNOWN ANSWERS

test detector-first {EN falls through 0.5 V at 1.75 us, VSW rises through it at 2.5 us} -body {
    set found [opening::find $time $vsw_rise $en_early $vout 1e-6]
    list [dict get $found opened_by] \
        [near [dict get $found t_en_fall] 1.75e-6 1e-12] \
        [near [dict get $found t_open] 2.5e-6 1e-12] \
        [near [dict get $found en_to_open] 0.75e-6 1e-12]
} -result {2 1 1 1}

test comparator-first {VSW rises at 2.5 us, EN falls later at 3.25 us} -body {
    set found [opening::find $time $vsw_rise $en_late $vout 1e-6]
    list [dict get $found opened_by] [dict get $found en_fell] \
        [near [dict get $found t_en_fall] 3.25e-6 1e-12] [dict get $found en_to_open]
} -result {1 1 1 {}}

test comparator-alone {VSW rises with EN high throughout} -body {
    set found [opening::find $time $vsw_rise $en_high $vout 1e-6]
    list [dict get $found opened_by] [dict get $found en_fell] [dict get $found t_en_fall]
} -result {1 0 {}}

test never-opened {EN falls and VSW stays low} -body {
    set found [opening::find $time $vsw_low $en_early $vout 1e-6]
    list [dict get $found opened_by] [dict get $found opened] [dict get $found en_fell] \
        [dict get $found en_to_open]
} -result {0 0 1 {}}

test half-of-vout {VSW is read against half of a VOUT of 0.6 V, crossing 0.3 V at 2.3 us} -body {
    set found [opening::find $time $vsw_rise $en_early [flat 0.6] 1e-6]
    near [dict get $found t_open] 2.3e-6 1e-12
} -result 1

test edges-before-start {an EN fall before the start time is not counted} -body {
    set en [lindex [segments {0 1.0 0.2e-6 0.0 0.4e-6 1.0 4e-6 1.0}] 1]
    dict get [opening::find $time $vsw_rise $en $vout 1e-6] opened_by
} -result 1

# INPUTS THAT MUST FAIL

test open-at-start {a switch already open at the start fails} -body {
    opening::find $time $vsw_rise $en_early $vout 3.5e-6
} -returnCodes error -match glob -result {*not closed*}

test en-low-at-start {EN already low at the start fails} -body {
    opening::find $time $vsw_low $en_early $vout 2.5e-6
} -returnCodes error -match glob -result {*EN is not high*}

test start-outside {a start time past the waveform fails} -body {
    opening::find $time $vsw_rise $en_early $vout 5e-6
} -returnCodes error -match glob -result {*outside*}

test start-garbled {a start time that is no number fails} -body {
    opening::find $time $vsw_rise $en_early $vout soon
} -returnCodes error -match glob -result {*not a number*}

test value-garbled {a NaN in EN fails} -body {
    opening::find $time $vsw_rise [lreplace $en_early 300 300 nan] $vout 1e-6
} -returnCodes error -match glob -result {*not a number*}

test short-vector {VSW with a sample missing fails} -body {
    opening::find $time [lrange $vsw_rise 1 end] $en_early $vout 1e-6
} -returnCodes error -match glob -result {*values for*}

test empty-vector {an empty EN fails} -body {
    opening::find $time $vsw_rise {} $vout 1e-6
} -returnCodes error -match glob -result *

cleanupTests
