package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl wave.tcl]
set cases [file join $root tests cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# READING

test read-1 {columns of a wrdata file by name} -body {
    set data [wave::read [file join $cases wave_good.txt]]
    list [dict keys $data] [dict get $data v(vsw)] [near [lindex [dict get $data time] end] 3e-6 1e-18]
} -result {{time v(vout) v(vsw)} {0.0 0.25 0.75 1.0} 1}

test read-2 {missing file} -body {
    wave::read [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*missing*}

test read-3 {empty file} -body {
    wave::read [file join $cases wave_empty.txt]
} -returnCodes error -match glob -result {*empty*}

test read-4 {numbers where the header should be} -body {
    wave::read [file join $cases wave_no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test read-5 {row with a missing field} -body {
    wave::read [file join $cases wave_ragged.txt]
} -returnCodes error -match glob -result {*line 3 has 2 fields, expected 3*}

test read-6 {nan field} -body {
    wave::read [file join $cases wave_nan.txt]
} -returnCodes error -match glob -result {*non-numeric field 'nan'*}

test read-7 {time running backwards} -body {
    wave::read [file join $cases wave_backward.txt]
} -returnCodes error -match glob -result {*does not increase*}

test read-8 {a single row} -body {
    wave::read [file join $cases wave_one_row.txt]
} -returnCodes error -match glob -result {*fewer than two rows*}

# AVERAGES

test mean-1 {ramp mean with interpolated ends} -body {
    wave::mean {0 1 2 3 4 5 6 7 8 9 10} {0 1 2 3 4 5 6 7 8 9 10} 2.5 7.5
} -result 5.0

test mean-2 {unequal halves of a step} -body {
    set time {0 1 2 3 4}
    set values {1 1 3 3 3}
    list [wave::mean $time $values 0 1] [wave::mean $time $values 2 4] [wave::mean $time $values 0 4]
} -result {1.0 3.0 2.25}

test mean-3 {window outside the data} -body {
    wave::mean {0 1 2} {1 1 1} 0.5 2.5
} -returnCodes error -match glob -result {*outside*}

test mean-4 {empty window} -body {
    wave::mean {0 1 2} {1 1 1} 1 1
} -returnCodes error -match glob -result {*empty*}

test mean-5 {values and time of different lengths} -body {
    wave::mean {0 1 2} {1 1} 0 1
} -returnCodes error -match glob -result {*2 values for 3 time points*}

test mean_square-1 {interpolated ends are squared after interpolation} -body {
    wave::mean_square {0 1 2 3 4} {0 1 2 3 4} 0.5 1.5
} -result 1.125

test mean_square-2 {sine of amplitude 2 over whole periods} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        lappend time [expr {$i * 1e-3}]
        lappend values [expr {-2.0 * sin(2 * acos(-1) * $i * 1e-3)}]
    }
    near [wave::mean_square $time $values 1.0 3.0] 2.0 1e-5
} -result 1

test settle-1 {last window is m2} -body {
    wave::settle {0 1 2 3 4} {0 1 2 3 4} 4 1 1
} -result {m1 6.5 m2 12.5 rel 0.48}

test settle-2 {falling amplitude is measured against the last window} -body {
    wave::settle {0 1 2 3 4} {4 3 2 1 0} 4 0.5 2
} -result {m1 2.5 m2 0.5 rel 4.0}

test settle-3 {windows reaching before the data} -body {
    wave::settle {0 1 2 3 4} {0 1 2 3 4} 4 1 3
} -returnCodes error -match glob -result {*outside*}

test settle-4 {dead last window} -body {
    wave::settle {0 1 2 3 4} {1 1 1 0 0} 4 1 1
} -returnCodes error -match glob -result {*zero mean square*}

# LARGEST IN A WINDOW

test largest-both-orders {the largest inside the window wins in either order} -body {
    list [wave::largest {0 1 2 3} {9 2 5 9} 1 2] [wave::largest {0 1 2 3} {9 5 2 9} 1 2]
} -result {5 5}

test largest-empty {a window with no samples fails} -body {
    wave::largest {0 1 2 3} {1 2 3 4} 1.2 1.8
} -returnCodes error -match glob -result {*no samples*}

test largest-short {fewer values than time points fails} -body {
    wave::largest {0 1 2 3} {1 2 3} 0 3
} -returnCodes error -match glob -result {*3 values for 4 time points*}

test largest-outside {a window past the data fails} -body {
    wave::largest {0 1 2 3} {1 2 3 4} 1 4
} -returnCodes error -match glob -result {*outside*}

# EDGES

test crossings-1 {both directions with interpolated times} -body {
    wave::crossings {0 1 2 3 4 5} {0 1 0 -1 0 1} 0.25
} -result {{0.25 rise} {1.75 fall} {4.25 rise}}

test crossings-2 {touch without crossing is no edge} -body {
    list [wave::crossings {0 1 2} {0 1 0} 1] [wave::crossings {0 1 2 3} {2 1 1 2} 1]
} -result {{} {}}

test crossings-3 {sample on the level followed by a crossing} -body {
    wave::crossings {0 1 2 3} {0 1 1 2} 1
} -result {{1 rise}}

test crossings-4 {per-sample level} -body {
    wave::crossings {0 1 2 3} {0.2 0.2 0.6 0.6} {0.5 0.5 1.0 0.2}
} -result {{2.5 rise}}

test crossings-5 {level list of the wrong length} -body {
    wave::crossings {0 1 2} {0 1 2} {0.5 0.5}
} -returnCodes error -match glob -result {*2 values for 3 time points*}

test edges-1 {count inside a window only} -body {
    set time {0 1 2 3 4 5}
    set values {0 1 0 -1 0 1}
    list [wave::edges $time $values 0.25 0 5] [wave::edges $time $values 0.25 1 5] \
        [wave::edges $time $values 0.25 2 4]
} -result {3 2 0}

cleanupTests
