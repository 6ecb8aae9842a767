package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests model]
file delete -force $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc case {name} {
    model::Read [file join $::cases $name]
}

# Comparator and switch of a part with a 10 mV untrimmed threshold, 7 mV steps and
# 20 mV of hysteresis
set blocks {
    comparator {th0 0.010 step 0.007 hysteresis 0.020 delay 250e-9 i_supply 170e-9}
    path_switch {g_slope 2.4e-3 v_gate 0.53}
}

# NUMBERS

test value-1 {SPICE suffixes} -body {
    list [near [model::value 14.4n] 14.4e-9 1e-20] [near [model::value 1.04p] 1.04e-12 1e-24] \
        [near [model::value 2MEG] 2e6 1e-6] [near [model::value 83.9f] 83.9e-15 1e-26] \
        [near [model::value 15k] 15e3 1e-9] [near [model::value 50] 50 1e-12]
} -result {1 1 1 1 1 1}

test value-2 {garbled value} -body {
    model::value 1.0.4p
} -returnCodes error -match glob -result {*not a SPICE number*}

# NETWORK TRANSLATION

test network-1 {a known board gives its phasor lines} -body {
    model::network [case model_board.spice]
} -result {.subckt board_phasor src_re src_im rfp_re rfp_im rfn_re rfn_im
nxlm src_re src_im rfp_re rfp_im phasor r=1.9163715 x=57.491146
ncm rfp_re rfp_im 0 0 phasor r=0 x=-173.93983
nrground rfn_re rfn_im 0 0 phasor r=1000 x=0
.ends board_phasor}

test network-2 {a part the translation cannot read} -body {
    model::network [case model_board_garbled.spice]
} -returnCodes error -match glob -result {*line 10 of board cannot be read: dclamp rfp 0 dmodel*}

test network-3 {an inductor loss that is no expression of l} -body {
    model::network [case model_board_lossless.spice]
} -returnCodes error -match glob -result {*not an expression of l*}

test network-4 {no board subcircuit} -body {
    model::network [case model_pins.spice]
} -returnCodes error -match glob -result {*no subcircuit board_inductor*}

test network-5 {the project's board keeps its four inductors and four capacitors} -body {
    lassign [model::board_branches [model::Read [file join $root benches board.spice]]] ports branches
    list $ports [llength $branches]
} -result {{src rfp rfn} 6}

test pins-1 {wire capacitances of both RF pins} -body {
    set pins [model::pin_capacitances [case model_pins.spice]]
    list [near [dict get $pins rfp] 70e-15 1e-21] [near [dict get $pins rfn] 55e-15 1e-21]
} -result {1 1}

test pins-2 {a pin with no wire capacitance} -body {
    model::pin_capacitances [case model_pins_missing.spice]
} -returnCodes error -match glob -result {*no wire capacitance cw_rfn*}

# The board of model_board.spice from a 1 V source behind 50 ohm into 100 ohm on rfp,
# against the same network solved here
test network-6 {the compiled phasor branches solve the board} -body {
    set deck "* phasor board\n.model phasor phasor_branch\n"
    append deck [model::network [case model_board.spice]] \n
    append deck "vsource src_re 0 1\nvsource_im src_im 0 0\n"
    append deck "nrs src_re src_im s_re s_im phasor r=50 x=0\n"
    append deck "xboard s_re s_im rfp_re rfp_im rfn_re rfn_im board_phasor\n"
    append deck "rload_re rfp_re 0 100\nrload_im rfp_im 0 100\n"
    append deck ".control\n[model::osdi_lines]\nop\n"
    append deck "let rfp_re = v(rfp_re)\nlet rfp_im = v(rfp_im)\n"
    append deck "echo \"rfp_re = \$&rfp_re\"\necho \"rfp_im = \$&rfp_im\"\n.endc\n.end\n"
    set got [spice::run [file join $scratch network] $deck {rfp_re rfp_im}]

    # Series 50 + r + jx into 100 ohm parallel with the capacitor's -jxc
    set r 1.9163715
    set x 57.491146
    set xc -173.93983
    set denominator [expr {100.0 * 100.0 + $xc * $xc}]
    set p_re [expr {100.0 * $xc * $xc / $denominator}]
    set p_im [expr {100.0 * 100.0 * $xc / $denominator}]
    set s_re [expr {50.0 + $r + $p_re}]
    set s_im [expr {$x + $p_im}]
    set magnitude [expr {$s_re * $s_re + $s_im * $s_im}]
    set want_re [expr {($p_re * $s_re + $p_im * $s_im) / $magnitude}]
    set want_im [expr {($p_im * $s_re - $p_re * $s_im) / $magnitude}]
    list [near [dict get $got rfp_re] $want_re 1e-6] [near [dict get $got rfp_im] $want_im 1e-6]
} -result {1 1}

# FITS

test line-1 {least-squares line through three points} -body {
    lassign [model::line {1 2 3} {5 7 9}] a b
    list [near $a 3 1e-12] [near $b 2 1e-12]
} -result {1 1}

test line-2 {one abscissa only} -body {
    model::line {2 2} {1 3}
} -returnCodes error -match glob -result {*two distinct abscissae*}

test trim-1 {thresholds of a search give the untrimmed threshold and the step} -body {
    set fit [model::fit_trim {{0 10.0} {2 24.0} {1 17.0}}]
    list [near [dict get $fit th0] 0.010 1e-12] [near [dict get $fit step] 0.007 1e-12]
} -result {1 1}

test trim-2 {a trim that lowers the threshold keeps its sign} -body {
    set fit [model::fit_trim {{0 30.0} {2 16.0} {3 9.0}}]
    list [near [dict get $fit th0] 0.030 1e-12] [near [dict get $fit step] -0.007 1e-12]
} -result {1 1}

test trim-3 {one code only} -body {
    model::fit_trim {{0 10.0} {0 10.0}}
} -returnCodes error -match glob -result {*two distinct abscissae*}

test trim-4 {garbled threshold} -body {
    model::fit_trim {{0 10.0} {2 nan}}
} -returnCodes error -match glob -result {*not a number*}

test trim-5 {code out of range} -body {
    model::fit_trim {{0 10.0} {9 70.0}}
} -returnCodes error -match glob -result {*not an integer from -7 to 7*}

test trim-6 {an evaluation without its threshold} -body {
    model::fit_trim {{0 10.0} {2}}
} -returnCodes error -match glob -result {*not a code and a threshold*}

test hysteresis-1 {turn-on above turn-off} -body {
    near [model::fit_hysteresis 10.0 30.5] 0.0205 1e-12
} -result 1

test hysteresis-2 {swapped thresholds} -body {
    model::fit_hysteresis 30.5 10.0
} -returnCodes error -match glob -result {*not above*}

test hysteresis-3 {missing threshold} -body {
    model::fit_hysteresis 10.0 {}
} -returnCodes error -match glob -result {*not a number*}

proc switch_points {levels} {
    set points {}
    foreach level $levels {
        set conductance [expr {2e-3 * ($level - 0.45)}]
        lappend points [list $level 0.035 [expr {$conductance * 0.035}]]
    }
    return $points
}

test switch-1 {on-conductance that grows with VOUT} -body {
    set fit [model::fit_switch [switch_points {1.0 0.9 1.15}]]
    list [near [dict get $fit g_slope] 2e-3 1e-12] [near [dict get $fit v_gate] 0.45 1e-9]
} -result {1 1}

test switch-2 {the same points in the other order} -body {
    set fit [model::fit_switch [switch_points {1.15 1.0 0.9}]]
    list [near [dict get $fit g_slope] 2e-3 1e-12] [near [dict get $fit v_gate] 0.45 1e-9]
} -result {1 1}

test switch-3 {on-conductance falling with VOUT} -body {
    model::fit_switch {{1.0 0.035 40e-6} {1.15 0.035 30e-6}}
} -returnCodes error -match glob -result {*does not grow with VOUT*}

test switch-4 {reverse current through the closed switch} -body {
    model::fit_switch {{1.0 0.035 -40e-6} {1.15 0.035 50e-6}}
} -returnCodes error -match glob -result {*carries*}

test switch-5 {point without its current} -body {
    model::fit_switch {{1.0 0.035} {1.15 0.035 50e-6}}
} -returnCodes error -match glob -result {*not VOUT, drop and current*}

test detector-1 {trips and supply conductance} -body {
    set fit [model::fit_detector {trip_up_v 0.81 trip_down_v 0.665 idd_na 4.2} 1.0]
    list [dict get $fit trip_up] [dict get $fit trip_down] [near [dict get $fit g_supply] 4.2e-9 1e-18]
} -result {0.81 0.665 1}

test detector-2 {swapped trips} -body {
    model::fit_detector {trip_up_v 0.665 trip_down_v 0.81 idd_na 4.2} 1.0
} -returnCodes error -match glob -result {*no hysteresis*}

test detector-3 {missing current} -body {
    model::fit_detector {trip_up_v 0.81 trip_down_v 0.665} 1.0
} -returnCodes error -match glob -result {*idd_na is missing*}

test delay-1 {delay deck steps across both thresholds at the code} -setup {
    set ::env(SIGNOFF_HEADER) [file join $cases model_pins.spice]
    set ::env(SIGNOFF_NETLIST) [file join $cases model_pins.spice]
} -body {
    set deck [bench::delay_deck -3 9.5 28.0]
    list [regexp {v_high = \{vdd \+ 28\.0\*1e-3 \+ 0\.010\}} $deck] \
        [regexp {v_low = \{vdd \+ 9\.5\*1e-3 - 0\.010\}} $deck] [regexp {etrimn0 trimn0 0 vout 0 1\n} $deck] \
        [regexp {etrimn1 trimn1 0 vout 0 1\n} $deck] [regexp {etrimp0 trimp0 0 vout 0 0\n} $deck]
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
} -result {1 1 1 1 1}

test delay-2 {swapped thresholds} -body {
    bench::delay_deck 0 28.0 9.5
} -returnCodes error -match glob -result {*not above*}

test parameters-1 {every block from its bench figures} -body {
    set search {code 0 mv 10.0 evaluations {{0 10.0} {2 24.0}} untrimmed_mv 10.0}
    set switch [dict create points [switch_points {1.0 0.9}] supply 170e-9]
    set p [model::parameters {k_drive 1} {k_drive 2} $search 0.02 250e-9 $switch \
        {trip_up_v 0.81 trip_down_v 0.665 idd_na 4.2} 1.0]
    list [lsort [dict keys $p]] [near [dict get $p comparator step] 0.007 1e-12] \
        [near [dict get $p comparator i_supply] 170e-9 1e-18] [dict get $p hp k_drive] \
        [lsort [dict keys [model::flat $p]]]
} -result {{comparator detector hp lp path_switch} 1 1 2 {comparator_delay comparator_hysteresis comparator_i_supply comparator_step comparator_th0 detector_g_supply detector_trip_down detector_trip_up hp_k_drive lp_k_drive path_switch_g_slope path_switch_v_gate}}

test parameters-2 {garbled delay} -body {
    set search {code 0 mv 10.0 evaluations {{0 10.0} {2 24.0}} untrimmed_mv 10.0}
    set switch [dict create points [switch_points {1.0 0.9}] supply 170e-9]
    model::parameters {k_drive 1} {k_drive 2} $search 0.02 {} $switch \
        {trip_up_v 0.81 trip_down_v 0.665 idd_na 4.2} 1.0
} -returnCodes error -match glob -result {*delay '' is not a number*}

# DECKS

test card-1 {a model card} -body {
    model::card sw path_switch {g_slope 2.4e-3 v_gate 0.53}
} -result {.model sw path_switch g_slope=0.0024 v_gate=0.53}

test card-2 {garbled parameter} -body {
    model::card sw path_switch {g_slope 2.4e-3 v_gate {}}
} -returnCodes error -match glob -result {*v_gate of sw is '', not a number*}

test deck-1 {harvester deck at -8 dBm} -body {
    set p [dict merge $blocks {lp {k_drive 1} hp {k_drive 2} detector {trip_up 0.8}}]
    set deck [model::harvester_deck $p 3 vout0 1.05 vrect20 1.08]
    list [regexp {vsource src_re 0 0\.2517} $deck] [regexp {\nrload vout 0 15000} $deck] \
        [regexp {etrimp0 trimp0 0 vout 0 1\n} $deck] [regexp {etrimp2 trimp2 0 vout 0 0\n} $deck] \
        [regexp {\.ic v\(vout\)=1\.05 v\(vrect2\)=1\.08 v\(close\)=1} $deck] \
        [llength [regexp -all -inline {pre_osdi} $deck]] [regexp {\ncstore vrect2 0 3e-11\n} $deck]
} -result {1 1 1 1 1 5 1}

test deck-2 {harvester deck without a rectifier} -body {
    model::harvester_deck [dict merge $blocks {hp {k_drive 2} detector {trip_up 0.8}}] 0
} -returnCodes error -match glob -result {*no parameters for the lp block*}

test deck-3 {garbled start} -body {
    set p [dict merge $blocks {lp {k_drive 1} hp {k_drive 2} detector {trip_up 0.8}}]
    model::harvester_deck $p 0 vout0 high
} -returnCodes error -match glob -result {*vout0 'high' is not a number*}

# READINGS

# VRECT2 - VOUT falls 1 mV a microsecond from +50 mV, and the state goes from 1 to
# 0 between 40 and 41 us
test figures-1 {PCE, pin power and amplitude of a settled model run} -body {
    set time {}
    set columns {v(vout) v(vrect2) v(close) v(on) v(en) i(vpath) i(vlp_out) i(vhp_out) v(rfp_re)
        v(rfp_im) v(rfn_re) v(rfn_im) i(vrfp_re) i(vrfp_im) i(vrfn_re) i(vrfn_im)}
    set values {1.0 1.03 1.0 1.0 1.0 40e-6 30e-6 41e-6 0.3 0.4 -0.3 -0.4 60e-6 80e-6 -60e-6 -80e-6}
    foreach column $columns {
        set data($column) {}
    }
    for {set i 0} {$i <= 100} {incr i} {
        lappend time [expr {$i * 10e-9}]
        foreach column $columns item $values {
            lappend data($column) $item
        }
    }
    set wave [dict create time $time]
    foreach column $columns {
        dict set wave $column $data($column)
    }
    set f [model::figures $wave -8 1e-6 0.5]
    list [near [dict get $f pce_pct] 42.0638 1e-3] [near [dict get $f prf_uw] 50.0 1e-9] \
        [near [dict get $f vdpk_v] 1.0 1e-12] [near [dict get $f vdrop_mv] 30.0 1e-9] \
        [near [dict get $f path_ua] 40.0 1e-9] [near [dict get $f lp_ua] 30.0 1e-9] \
        [near [dict get $f hp_ua] 41.0 1e-9] [dict get $f settle_pct]
} -result {1 1 1 1 1 1 1 0.0}

# COMPILED MODELS

test comparator-1 {model turn-off threshold at code +3} -body {
    near [model::threshold_mv $scratch $blocks fall 3] 31.0 0.5
} -result 1

test comparator-2 {model turn-off threshold at code -2} -body {
    near [model::threshold_mv $scratch $blocks fall -2] -4.0 0.5
} -result 1

test comparator-3 {model turn-on threshold at code +3} -body {
    near [model::threshold_mv $scratch $blocks rise 3] 51.0 0.5
} -result 1

# VOUT up to 1.0 V and back at 10 mV/us, DIS high for 1 us at the top
test detector-4 {model detector trips and DIS} -body {
    set deck "* model detector\n"
    append deck [model::card detector_model detector {trip_up 0.8 trip_down 0.65 delay 100e-9}] \n
    append deck "vout vout 0 pwl(0 0 100u 1.0 105u 1.0 205u 0)\n"
    append deck "vdis dis 0 pwl(0 0 101u 0 101.01u 1.0 102u 1.0 102.01u 0)\n"
    append deck "ndet vout dis en on 0 detector_model\n"
    append deck ".tran 50n 205u\n.control\n[model::osdi_lines]\nrun\n"
    append deck "let margin = v(en) - 0.5 * v(vout)\n"
    append deck "meas tran up find v(vout) when margin=0 rise=1\n"
    append deck "meas tran down find v(vout) when margin=0 fall=1 td=103u\n"
    append deck "meas tran dis_en max v(en) from=101.5u to=102u\n"
    append deck "echo \"up = \$&up\"\necho \"down = \$&down\"\necho \"dis_en = \$&dis_en\"\n.endc\n.end\n"
    set got [spice::run [file join $scratch detector] $deck {up down dis_en}]
    list [near [dict get $got up] 0.801 0.003] [near [dict get $got down] 0.649 0.003] \
        [expr {[dict get $got dis_en] < 0.01}]
} -result {1 1 1}

test switch-6 {model switch closed and open} -body {
    set deck "* model switch\n"
    append deck [model::card switch_model path_switch [dict get $blocks path_switch]] \n
    append deck "vout vout 0 1.0\nvrect vrect2 0 1.035\n"
    append deck "vclosed closed 0 1\nvopen open 0 0\n"
    append deck "nclosed vrect2 vout closed vout 0 switch_model\n"
    append deck "vmeasure vrect2 vrect2b 0\nnopen vrect2b vout open vout 0 switch_model\n"
    append deck ".control\n[model::osdi_lines]\nop\n"
    append deck "let total = -i(vrect)\nlet leak = i(vmeasure)\n"
    append deck "echo \"total = \$&total\"\necho \"leak = \$&leak\"\n.endc\n.end\n"
    set got [spice::run [file join $scratch switch] $deck {total leak}]
    set closed [expr {[dict get $got total] - [dict get $got leak]}]
    list [near $closed [expr {2.4e-3 * (1.0 - 0.53) * 0.035}] 0.2e-6] \
        [near [dict get $got leak] [expr {1e-9 * 0.035}] 1e-12]
} -result {1 1}

test cpu-1 {child CPU time is a number that does not fall} -body {
    set before [model::child_seconds]
    exec [info nameofexecutable] << {for {set i 0} {$i < 200000} {incr i} {}}
    set after [model::child_seconds]
    list [string is double -strict $before] [expr {$after >= $before}]
} -result {1 1}

cleanupTests
