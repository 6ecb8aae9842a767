namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable frequency 915e6
    variable rload 15e3
    variable source_ohm 50.0
    variable window_cycles 200
    variable target_mv 10.0
    variable pins {trimp0 trimp1 trimp2 trimn0 trimn1 trimn2}
    variable power_up 1e-6
    variable fixtures {core {hold 5e-6} macro {hold 15e-6}}
}

foreach part {spice wave trim tester vpair opening ramp} {
    source [file join $bench::root tcl $part.tcl]
}

# POWER AND EFFICIENCY

proc bench::available {dbm} {
    expr {1e-3 * pow(10.0, $dbm / 10.0)}
}

# Available power is Vpeak^2 / (8 Rs) for an open-circuit peak Vpeak behind Rs
proc bench::source_peak {dbm} {
    variable source_ohm
    expr {sqrt(8.0 * $source_ohm * [available $dbm])}
}

proc bench::pce_pct {mean_square dbm} {
    variable rload
    if {![string is double -strict $mean_square] || $mean_square != $mean_square || $mean_square < 0} {
        error "mean square of VOUT is not a non-negative number: $mean_square"
    }
    expr {100.0 * $mean_square / $rload / [available $dbm]}
}

proc bench::period {} {
    variable frequency
    expr {1.0 / $frequency}
}

proc bench::window {} {
    variable window_cycles
    expr {$window_cycles * [period]}
}

# Charge through a current waveform over [t0, t1], split by sign
proc bench::charges {time current t0 t1} {
    set forward {}
    set reverse {}
    foreach value $current {
        lappend forward [expr {$value > 0 ? $value : 0.0}]
        lappend reverse [expr {$value < 0 ? -$value : 0.0}]
    }
    set span [expr {$t1 - $t0}]
    dict create \
        forward [expr {[wave::mean $time $forward $t0 $t1] * $span}] \
        reverse [expr {[wave::mean $time $reverse $t0 $t1] * $span}]
}

# DECK PIECES

proc bench::trim_sources {code {supply vout}} {
    set lines {}
    dict for {pin bit} [trim::pins $code] {
        lappend lines "e$pin $pin 0 $supply 0 $bit"
    }
    join $lines \n
}

proc bench::header {} {
    spice::header
}

# TESTER FIXTURES
# One ramp of the production tester (tcl/tester.tcl). The core fixture drives
# path_core through its own ports with EN high from the operating point. The macro
# fixture powers the whole macro up through its pins in the first microsecond, RF
# pins at 0 V and DIS low, so the detector enables the comparator by itself within
# the hold. Only source values differ between ramps, because separate runs of one
# mismatch sample draw the same mismatch only over the same device list.

proc bench::ramp_deck {fixture setup {probe 0}} {
    variable power_up
    if {$fixture ni {core macro}} {
        error "tester fixture must be core or macro, not '$fixture'"
    }
    dict with setup {}
    set text "* tester ramp on [expr {$fixture eq "core" ? "path_core" : "aldharvest"}], code $code, $direction\n"
    append text [header] \n
    if {$fixture eq "core"} {
        set supply "{vlevel}"
        set tester "pwl(0 {vlevel+ramp_begin} $ramp_at {vlevel+ramp_begin} $ramp_end {vlevel+ramp_finish} $stop {vlevel+ramp_finish})"
    } else {
        if {$ramp_at < $power_up + $window} {
            error "the hold of $ramp_at s leaves no window after the power-up of $power_up s"
        }
        append text ".include $bench::root/spice/aldharvest.spice\n"
        set supply "pwl(0 0 $power_up {vlevel})"
        set tester "pwl(0 0 $power_up {vlevel+ramp_begin} $ramp_at {vlevel+ramp_begin} $ramp_end {vlevel+ramp_finish} $stop {vlevel+ramp_finish})"
    }
    append text ".param vlevel={$level} ramp_begin=$begin ramp_finish=$finish\n"
    append text "vout vout 0 $supply\n"
    append text "vhp_meter vhp 0 $supply\n"
    append text "vtester tester 0 $tester\n"
    append text "rtester tester vrect2 $source_ohm\n"
    append text "iref vout iref {iref}\n"
    if {$fixture eq "core"} {
        append text "ven en 0 {vlevel}\n"
        append text "ven_b en_b 0 0\n"
        append text "xcore vrect2 vhp vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 0 path_core\n"
    } else {
        append text "vrfp rfp 0 0\n"
        append text "vrfn rfn 0 0\n"
        append text "vdis dis 0 0\n"
        append text "xdut rfp rfn vout vhp vrect2 iref trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 dis 0 aldharvest\n"
    }
    dict for {pin bit} $pins {
        append text "e$pin $pin 0 vout 0 $bit\n"
    }

    # Gear integration, because the trapezoidal rule leaves an undamped alternating
    # error of tenths of a microamp in the VHP source's current after each edge,
    # larger than an open switch carries near 0 V. The output is interpolated onto the
    # tester's sampling grid, since the simulator's own points crowd into each edge,
    # where the gate swing couples into the pins.
    # With probe 1 the deck also writes VSW, path_core's net between driver and
    # switch, which keeps its name in the extracted netlist; the tester never reads it.
    set columns "v(vrect2) v(vout) i(vhp_meter)"
    if {$probe} {
        append columns " v([vsw_node $fixture])"
    }
    append text [string map [list @SAMPLE@ $sample @STOP@ $stop @COLUMNS@ $columns] {
.options method=gear interp
.tran @SAMPLE@ @STOP@ 0 @SAMPLE@
.save @COLUMNS@
.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt @COLUMNS@
echo "ramp_done = 1"
.endc
.end
}]
    return $text
}

proc bench::vsw_node {fixture} {
    dict get {core xcore.vsw macro xdut.xcore.vsw} $fixture
}

proc bench::tester_ramp {folder fixture setup} {
    set sub [file join $folder [format "ramp_%s_%+d" [dict get $setup direction] [dict get $setup code]]]
    spice::run $sub [ramp_deck $fixture $setup] ramp_done
    tester::samples [file join $sub ramp.txt]
}

# Plan options and fixture from a bench's options; the fixture sets the hold unless
# the bench does
proc bench::Tester {options} {
    variable fixtures
    set fixture core
    if {[dict exists $options fixture]} {
        set fixture [dict get $options fixture]
        dict unset options fixture
    }
    if {![dict exists $fixtures $fixture]} {
        error "tester fixture must be one of [dict keys $fixtures], not '$fixture'"
    }
    list $fixture [dict merge [dict get $fixtures $fixture] $options]
}

# Turn-off (fall) or turn-on (rise) threshold in mV at one code
proc bench::threshold_mv {folder direction code args} {
    lassign [Tester $args] fixture plan
    tester::threshold [list bench::tester_ramp $folder $fixture] $direction $plan $code
}

# The tester's search for the 10 mV target. Options are the fixture (core or macro),
# turn_on (1 for the turn-on threshold at the code found) and the plan's.
proc bench::trim_search {folder args} {
    variable target_mv
    set turn_on 0
    if {[dict exists $args turn_on]} {
        set turn_on [dict get $args turn_on]
        dict unset args turn_on
    }
    lassign [Tester $args] fixture plan
    tester::search [list bench::tester_ramp $folder $fixture] \
        -target $target_mv -turn_on $turn_on -plan $plan
}

# TURN-OFF DELAY
# path_core with VRECT2 held 10 mV above the turn-on threshold, so that the switch
# is closed, then stepped to 10 mV below the turn-off threshold, both measured at the
# same code. Prints the delay from the middle of the step to VSW rising through
# VOUT/2, the time of that rise, and the supply current in the 2 us before the step.
# Options:
#   level    VOUT in volts (default the corner's vdd)
#   high_mv  VRECT2 - VOUT before the step, in place of 10 mV above the turn-on
#            threshold (a level that a tester hold has shown to close the switch)
#   back_at  time at which VRECT2 returns, in 5 ns, to back_mv (default 20) above the
#            turn-on threshold; the deck then also prints the turn-on delay, from the
#            middle of that return to VSW falling through VOUT/2

proc bench::delay_deck {code off_mv on_mv args} {
    set options [trim::options {level vdd high_mv {} back_at {} back_mv 20.0} $args]
    dict with options {}
    foreach value [list $off_mv $on_mv] {
        if {![string is double -strict $value] || $value != $value} {
            error "threshold '$value' is not a number"
        }
    }
    if {$on_mv <= $off_mv} {
        error "turn-on threshold $on_mv mV is not above turn-off threshold $off_mv mV"
    }
    if {$level ne "vdd" && (![string is double -strict $level] || !($level > 0))} {
        error "VOUT level must be vdd or a positive number of volts, not '$level'"
    }
    foreach name {high_mv back_at} {
        set value [set $name]
        if {$value ne "" && (![string is double -strict $value] || $value != $value)} {
            error "$name '$value' is not a number"
        }
    }
    if {![string is double -strict $back_mv] || $back_mv <= 0} {
        error "back_mv '$back_mv' must be a positive number"
    }
    if {$high_mv ne "" && $high_mv <= $off_mv + 10.0} {
        error "start $high_mv mV is not above the step's end at [expr {$off_mv - 10.0}] mV"
    }
    if {$back_at ne "" && $back_at <= 10.005e-6} {
        error "the return at $back_at s comes before the step has ended"
    }
    set high [expr {$high_mv eq "" ? "$on_mv*1e-3 + 0.010" : "$high_mv*1e-3"}]
    set stop 11u
    set pwl "pwl(0 {v_high} {t_step} {v_high} {t_step + 5n} {v_low})"
    if {$back_at ne ""} {
        set back_at [format %.6g $back_at]
        set stop [format %.6g [expr {$back_at + 2e-6}]]
        set pwl "pwl(0 {v_high} {t_step} {v_high} {t_step + 5n} {v_low} {t_back} {v_low} {t_back + 5n} {v_back})"
    }
    set text "* path_core turn-off delay and supply current, code $code\n"
    append text [header] \n
    append text [string map [list @OFF@ $off_mv @HIGH@ $high @LEVEL@ $level @PWL@ $pwl] {
.param v_high = {@LEVEL@ + @HIGH@}
.param v_low = {@LEVEL@ + @OFF@*1e-3 - 0.010}
.param t_step = 10u
.csparam v_middle = {(v_high + v_low) / 2}
.csparam v_half = {@LEVEL@ / 2}
.csparam t_step_at = {t_step}
}]
    if {$back_at ne ""} {
        append text [string map [list @ON@ $on_mv @BACK@ $back_mv @AT@ $back_at @LEVEL@ $level] {.param t_back = @AT@
.param v_back = {@LEVEL@ + @ON@*1e-3 + @BACK@*1e-3}
.csparam v_back_middle = {(v_low + v_back) / 2}
}]
    }
    append text [string map [list @LEVEL@ $level @PWL@ $pwl] {
* SUPPLIES AND BIAS
vout vout 0 {@LEVEL@}
iref vout iref {iref}

* ENABLE
ven en_src 0 pwl(0 0 0.2u 0 0.205u {@LEVEL@})
venb en_b_src 0 pwl(0 {@LEVEL@} 0.2u {@LEVEL@} 0.205u 0)
ren en_src en 1k
renb en_b_src en_b 1k

* VRECT2 STEP
vrect vrect2_src 0 @PWL@
rrect vrect2_src vrect2 10

xcore vrect2 vout vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 0 path_core
}]
    append text [trim_sources $code] \n
    append text [string map [list @STOP@ $stop] {.tran 1n @STOP@ 0 10n
.save v(vrect2_src) v(xcore.vsw) i(vout) i(vrect)

.control
run

* DELAY
meas tran t_middle when v(vrect2_src) = v_middle fall=1
meas tran t_open when v(xcore.vsw) = v_half rise=1 td=t_middle
let turnoff_delay_ns = (t_open - t_middle) * 1e9
echo "turnoff_delay_ns = $&turnoff_delay_ns"
echo "turnoff_at_s = $&t_open"
}]
    if {$back_at ne ""} {
        append text {
* TURN-ON AFTER THE TURN-OFF
meas tran t_back when v(vrect2_src) = v_back_middle rise=1 td=t_open
meas tran t_close when v(xcore.vsw) = v_half fall=1 td=t_back
let turnon_delay_ns = (t_close - t_back) * 1e9
echo "turnon_delay_ns = $&turnon_delay_ns"
}
    }
    append text {
* SUPPLY
let t_from = t_step_at - 2u
meas tran i_out avg i(vout) from=t_from to=t_step_at
meas tran i_rect avg i(vrect) from=t_from to=t_step_at
let supply_na = -(i_out + i_rect) * 1e9
echo "supply_na = $&supply_na"
.endc
.end
}
    return $text
}

# HARVESTER
# The whole macro behind the board network, with VHP joined to VOUT through a 0 V
# source that reads the path current.

proc bench::harvester_deck {code args} {
    set options [dict merge {
        dbm -8 step_dbm {} step_at 0 vout0 1.0 vrect20 1.0 stop 3e-6 start 2.5e-6
        dis_until 0 vpair 0
    } $args]
    dict with options {}
    set peak [source_peak $dbm]
    set text "* harvester at $dbm dBm, code $code\n"
    append text [header] \n
    append text ".include $bench::root/spice/aldharvest.spice\n"
    append text ".include $bench::root/benches/board.spice\n"

    # SOURCE
    if {$step_dbm eq ""} {
        append text "vs src 0 sin(0 $peak 915e6)\n"
    } else {
        set after [source_peak $step_dbm]
        set edge [expr {$step_at + 5e-9}]
        append text "venvelope envelope 0 pwl(0 $peak $step_at $peak $edge $after)\n"
        append text "bs src 0 v = v(envelope) * sin(2 * 3.14159265358979 * 915e6 * time)\n"
    }
    append text "rs src s1 50\n"
    append text "xboard s1 rfpb rfnb board\n"
    append text "vrfp rfpb rfp 0\n"
    append text "vrfn rfnb rfn 0\n"

    # MACRO
    append text "xdut rfp rfn vout vhp vrect2 iref trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 dis 0 aldharvest\n"
    append text "vpath vhp vout 0\n"
    append text "iref vout iref {iref}\n"
    append text [trim_sources $code] \n
    if {$dis_until > 0} {
        set release [expr {$dis_until + 5e-9}]
        append text "vdiscontrol discontrol 0 pwl(0 1 $dis_until 1 $release 0)\n"
        append text "bdis dis 0 v = v(vout) * v(discontrol)\n"
    } else {
        append text "vdis dis 0 0\n"
    }

    # LOAD
    append text "rload vout 0 15k\n"
    append text "cload vout 0 100p\n"
    append text ".ic v(vout)=$vout0 v(vrect2)=$vrect20\n"
    # A 40 ps step against 25 ps moved the -5 dBm PCE at ss_cold by 0.11 points and left
    # the reverse charge of reverse_step at tt unchanged, for a quarter to a third less CPU
    append text ".tran 10p $stop $start 40p\n"
    append text ".save v(vout) v(vrect2) v(xdut.xcore.vsw) v(xdut.en) v(xdut.xcore.well) v(rfp) v(rfn) i(vrfp) i(vrfn) i(vpath)\n"
    if {$vpair} {
        set pairs [macro_pairs]
        append text [vpair::saves $pairs] \n
    }
    append text ".control\nrun\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata harvest.txt v(vout) v(vrect2) v(xdut.xcore.vsw) v(xdut.en) i(vpath) v(xdut.xcore.well)\n"
    append text "let prf = v(rfp) * i(vrfp) + v(rfn) * i(vrfn)\n"
    append text "meas tran prf_w avg prf from=[expr {$stop - [window]}] to=$stop\n"
    if {$vpair} {
        append text [vpair::control $pairs] \n
    }
    append text "echo \"harvest_done = 1\"\n.endc\n.end\n"
    return $text
}

# Device pairs of the whole macro, for the largest terminal-pair voltage
proc bench::macro_pairs {} {
    global env
    set text ""
    foreach path [list $env(SIGNOFF_NETLIST) [file join $bench::root spice aldharvest.spice]] {
        set handle [open $path]
        append text [::read $handle] \n
        close $handle
    }
    set ports [dict create rfp rfp rfn rfn vout vout vhp vhp vrect2 vrect2 iref iref \
        trimp0 trimp0 trimp1 trimp1 trimp2 trimp2 trimn0 trimn0 trimn1 trimn1 trimn2 trimn2 \
        dis dis vss 0]
    vpair::pairs $text aldharvest xdut $ports
}

# One harvester run and its figures over the last two 200-cycle windows
proc bench::harvest {folder code args} {
    set options [dict merge {dbm -8 stop 3e-6 vpair 0} $args]
    set stop [dict get $options stop]
    set start [expr {$stop - 2.0 * [window] - 20e-9}]
    set deck_options [dict merge $options [dict create start $start]]
    set figures [spice::run $folder [harvester_deck $code {*}$deck_options] {harvest_done prf_w}]
    set data [wave::read [file join $folder harvest.txt]]
    set time [dict get $data time]
    set vout [dict get $data v(vout)]
    set settle [wave::settle $time $vout $stop [period] $bench::window_cycles]
    set t0 [expr {$stop - [window]}]
    set tp [expr {$stop - 2.0 * [window]}]
    set vdiff {}
    foreach r [dict get $data v(vrect2)] o $vout {
        lappend vdiff [expr {$r - $o}]
    }
    set half [halves $vout]
    # Forward bias of the switch's source junctions into its well
    set forward {}
    foreach r [dict get $data v(vrect2)] o $vout w [dict get $data v(xdut.xcore.well)] {
        lappend forward [expr {max($r, $o) - $w}]
    }
    set result [dict create \
        pce_pct [pce_pct [dict get $settle m2] [dict get $options dbm]] \
        settle_pct [expr {100.0 * [dict get $settle rel]}] \
        vout_v [wave::mean $time $vout $t0 $stop] \
        vrect2_v [wave::mean $time [dict get $data v(vrect2)] $t0 $stop] \
        vdrop_mv [expr {1e3 * [wave::mean $time $vdiff $tp $stop]}] \
        vsw_edges [wave::edges $time [dict get $data v(xdut.xcore.vsw)] $half $tp $stop] \
        en_v [wave::mean $time [dict get $data v(xdut.en)] $t0 $stop] \
        path_ua [expr {1e6 * [wave::mean $time [dict get $data i(vpath)] $t0 $stop]}] \
        prf_uw [expr {1e6 * [dict get $figures prf_w]}] \
        well_fwd_mv [expr {1e3 * [wave::largest $time $forward $t0 $stop]}]]
    if {[dict exists $figures vpair_max_v]} {
        dict set result vpair_max_v [dict get $figures vpair_max_v]
    }
    return $result
}

# Runs until the last two windows agree within 0.2%, restarting from the end state
# at most twice
proc bench::settled {folder code args} {
    set options [dict merge {vout0 1.0 vrect20 1.0} $args]
    for {set attempt 1} {$attempt <= 3} {incr attempt} {
        set result [harvest [file join $folder run$attempt] $code {*}$options]
        if {[dict get $result settle_pct] <= 0.2} {
            dict set result attempts $attempt
            return $result
        }
        dict set options vout0 [dict get $result vout_v]
        dict set options vrect20 [dict get $result vrect2_v]
    }
    error "VOUT did not settle: last two windows differ by [format %.3f [dict get $result settle_pct]]%"
}

# PARALLEL RUNS
# Each command runs in a tclsh of its own over this library, so independent harvester
# runs of one bench share the cores. Results come back in the order given, and any
# failure fails the whole set once every child has finished.

proc bench::together {commands} {
    set worker [file join $bench::root tcl worker.tcl]
    set channels {}
    foreach command $commands {
        lappend channels [open |[list [info nameofexecutable] $worker {*}$command 2>@1] r]
    }
    set results {}
    set failures {}
    foreach channel $channels command $commands {
        set output [string trimright [read $channel]]
        if {[catch {close $channel} message]} {
            lappend failures "[lindex $command 0] failed: $output"
            continue
        }
        lappend results $output
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $results
}

# DETECTOR OUTPUT
# EN counts as high above half of VOUT, and as low wherever VOUT is under the floor,
# where the logic has no defined level. Each edge comes with the VOUT at its moment.

proc bench::enable_edges {time en vout {floor 0.3}} {
    wave::Check $time $en
    wave::Check $time $vout
    if {![string is double -strict $floor]} {
        error "supply floor '$floor' is not a number"
    }
    set margin {}
    foreach e $en v $vout {
        if {![string is double -strict $e] || ![string is double -strict $v] || $e != $e || $v != $v} {
            error "EN '$e' or VOUT '$v' is not a number"
        }
        lappend margin [expr {$v < $floor ? -1.0 : $e - 0.5 * $v}]
    }
    set edges {}
    foreach edge [wave::crossings $time $margin 0.0] {
        lassign $edge t direction
        lappend edges [list $t $direction [wave::at $time $vout $t]]
    }
    return $edges
}

# TRIM SPAN
# Thresholds in mV by signed code, as dicts code -> mV

proc bench::span_figures {off on} {
    set codes [lsort -integer [dict keys $off]]
    if {$codes ne [lsort -integer [dict keys $on]] || [llength $codes] < 3 || 0 ni $codes} {
        error "both ramps need the same codes, code 0 among them: [dict keys $off] / [dict keys $on]"
    }
    set figures [dict create]
    set largest 0.0
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        set step [expr {abs([dict get $off $high] - [dict get $off $low])}]
        dict set figures [format "step_%s_mv" [Label $low]] $step
        set largest [expr {max($largest, $step)}]
    }
    dict set figures step_max_mv $largest

    set first [dict get $off [lindex $codes 0]]
    set last [dict get $off [lindex $codes end]]
    set middle [dict get $off 0]
    dict set figures range_up_mv [expr {max($first, $last) - $middle}]
    dict set figures range_down_mv [expr {$middle - min($first, $last)}]

    set smallest {}
    foreach code $codes {
        set hysteresis [expr {[dict get $on $code] - [dict get $off $code]}]
        if {$smallest eq "" || $hysteresis < $smallest} {
            set smallest $hysteresis
        }
    }
    dict set figures hysteresis_min_mv $smallest
    return $figures
}

proc bench::Label {code} {
    expr {$code < 0 ? "m[expr {-$code}]" : "p$code"}
}

# VOUT/2 at every sample, the level at which VSW is read
proc bench::halves {vout} {
    set half {}
    foreach value $vout {
        lappend half [expr {$value / 2.0}]
    }
    return $half
}

proc bench::worst {figures names} {
    set worst {}
    foreach name $names {
        set value [dict get $figures $name]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no figures to compare"
    }
    return $worst
}

# COMPARATOR OVER ITS SUPPLY
# path_core alone on the core fixture with VOUT held at any level, through its ports
# and VSW only, so the benches run on any comparator behind the same ports.

namespace eval bench {
    # The floor's tests: threshold shift from 1.0 V, turn-off delay, edges a ramp
    variable supply_rows {tolerance_mv 5.0 delay_ns 400.0 edges 1}
}

# One tester ramp with VSW written too. Options are the fixture's and the plan's, as
# for threshold_mv. The result holds the plan (setup), the tester's record, VSW's
# edges through VOUT/2 over the whole run and its range, and, where the tester reads
# the ramp, the threshold in mV at the first edge and the tester's count of edges.
# Where it cannot read it, message says why. A failed simulation fails.
proc bench::supply_ramp {folder direction code args} {
    lassign [Tester $args] fixture plan
    set setup [tester::plan $direction $plan]
    dict set setup pins [trim::pins $code]
    dict set setup code $code
    set sub [file join $folder [format "ramp_%s_%+d" $direction $code]]
    spice::run $sub [ramp_deck $fixture $setup 1] ramp_done
    set path [file join $sub ramp.txt]
    set data [wave::read $path]
    set node v([vsw_node $fixture])
    if {![dict exists $data $node]} {
        error "ramp file $path has no column $node"
    }
    set result [vsw_figures [dict get $data time] [dict get $data $node] [dict get $data v(vout)]]
    dict set result setup $setup
    dict set result record [tester::samples $path]
    try {
        set reading [tester::measure [dict get $result record] $setup 1]
        dict set result mv [dict get $reading mv]
        dict set result edges [dict get $reading edges]
    } on error {message} {
        dict set result message $message
    }
    return $result
}

# VSW's edges through VOUT/2 over the whole wave, its lowest and highest value and the
# time of its first rise ("" if it never rises)
proc bench::vsw_figures {time vsw vout} {
    wave::Check $time $vsw
    wave::Check $time $vout
    set edges [wave::crossings $time $vsw [halves $vout]]
    set opened {}
    foreach edge $edges {
        if {[lindex $edge 1] eq "rise"} {
            set opened [lindex $edge 0]
            break
        }
    }
    dict create vsw_edges [llength $edges] vsw_opened $opened \
        vsw_min [tcl::mathfunc::min {*}$vsw] vsw_max [tcl::mathfunc::max {*}$vsw]
}

# Forward and reverse charge through the switch in pC over the ramp of a supply_ramp
# result, forward being from VRECT2 into VHP, and the reverse charge before VSW first
# rose (all of it if VSW never rose), which the closed switch carried
proc bench::ramp_charges {ramp} {
    set setup [dict get $ramp setup]
    set record [dict get $ramp record]
    set time [dict get $record time]
    set current [dict get $record current]
    set from [dict get $setup ramp_at]
    set to [dict get $setup ramp_end]
    set q [charges $time $current $from $to]
    set closed_to $to
    if {[dict exists $ramp vsw_opened] && [dict get $ramp vsw_opened] ne ""} {
        set closed_to [expr {max($from, min($to, [dict get $ramp vsw_opened]))}]
    }
    set closed 0.0
    if {$closed_to > $from} {
        set closed [dict get [charges $time $current $from $closed_to] reverse]
    }
    dict create forward_pc [expr {1e12 * [dict get $q forward]}] \
        reverse_pc [expr {1e12 * [dict get $q reverse]}] reverse_closed_pc [expr {1e12 * $closed}]
}

# Turn-off delay (delay_deck) and, after it, the turn-on delay: a second run of the
# same deck returns VRECT2 100 ns after VSW rose in the first. Options are
# delay_deck's level and high_mv. An error names a switch that did not move.
proc bench::turn_delays {folder code off_mv on_mv args} {
    set first [spice::run [file join $folder off] \
        [delay_deck $code $off_mv $on_mv {*}$args] {turnoff_delay_ns turnoff_at_s}]
    set back_at [expr {[dict get $first turnoff_at_s] + 100e-9}]
    set second [spice::run [file join $folder on] \
        [delay_deck $code $off_mv $on_mv {*}$args back_at $back_at] {turnoff_delay_ns turnon_delay_ns}]
    dict create turnoff_ns [dict get $first turnoff_delay_ns] turnon_ns [dict get $second turnon_delay_ns]
}

# A deck whose measure found no VSW edge fails with one of these words
proc bench::Unswitched {message} {
    regexp -nocase {meas.*failed|no such vector} $message
}

# Why a ramp fails the floor at one code, or "" if it holds: read by the tester with
# exactly one edge and one VSW edge, and a threshold within tolerance of the code's
# own threshold at 1.0 V
proc bench::floor_verdict {ramp reference} {
    variable supply_rows
    dict with supply_rows {}
    if {![dict exists $ramp mv]} {
        return "no reading: [dict get $ramp message]"
    }
    if {[dict get $ramp edges] != $edges || [dict get $ramp vsw_edges] != $edges} {
        return "[dict get $ramp edges] tester edges and [dict get $ramp vsw_edges] VSW edges"
    }
    set shift [expr {[dict get $ramp mv] - $reference}]
    if {abs($shift) > $tolerance_mv} {
        return [format "threshold %.2f mV, %+.2f mV from %.2f mV at 1.0 V" \
            [dict get $ramp mv] $shift $reference]
    }
    return ""
}

# Lowest level on a grid of step volts between low (taken as failing, not run) and
# high (run) at which check, a command prefix called with the level, returns 1,
# by bisection with a fixed count. Assumes that a level that holds has every level
# above it holding too. Returns floor ("" if high fails) and tried, {level ok} pairs.
proc bench::bisect_floor {check low high step} {
    foreach value [list $low $high $step] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$step <= 0 || $high <= $low} {
        error "grid from $low to $high V by $step V is empty"
    }
    set bottom 0
    set top [expr {int(round(($high - $low) / $step))}]
    set tried {}
    set ok [uplevel #0 [list {*}$check $high]]
    lappend tried [list $high $ok]
    if {!$ok} {
        return [dict create floor {} tried $tried]
    }
    while {$top - $bottom > 1} {
        set middle [expr {($top + $bottom) / 2}]
        set level [expr {round(($low + $middle * $step) * 1e6) / 1e6}]
        set ok [uplevel #0 [list {*}$check $level]]
        lappend tried [list $level $ok]
        if {$ok} {
            set top $middle
        } else {
            set bottom $middle
        }
    }
    dict create floor [expr {round(($low + $top * $step) * 1e6) / 1e6}] tried $tried
}

# One level of the floor search: at each code, a turn-off ramp from 60 mV above to
# 20 mV below the code's threshold at 1.0 V, then, if it holds, the turn-off delay. Stops at the
# first code that fails, and says why on stderr.
proc bench::floor_holds {folder references level} {
    variable supply_rows
    set sub [file join $folder [format "floor_%.3f" $level]]
    dict for {code reference} $references {
        set hi [expr {$reference + 60.0}]
        set ramp [supply_ramp $sub fall $code level $level \
            hi [expr {1e-3 * $hi}] lo [expr {1e-3 * ($reference - 20.0)}]]
        set why [floor_verdict $ramp $reference]
        if {$why eq ""} {
            set mv [dict get $ramp mv]
            # The step starts 30 mV above this level's turn-off threshold, about 10 mV
            # above a turn-on threshold 20 mV higher, as the delay rows' step does
            set start [expr {$mv + 30.0}]
            set deck [delay_deck $code $mv [expr {$start - 10.0}] level $level high_mv $start]
            try {
                set delay [dict get [spice::run [file join $sub [format "delay_%+d" $code]] $deck \
                    turnoff_delay_ns] turnoff_delay_ns]
                if {$delay > [dict get $supply_rows delay_ns]} {
                    set why [format "turn-off delay %.1f ns" $delay]
                }
            } on error {message} {
                if {![Unswitched $message]} {
                    error $message
                }
                set why "no turn-off after the step"
            }
        }
        if {$why ne ""} {
            puts stderr [format "floor: VOUT %.3f V fails at code %+d: %s" $level $code $why]
            return 0
        }
    }
    return 1
}

# The comparator's floor at this corner: turn-off thresholds at codes -7, 0 and +7
# at VOUT 1.0 V on the whole tester ramp, then bisect_floor over 10 mV steps from
# 0.29 V (taken as failing) to 1.0 V, seven levels and the top. Returns the floor
# ("" if 1.0 V itself fails), the references and the levels tried.
proc bench::comparator_floor {folder} {
    set references [dict create]
    foreach code {-7 0 7} {
        set ramp [supply_ramp [file join $folder reference] fall $code level 1.0]
        if {![dict exists $ramp mv]} {
            error "no threshold at code $code and VOUT 1.0 V: [dict get $ramp message]"
        }
        dict set references $code [dict get $ramp mv]
    }
    set search [bisect_floor [list bench::floor_holds $folder $references] 0.29 1.0 0.01]
    dict set search references $references
    return $search
}

# Summary of the turn-off ramps at several levels, a dict name -> supply_ramp result:
# the smallest and largest threshold (only when every ramp was read), the smallest and
# largest VSW edge count, and the number of ramps the tester could not read.
proc bench::supply_summary {ramps} {
    if {[dict size $ramps] == 0} {
        error "no ramps to sum up"
    }
    set thresholds {}
    set counts {}
    set unread 0
    dict for {name ramp} $ramps {
        lappend counts [dict get $ramp vsw_edges]
        if {[dict exists $ramp mv]} {
            lappend thresholds [dict get $ramp mv]
        } else {
            incr unread
        }
    }
    set result [dict create edges_min [tcl::mathfunc::min {*}$counts] \
        edges_max [tcl::mathfunc::max {*}$counts] unread $unread]
    if {$unread == 0} {
        dict set result threshold_min_mv [tcl::mathfunc::min {*}$thresholds]
        dict set result threshold_max_mv [tcl::mathfunc::max {*}$thresholds]
    }
    return $result
}

# A level as part of a figure's name: 0.8 -> 0p8, 1.5 -> 1p5
proc bench::level_name {level} {
    string map {. p} [format %g $level]
}
