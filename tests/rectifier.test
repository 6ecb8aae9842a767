package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rectifier.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build test rectifier]
file delete -force $scratch
file mkdir $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Parameters near the low-power rectifier's fit at tt
set known [dict create k_drive 1.45 v_window 0.86 v_gate 0.54 v_soft 0.065 k_vout -0.37 \
    v_drop -0.52 v_reverse 0.98 v_reverse_soft 0.10 g_out 5.2e-4 g_reverse 2.5e-4 g_in 3.9e-4 \
    g_shunt 3e-8 g_reverse_in 3.5e-4 c_in 4.5e-15 tau_in 3.1e-11 tau_vout -6.6e-12]

proc synthetic {parameters} {
    set points {}
    foreach point [rectifier::grid_points] {
        lassign $point amplitude vout
        set values [rectifier::model $parameters $amplitude $vout]
        lappend points [dict merge [dict create amplitude $amplitude vout $vout] $values]
    }
    return $points
}

# Full conduction window (v_window 0), sharp overdrive of exactly 1 V
set open_window [dict merge $known [dict create k_drive 1.0 v_window 0.0 v_gate 0.0 v_soft 0.001 \
    k_vout 0.0 v_drop 0.0 v_reverse 5.0 v_reverse_soft 0.01 g_out 1e-3 g_reverse 0.0 g_in 1e-3 \
    g_shunt 0.0 g_reverse_in 0.0 c_in 0.0 tau_in 1e-11 tau_vout 0.0]]

# EQUATIONS

test model-open-window {half-angle pi/2 gives the closed forms} -body {
    set values [rectifier::model $open_window 2.0 0.5]
    set pi [expr {acos(-1.0)}]
    list [near [dict get $values iout] [expr {1e-3 * (2.0 - 0.5 * $pi / 2.0) / $pi}] 1e-9] \
        [near [dict get $values g] [expr {1e-3 * ($pi - 1.0) / $pi / 2.0}] 1e-9] \
        [near [dict get $values c] [expr {1e-11 * 1e-3 * ($pi - 1.0) / $pi / 2.0}] 1e-20]
} -result {1 1 1}

test model-zero-drive {no drive leaves only the shunt, the capacitance and the floor} -body {
    set values [rectifier::model $known 0.0 1.2]
    list [near [dict get $values iout] -1.2e-12 1e-15] [near [dict get $values g] 3e-8 1e-15] \
        [near [dict get $values c] 4.5e-15 1e-21]
} -result {1 1 1}

test model-output-falls {more output voltage gives less current, in both orders} -body {
    set low [dict get [rectifier::model $known 1.4 0.5] iout]
    set high [dict get [rectifier::model $known 1.4 1.05] iout]
    list [expr {$low > $high}] [expr {$high < $low}] [expr {$high > 0}]
} -result {1 1 1}

test model-reverse {above the open-circuit voltage the current reverses and stays finite} -body {
    set results {}
    foreach amplitude {0.0 0.3 1.4} {
        foreach vout {1.5 2.0 3.0} {
            set iout [dict get [rectifier::model $known $amplitude $vout] iout]
            lappend results [expr {$iout == $iout && $iout <= 0 && $iout > -1e-3}]
        }
    }
    lsort -unique $results
} -result 1

test model-missing {a missing parameter fails} -body {
    rectifier::model [dict remove $known g_in] 1.0 0.5
} -returnCodes error -match glob -result {*g_in is missing*}

# FIT

test fit-recovers {the fit recovers known parameters from their own equations} -body {
    set fitted [rectifier::fit_points [synthetic $known]]
    set wrong {}
    dict for {name value} $known {
        set tolerance [expr {$name eq "g_shunt" ? 1e-9 : 0.01 * abs($value)}]
        if {![near [dict get $fitted $name] $value $tolerance]} {
            lappend wrong $name [dict get $fitted $name]
        }
    }
    list [dict keys $fitted] $wrong
} -result [list [rectifier::parameter_names] {}]

test fit-few-points {too few settled points fails} -body {
    rectifier::fit_points [lrange [synthetic $known] 0 9]
} -returnCodes error -match glob -result {*only 10 settled points*}

test nonnegative-clamps {a negative coefficient is held at zero} -body {
    # Unconstrained, these rows give 2 and -1; with the second held at zero the
    # first becomes 1.5
    set rows {{1 0 2} {1 1 1} {2 1 3}}
    lassign [rectifier::nonnegative $rows 2] coefficients
    list [near [lindex $coefficients 0] 1.5 1e-9] [lindex $coefficients 1]
} -result {1 0.0}

test nonnegative-exact {an exact positive solution is found} -body {
    set rows {{1 0 2} {0 1 3} {1 1 5}}
    lassign [rectifier::nonnegative $rows 2] coefficients cost
    list [near [lindex $coefficients 0] 2.0 1e-9] [near [lindex $coefficients 1] 3.0 1e-9] [near $cost 0.0 1e-9]
} -result {1 1 1}

# ERROR FIGURES

test errors-worst-both-orders {the larger error wins in either order} -body {
    set points [synthetic $known]
    set first [lindex $points 60]
    set second [lindex $points 70]
    set results {}
    foreach {a b} {1e-6 3e-6 3e-6 1e-6} {
        set moved [lreplace $points 60 60 [dict set first iout [expr {[dict get $first iout] + $a}]]]
        set moved [lreplace $moved 70 70 [dict set second iout [expr {[dict get $second iout] + $b}]]]
        set first [lindex $points 60]
        set second [lindex $points 70]
        lappend results [near [dict get [rectifier::errors $known $moved] iout_err_max_ua] 3.0 1e-6]
    }
    return $results
} -result {1 1}

test errors-power {a conductance error shows as input power} -body {
    set points [synthetic $known]
    set point [lindex $points 50]
    set amplitude [dict get $point amplitude]
    dict set point g [expr {[dict get $point g] + 1e-5}]
    set figures [rectifier::errors $known [lreplace $points 50 50 $point]]
    near [dict get $figures pin_err_max_uw] [expr {1e6 * 1e-5 * $amplitude * $amplitude / 2.0}] 1e-6
} -result 1

# SETTLING

test settle-still {three equal windows} -body {
    rectifier::settle 1.0 1.0 1.0 1.0
} -result 1.0

test settle-rising {a geometric rise is extrapolated to its limit} -body {
    near [rectifier::settle 1.0 1.5 1.75 2.0] 2.0 1e-12
} -result 1

test settle-falling {a geometric fall is extrapolated to its limit} -body {
    near [rectifier::settle 3.0 2.5 2.25 3.0] 2.0 1e-12
} -result 1

test settle-drift {a steady drift is not settled} -body {
    rectifier::settle 1.0 2.0 3.0 3.0
} -result {}

test settle-swing {windows that swing back are not settled} -body {
    list [rectifier::settle 1.0 2.0 1.5 2.0] [rectifier::settle 2.0 1.0 1.5 2.0]
} -result {{} {}}

# GRID READER

test read-good {a grid file in point order} -body {
    set rows [rectifier::read_grid [file join $cases rect_grid_good.txt] 2]
    list [llength $rows] [dict get [lindex $rows 1] vout] [dict get [lindex $rows 0] cos3]
} -result {2 0.5 4.9e-5}

test read-missing {missing file} -body {
    rectifier::read_grid [file join $cases no_such_grid.txt] 2
} -returnCodes error -match glob -result {*missing*}

test read-nan {nan field} -body {
    rectifier::read_grid [file join $cases rect_grid_nan.txt] 2
} -returnCodes error -match glob -result {*non-numeric iout3 'nan'*}

test read-ragged {row with a missing field} -body {
    rectifier::read_grid [file join $cases rect_grid_ragged.txt] 2
} -returnCodes error -match glob -result {*line 3 has 11 fields, expected 12*}

test read-no-column {missing column} -body {
    rectifier::read_grid [file join $cases rect_grid_no_column.txt] 2
} -returnCodes error -match glob -result {*no column cos3*}

test read-count {fewer points than simulated} -body {
    rectifier::read_grid [file join $cases rect_grid_good.txt] 3
} -returnCodes error -match glob -result {*holds 2 points, expected 3*}

test read-order {points out of order} -body {
    rectifier::read_grid [file join $cases rect_grid_swapped.txt] 2
} -returnCodes error -match glob -result {*point 1.0 where 0 belongs*}

# GRID DECK

test deck-instances {one instance with its own sources a point, windows of whole cycles} -body {
    set env(SIGNOFF_HEADER) [file join $cases vpair_ports.spice]
    set env(SIGNOFF_NETLIST) [file join $cases vpair_ports.spice]
    set deck [rectifier::grid_deck hp_rectifier {{1.4 1.05} {0.6 0.3}}]
    set period [expr {1.0 / 915e6}]
    list [regexp -all -line {^x[0-9]+ p[0-9]+ n[0-9]+ o[0-9]+ 0 hp_rectifier$} $deck] \
        [regexp -all -line {^vn1 n1 0 sin\(0 -0.3 } $deck] \
        [regexp -all -line {^meas tran } $deck] \
        [near [lindex [rectifier::windows] end] [expr {48 * $period}] 1e-15]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result {2 1 18 1}

test deck-cell {an unknown cell fails} -body {
    rectifier::grid_deck detector {{1.0 0.5}}
} -returnCodes error -match glob -result {*no grid bench for cell 'detector'*}

test deck-header {the deck needs the sign-off header} -body {
    rectifier::grid_deck lp_rectifier {{1.0 0.5}}
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

# COMPILED MODEL
# OpenVAF and ngspice must be present, so a missing tool fails here

test compiled-agrees {the Verilog-A module gives the Tcl equations} -body {
    set osdi [rectifier::compile [file join $scratch osdi]]
    set points {{1.43 1.05} {0.5 0.2} {2.0 0.3} {1.0 1.4} {0.9 0.0} {1e-4 1.2}}
    set wrong {}
    foreach point $points values [rectifier::model_run [file join $scratch model] $osdi $known $points] {
        set expected [rectifier::model $known {*}$point]
        foreach {name floor} {iout 1e-11 g 1e-10 c 1e-19} {
            set a [dict get $values $name]
            set b [dict get $expected $name]
            if {![near $a $b [expr {1e-5 * abs($b) + $floor}]]} {
                lappend wrong $point $name $a $b
            }
        }
    }
    return $wrong
} -result {}

test compiled-sign {a swapped output sign in the module would be caught} -body {
    set osdi [rectifier::compile [file join $scratch osdi]]
    set values [lindex [rectifier::model_run [file join $scratch sign] $osdi $known {{1.4 0.5}}] 0]
    list [expr {[dict get $values iout] > 1e-5}] [expr {[dict get $values g] > 1e-5}]
} -result {1 1}

cleanupTests
