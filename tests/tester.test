package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# SYNTHETIC PART
# A switch behind the tester's 100 ohm. It opens when VRECT2 - VOUT at its pins falls
# below the turn-off threshold of its code (mV) and closes when it rises above that
# plus the hysteresis. Closed it has the on-resistance, open it leaks 1 nS. Samples
# come every 50 ns. Options:
#   chatter {t0 t1}  closed again from t0 to t1 wherever it would be open
#   kick 1           the last closed sample before an opening caught in the gate swing
#   late t           stays open until t whatever the ramp does

proc part {thresholds args} {
    list synthetic [dict merge {hysteresis 20.0 ron 900.0 chatter {} kick 0 late 0} $args \
        [dict create thresholds $thresholds]]
}

proc linear {offset up down} {
    set thresholds [dict create]
    for {set k -7} {$k <= 7} {incr k} {
        dict set thresholds $k [expr {$offset + ($k > 0 ? $up : $down) * $k}]
    }
    return $thresholds
}

proc decode {pins} {
    set up 0
    set down 0
    foreach bit {0 1 2} {
        incr up [expr {[dict get $pins trimp$bit] << $bit}]
        incr down [expr {[dict get $pins trimn$bit] << $bit}]
    }
    expr {$up - $down}
}

proc source_level {setup t} {
    dict with setup {}
    if {$t <= $ramp_at} {
        return $begin
    }
    if {$t >= $ramp_end} {
        return $finish
    }
    expr {$begin + ($finish - $begin) * ($t - $ramp_at) / ($ramp_end - $ramp_at)}
}

proc synthetic {options setup} {
    lappend ::setups $setup
    set off [expr {1e-3 * [dict get $options thresholds [decode [dict get $setup pins]]]}]
    set on [expr {$off + 1e-3 * [dict get $options hysteresis]}]
    set ron [dict get $options ron]
    set rs [dict get $setup source_ohm]
    set step [dict get $setup sample]
    set count [expr {int(round([dict get $setup stop] / $step))}]
    lassign [dict get $options chatter] chatter_from chatter_to

    set closed 0
    set states {}
    set time {}
    set vdiff {}
    set current {}
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * $step}]
        set level [source_level $setup $t]
        if {!$closed && $level > $on && $t >= [dict get $options late]} {
            set closed 1
        }
        if {$closed && $level * $ron / ($ron + $rs) < $off} {
            set closed 0
        }
        set shut [expr {$closed || ($chatter_from ne "" && $t >= $chatter_from && $t < $chatter_to)}]
        if {$shut} {
            set v [expr {$level * $ron / ($ron + $rs)}]
            set i [expr {$v / $ron}]
        } else {
            set v $level
            set i [expr {1e-9 * $v}]
        }
        lappend time $t
        lappend vdiff $v
        lappend current $i
        lappend states $shut
    }

    # The gate swing lifts the pin and the current of the last closed sample
    if {[dict get $options kick]} {
        for {set n 1} {$n <= $count} {incr n} {
            if {[lindex $states $n-1] && ![lindex $states $n]} {
                lset vdiff $n-1 [expr {[lindex $vdiff $n-1] + 0.8e-3}]
                lset current $n-1 [expr {[lindex $current $n-1] + 5e-6}]
            }
        }
    }
    dict create time $time vdiff $vdiff current $current
}

proc reading {instrument direction code {overrides {}}} {
    tester::threshold $instrument $direction $overrides $code
}

proc record {instrument direction code} {
    set setup [tester::plan $direction]
    dict set setup pins [trim::pins $code]
    dict set setup code $code
    list [{*}$instrument $setup] $setup
}

proc failing {message setup} {
    error $message
}

# PLAN

test plan-times {the falling plan holds 5 us, ramps 180 us and holds 1 us} -body {
    set plan [tester::plan fall]
    list [near [dict get $plan ramp_end] 185e-6 1e-12] [near [dict get $plan stop] 186e-6 1e-12] \
        [dict get $plan begin] [dict get $plan finish] [near [dict get $plan closed_to] 5e-6 1e-12]
} -result {1 1 0.10 -0.08 1}

test plan-rise {the rising plan starts at lo and takes the conductance at the end} -body {
    set plan [tester::plan rise {hold 15e-6}]
    list [dict get $plan begin] [dict get $plan finish] [near [dict get $plan closed_from] 195e-6 1e-12]
} -result {-0.08 0.10 1}

test plan-unknown {an unknown option fails} -body {
    tester::plan fall {slope 2}
} -returnCodes error -match glob -result {*unknown plan option 'slope'*}

test plan-direction {a direction other than fall or rise fails} -body {
    tester::plan down
} -returnCodes error -match glob -result {*fall or rise*}

test plan-hold {a hold shorter than the window fails} -body {
    tester::plan fall {hold 0.5e-6}
} -returnCodes error -match glob -result {*at least the window*}

test plan-open-hold {a hold level that cannot close the switch fails} -body {
    tester::plan fall {hi -0.01 lo -0.08}
} -returnCodes error -match glob -result {*positive hi*}

test plan-garbled {a value that is not a number fails} -body {
    tester::plan fall {rate nan}
} -returnCodes error -match glob -result {*not a number*}

# READING

test reading-fall {a 10 mV turn-off threshold reads 10 mV} -body {
    near [reading [part {0 10.0}] fall 0] 10.0 0.1
} -result 1

test reading-rise {a 30 mV turn-on threshold reads 30 mV} -body {
    near [reading [part {0 10.0}] rise 0] 30.0 0.1
} -result 1

test reading-before-step {the reading comes before the 5 mV step of a 100 ohm switch} -body {
    set instrument [part {0 10.0} ron 100.0]
    list [near [reading $instrument fall 0] 10.0 0.15] [near [reading $instrument rise 0] 30.0 0.15]
} -result {1 1}

test reading-unequal {different thresholds read apart on both ramps} -body {
    set instrument [part {-3 -12.5 4 47.0} hysteresis 13.0]
    list [near [reading $instrument fall -3] -12.5 0.15] [near [reading $instrument fall 4] 47.0 0.15] \
        [near [reading $instrument rise -3] 0.5 0.15] [near [reading $instrument rise 4] 60.0 0.15]
} -result {1 1 1 1}

test reading-negative {a closed switch carrying reverse current reads right} -body {
    set instrument [part {0 -40.0}]
    list [near [reading $instrument fall 0] -40.0 0.15] [near [reading $instrument rise 0] -20.0 0.15]
} -result {1 1}

test reading-near-zero {thresholds just above 0 mV read right on both ramps} -body {
    list [near [reading [part {0 0.2}] fall 0] 0.2 0.15] \
        [near [reading [part {0 -19.8}] rise 0] 0.2 0.15]
} -result {1 1}

test reading-kick {a sample caught in the gate swing is not the reading} -body {
    near [reading [part {0 10.0} kick 1] fall 0] 10.0 0.1
} -result 1

test reading-slow-ramp {a ramp at half the rate reads the same threshold} -body {
    near [reading [part {0 10.0}] fall 0 {rate 500.0}] 10.0 0.1
} -result 1

test reading-conductance {the conductance comes from the hold} -body {
    lassign [record [part {0 10.0} ron 400.0] fall 0] data setup
    near [dict get [tester::measure $data $setup] siemens] 2.5e-3 1e-9
} -result 1

# FAILURES

test fail-never-opens {a switch that never opens fails} -body {
    reading [part {0 -1000.0}] fall 0
} -returnCodes error -match glob -result {*no edge on the fall ramp: the switch stayed closed*}

test fail-never-closes {a switch that never closes on the rising ramp fails} -body {
    reading [part {0 -50.0} late 1.0] rise 0
} -returnCodes error -match glob -result {*not closed in the hold*}

test fail-opens-twice {opening, closing and opening again fails} -body {
    reading [part {0 10.0} chatter {100e-6 101e-6}] fall 0
} -returnCodes error -match glob -result {*3 edges on the fall ramp*}

test fail-closes-twice {closing, opening and closing again fails} -body {
    reading [part {0 10.0} chatter {70e-6 70.5e-6}] rise 0
} -returnCodes error -match glob -result {*3 edges on the rise ramp*}

test fail-open-hold {a switch not closed in the hold fails} -body {
    reading [part {0 95.0}] fall 0
} -returnCodes error -match glob -result {*not closed in the hold*}

test fail-late-close {a switch that closes inside the hold window fails} -body {
    reading [part {0 10.0} late 4.5e-6] fall 0
} -returnCodes error -match glob -result {*not steadily closed*}

test fail-unsteady-both-ends {a low conductance at either end of the window fails} -body {
    lassign [record [part {0 10.0}] fall 0] data setup
    set results {}
    foreach index {81 99} {
        set changed $data
        dict set changed current [lreplace [dict get $data current] $index $index 50e-6]
        lappend results [catch {tester::measure $changed $setup} message] \
            [string match "*not steadily closed*" $message]
    }
    set results
} -result {1 1 1 1}

test fail-early-edge {an edge as the ramp starts leaves nothing to read} -body {
    lassign [record [part {0 10.0}] fall 0] data setup
    set current {}
    foreach t [dict get $data time] i [dict get $data current] {
        lappend current [expr {$t > 5.01e-6 ? 0.0 : $i}]
    }
    dict set data current $current
    tester::measure $data $setup
} -returnCodes error -match glob -result {*too early in the ramp*}

test first-reads-chatter {with first 1 a chattering ramp reads at its first edge and counts three} -body {
    lassign [record [part {0 10.0} chatter {100e-6 101e-6}] fall 0] data setup
    set reading [tester::measure $data $setup 1]
    list [near [dict get $reading mv] [reading [part {0 10.0}] fall 0] 1e-9] [dict get $reading edges]
} -result {1 3}

test first-one-edge {a clean ramp counts one edge, with first or without} -body {
    lassign [record [part {0 10.0}] fall 0] data setup
    list [dict get [tester::measure $data $setup] edges] [dict get [tester::measure $data $setup 1] edges]
} -result {1 1}

test first-no-edge {with first 1 a ramp with no edge still fails} -body {
    lassign [record [part {0 -1000.0}] fall 0] data setup
    tester::measure $data $setup 1
} -returnCodes error -match glob -result {*no edge on the fall ramp*}

test fail-instrument {an instrument failure propagates} -body {
    reading {failing "ngspice died"} fall 0
} -returnCodes error -result {ngspice died}

# RECORDS

test record-nan {a NaN from the instrument fails} -body {
    lassign [record [part {0 10.0}] fall 0] data setup
    dict set data vdiff [lreplace [dict get $data vdiff] 3000 3000 nan]
    tester::measure $data $setup
} -returnCodes error -match glob -result {*'nan' in vdiff, not a number*}

test record-ragged {a current list shorter than the times fails} -body {
    lassign [record [part {0 10.0}] fall 0] data setup
    dict set data current [lrange [dict get $data current] 0 end-1]
    tester::measure $data $setup
} -returnCodes error -match glob -result {*current samples for*}

test record-short {a record that stops before the plan fails} -body {
    lassign [record [part {0 10.0}] fall 0] data setup
    foreach name {time vdiff current} {
        dict set data $name [lrange [dict get $data $name] 0 3000]
    }
    tester::measure $data $setup
} -returnCodes error -match glob -result {*short of the plan*}

test record-rounded-stop {a record ending a rounding short of the last sample is whole} -body {
    set setup [tester::plan fall {hi 0.047000000000000003 lo -0.033}]
    dict set setup pins [trim::pins 0]
    dict set setup code 0
    set data [synthetic [dict create thresholds {0 10.0} hysteresis 20.0 ron 900.0 chatter {} kick 0 late 0] $setup]
    set last [expr {[dict get $setup stop] - 1.0000001 * [dict get $setup sample]}]
    set time [lrange [dict get $data time] 0 end-1]
    lset time end $last
    foreach name {time vdiff current} {
        dict set data $name [lrange [dict get $data $name] 0 [expr {[llength $time] - 1}]]
    }
    dict set data time $time
    near [dict get [tester::measure $data $setup] mv] 10.0 0.2
} -result 1

test record-missing-name {a record without a current fails} -body {
    lassign [record [part {0 10.0}] fall 0] data setup
    dict unset data current
    tester::measure $data $setup
} -returnCodes error -match glob -result {*has no current*}

test samples-good {pins and channel current from a simulator file} -body {
    set data [tester::samples [file join $cases tester_good.txt]]
    set vdiff {}
    foreach v [dict get $data vdiff] {
        lappend vdiff [format %.4f $v]
    }
    list $vdiff [dict get $data current]
} -result {{0.1000 0.0895 -0.0800} {0.0 0.000105 -1e-9}}

test samples-missing {a missing simulator file fails} -body {
    tester::samples [file join $cases no_such_ramp.txt]
} -returnCodes error -match glob -result {*missing*}

test samples-nan {a NaN in the simulator file fails} -body {
    tester::samples [file join $cases tester_nan.txt]
} -returnCodes error -match glob -result {*non-numeric field 'nan'*}

test samples-ragged {a ragged row fails} -body {
    tester::samples [file join $cases tester_ragged.txt]
} -returnCodes error -match glob -result {*line 3 has 3 fields, expected 4*}

test samples-no-current {a file without the VHP channel fails} -body {
    tester::samples [file join $cases tester_no_current.txt]
} -returnCodes error -match glob -result {*no column i(vhp_meter)*}

# SEARCH

test search-asymmetric-down {an asymmetric part trims to code -2} -body {
    set result [tester::search [part [linear 23.0 7.3 6.1]]]
    list [dict get $result code] [near [dict get $result trimmed_mv] 10.8 0.15] \
        [near [dict get $result untrimmed_mv] 23.0 0.15] [dict get $result in_range]
} -result {-2 1 1 1}

test search-asymmetric-up {the mirror part trims to code +4} -body {
    set result [tester::search [part [linear -17.5 7.6 6.2]]]
    list [dict get $result code] [near [dict get $result trimmed_mv] 12.9 0.15]
} -result {4 1}

test search-ramps {the ramps are the falling ramps of the search} -body {
    set result [tester::search [part [linear 23.0 7.3 6.1]]]
    set codes {}
    foreach ramp [dict get $result ramps] {
        lappend codes [lrange $ramp 0 1]
    }
    list $codes [dict exists $result turn_on_mv]
} -result {{{fall 0} {fall 2} {fall -2} {fall -3}} 0}

test search-turn-on {a turn-on ramp at the code found on request} -body {
    set result [tester::search [part [linear 23.0 7.3 6.1] hysteresis 17.0] -turn_on 1]
    list [near [dict get $result turn_on_mv] 27.8 0.15] [lrange [lindex [dict get $result ramps] end] 0 1]
} -result {1 {rise -2}}

test search-out-of-range {a part beyond the trim range is flagged} -body {
    set result [tester::search [part [linear 50.0 5.0 5.0]]]
    list [dict get $result code] [dict get $result in_range]
} -result {-7 0}

test search-not-monotonic {a reversed step fails the part} -body {
    set thresholds [linear 23.0 7.3 6.1]
    dict set thresholds -2 25.0
    tester::search [part $thresholds]
} -returnCodes error -match glob -result {*not monotonic*}

test search-target {the target can be moved} -body {
    dict get [tester::search [part [linear 23.0 7.3 6.1]] -target 30.0] code
} -result 1

test search-same-setup {ramps of a search differ only in code, pins and direction} -setup {
    set ::setups {}
} -body {
    tester::search [part [linear 23.0 7.3 6.1]] -turn_on 1
    set first [lindex $::setups 0]
    set changed {}
    foreach setup [lrange $::setups 1 end] {
        dict for {name value} $setup {
            if {$value ne [dict get $first $name]} {
                lappend changed $name
            }
        }
    }
    lsort -unique $changed
} -result {begin closed_from closed_to code direction finish pins}

test search-option {an unknown option fails} -body {
    tester::search [part {0 10.0}] -steps 3
} -returnCodes error -match glob -result {*unknown option*}

# FIXTURE DECKS

proc deck {fixture direction code} {
    set setup [tester::plan $direction [dict get $bench::fixtures $fixture]]
    dict set setup pins [trim::pins $code]
    dict set setup code $code
    bench::ramp_deck $fixture $setup
}

proc elements {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^[a-z]} $line]} {
            lappend names [lindex [split $line] 0]
        }
    }
    return $names
}

set header [makeFile "* header\n" header.spice]
set netlist [makeFile "* cells\n" cells.spice]
set env(SIGNOFF_HEADER) $header
set env(SIGNOFF_NETLIST) $netlist

test deck-same-devices {falling and rising ramps at different codes hold the same elements} -body {
    set results {}
    foreach fixture {core macro} {
        set a [deck $fixture fall 0]
        set b [deck $fixture rise 5]
        lappend results [expr {[elements $a] eq [elements $b]}] \
            [expr {[llength [split $a \n]] == [llength [split $b \n]]}]
    }
    set results
} -result {1 1 1 1}

test deck-trim-pins {code +5 drives trimp0 and trimp2 from VOUT} -body {
    set lines [lsearch -all -inline -regexp [split [deck core fall 5] \n] {^etrim}]
} -result {{etrimp0 trimp0 0 vout 0 1} {etrimp1 trimp1 0 vout 0 0} {etrimp2 trimp2 0 vout 0 1} {etrimn0 trimn0 0 vout 0 0} {etrimn1 trimn1 0 vout 0 0} {etrimn2 trimn2 0 vout 0 0}}

test deck-macro-pins {the macro fixture reaches the macro through its pins only} -body {
    set text [deck macro fall 0]
    list [llength [lsearch -all -regexp [split $text \n] {^xdut .* aldharvest$}]] \
        [string match *xcore* $text] [string match *vhp_meter* $text]
} -result {1 0 1}

test deck-fixture {an unknown fixture fails} -body {
    bench::ramp_deck board [tester::plan fall]
} -returnCodes error -match glob -result {*core or macro*}

cleanupTests
