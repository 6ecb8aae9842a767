package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim.tcl]

# SYNTHETIC PARTS

proc linear {offset step k} {
    expr {$offset + $step * $k}
}

proc table {values k} {
    dict get $values $k
}

proc broken {bad k} {
    if {$k == $bad} {
        error "ngspice failed at code $k"
    }
    expr {12.0 - 7.0 * $k}
}

proc counted {k} {
    lappend ::calls $k
    expr {12.0 - 7.0 * $k}
}

proc garbage {k} {
    return "nan"
}

proc codes {result} {
    set codes {}
    foreach evaluation [dict get $result evaluations] {
        lappend codes [lindex $evaluation 0]
    }
    return $codes
}

proc brute {offset step target} {
    set best {}
    for {set k -7} {$k <= 7} {incr k} {
        set distance [expr {abs($offset + $step * $k - $target)}]
        if {$best eq "" || $distance < [lindex $best 1]} {
            set best [list $k $distance]
        }
    }
    return [lindex $best 0]
}

# PINS

test pins-1 {positive code drives TRIMP only} -body {
    trim::pins 5
} -result {trimp0 1 trimp1 0 trimp2 1 trimn0 0 trimn1 0 trimn2 0}

test pins-2 {negative code drives TRIMN only} -body {
    trim::pins -6
} -result {trimp0 0 trimp1 0 trimp2 0 trimn0 0 trimn1 1 trimn2 1}

test pins-3 {zero and both ends} -body {
    list [dict values [trim::pins 0]] [dict values [trim::pins 7]] [dict values [trim::pins -7]]
} -result {{0 0 0 0 0 0} {1 1 1 0 0 0} {0 0 0 1 1 1}}

test pins-4 {code beyond the range} -body {
    trim::pins 8
} -returnCodes error -match glob -result {*not an integer from -7 to 7*}

test pins-5 {code that is not an integer} -body {
    list [catch {trim::pins 1.5}] [catch {trim::pins -8}] [catch {trim::pins one}]
} -result {1 1 1}

# SEARCH

test search-1 {falling threshold, answer at code 0} -body {
    set result [trim::search {linear 12.0 -7.0} 10.0]
    list [dict get $result code] [dict get $result mv] [dict get $result untrimmed_mv] \
        [dict get $result in_range] [codes $result]
} -result {0 12.0 12.0 1 {0 2 1}}

test search-2 {rising threshold, answer at code 6} -body {
    set result [trim::search {linear -30.0 7.0} 10.0]
    list [dict get $result code] [dict get $result mv] [dict get $result in_range] \
        [dict get $result evaluations]
} -result {6 12.0 1 {{0 -30.0} {2 -16.0} {6 12.0} {5 5.0}}}

test search-3 {mirror of the rising case} -body {
    set result [trim::search {linear 30.0 -7.0} 10.0]
    list [dict get $result code] [dict get $result mv]
} -result {3 9.0}

test search-4 {mirror with a negative answer} -body {
    set result [trim::search {linear 30.0 7.0} 10.0]
    list [dict get $result code] [dict get $result mv]
} -result {-3 9.0}

test search-5 {doubled step} -body {
    list [dict get [trim::search {linear 12.0 -14.0} -20.0] code] \
        [dict get [trim::search {linear 12.0 14.0} 44.0] code]
} -result {2 2}

test search-6 {answer at a range end, target inside} -body {
    set result [trim::search {linear 12.0 -7.0} 58.0]
    list [dict get $result code] [dict get $result mv] [dict get $result in_range]
} -result {-7 61.0 1}

test search-7 {target beyond the range is flagged} -body {
    set high [trim::search {linear 12.0 -7.0} 70.0]
    set low [trim::search {linear 12.0 -7.0} -60.0]
    list [dict get $high code] [dict get $high in_range] [dict get $low code] [dict get $low in_range]
} -result {-7 0 7 0}

test search-8 {uneven but monotonic steps} -body {
    set values {-7 -60 -6 -52 -5 -40 -4 -33 -3 -20 -2 -14 -1 -2 0 5 1 14 2 20 3 33 4 40 5 52 6 60 7 71}
    set result [trim::search [list table $values] 30.0]
    list [dict get $result code] [dict get $result mv]
} -result {3 33.0}

test search-9 {second code set by the probe option} -body {
    set result [trim::search {linear -30.0 7.0} 10.0 -probe 6]
    list [dict get $result code] [codes $result]
} -result {6 {0 6 5}}

test search-10 {a cached code is not simulated again} -setup {
    set ::calls {}
} -body {
    set result [trim::search counted 0.0]
    list [dict get $result code] $::calls [codes $result]
} -result {2 {0 2 1} {0 2 1}}

test search-11 {nearest code agrees with a brute-force scan} -body {
    expr {srand(20240917)}
    set wrong {}
    for {set i 0} {$i < 40} {incr i} {
        set offset [expr {-40.0 + 80.0 * rand()}]
        set step [expr {(5.8 + 2.2 * rand()) * (rand() < 0.5 ? -1 : 1)}]
        set result [trim::search [list linear $offset $step] 10.0]
        set expected [brute $offset $step 10.0]
        if {[dict get $result code] != $expected || [llength [dict get $result evaluations]] > 6} {
            lappend wrong [list $offset $step [dict get $result code] $expected]
        }
    }
    set wrong
} -result {}

test search-12 {reversed step is a failed part} -body {
    set values {-7 61 -6 54 -5 47 -4 40 -3 33 -2 26 -1 19 0 12 1 13 2 -2 3 -9 4 -16 5 -23 6 -30 7 -37}
    trim::search [list table $values] 10.0
} -returnCodes error -match glob -result {*not monotonic*}

test search-13 {flat step is a failed part} -body {
    trim::search {linear 12.0 0.0} 10.0
} -returnCodes error -match glob -result {*not monotonic*}

test search-14 {a failed measurement propagates} -body {
    trim::search {broken 1} 10.0
} -returnCodes error -match glob -result {*code 1*ngspice failed at code 1*}

test search-15 {a measurement that is not a number} -body {
    trim::search garbage 10.0
} -returnCodes error -match glob -result {*returned 'nan', not a number*}

test search-16 {unknown option} -body {
    trim::search {linear 12.0 -7.0} 10.0 -steps 3
} -returnCodes error -match glob -result {*unknown option*}

cleanupTests
