package require math::optimize
package require math::linearalgebra

namespace eval rectifier {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable frequency 915e6
    variable pi [expr {acos(-1.0)}]

    # GRID
    # Every level up to 0.1 V above the amplitude. Further above, the cross-coupled
    # pair latches at high VOUT and the point never settles, so the model leaves that
    # region to its reverse term.
    variable amplitudes {0.2 0.3 0.45 0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2}
    variable levels {0.0 0.15 0.3 0.45 0.6 0.75 0.9 1.05 1.2 1.35 1.5}
    variable reach 0.1

    # Off-grid points that the fit never sees, the first being the -8 dBm operating
    # point of rect_fit
    variable checks {
        lp_rectifier {{1.43 1.05} {0.9 0.25} {1.1 0.8} {1.3 0.55} {1.7 1.15} {2.1 1.4}}
        hp_rectifier {{1.43 1.08} {0.9 0.25} {1.1 0.8} {1.3 0.55} {1.7 1.15} {2.1 1.4}}
    }

    # SETTLING
    # The couplers charge through subthreshold devices at low drive, which takes a
    # hundred cycles or more. Three windows follow a fixed settling time, and a point
    # that is still moving geometrically is extrapolated from them.
    variable settle_cycles 24
    variable window_cycles 8
    variable step 5e-12
    variable settled_share 0.002
    variable largest_ratio 0.8

    variable columns {point amplitude vout iout1 iout2 iout3 sin1 sin2 sin3 cos1 cos2 cos3}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # MODEL PARAMETERS
    # The first eight shape the switch current and are searched; the next five scale
    # it and are solved for; the last three give the capacitance.
    variable shape_names {k_drive v_window v_gate v_soft k_vout v_drop v_reverse v_reverse_soft}
    variable scale_names {g_out g_reverse g_in g_shunt g_reverse_in}
    variable capacitance_names {c_in tau_in tau_vout}
    # The cost has local minima (at ff_hot the generic start ends with the softness at
    # its bound), so the search runs from several fixed starts and keeps the best.
    variable shape_starts {
        {1.0 0.5 0.4 0.04 0.0 0.0 0.9 0.07}
        {1.5 0.9 0.55 0.065 -0.4 -0.5 1.0 0.1}
        {1.2 0.3 0.4 0.05 0.0 0.0 0.9 0.1}
        {1.6 0.9 0.6 0.07 -0.4 -0.3 1.0 0.1}
    }
    variable shape_steps {0.1 0.2 0.05 0.02 0.2 0.1 0.1 0.03}
    variable restarts 2
    variable iterations 1500

    # Same constants as model/rectifier.va
    variable window_soft 0.01
    variable amplitude_floor 1e-6
    variable g_floor 1e-12

    # FIT WEIGHTS
    # Each error counts against 2% of its own size plus 15% of the largest at that
    # amplitude, so the small currents near the open-circuit voltage, where the
    # harvester runs, weigh about as much as the short-circuit end.
    variable tolerance 0.02
    variable row_share 0.15
    variable current_floor 1e-8
    variable conductance_floor 1e-7
}

source [file join $rectifier::root tcl spice.tcl]
source [file join $rectifier::root tcl wave.tcl]

proc rectifier::parameter_names {} {
    variable shape_names
    variable scale_names
    variable capacitance_names
    concat $shape_names $scale_names $capacitance_names
}

# GRID BENCH

proc rectifier::grid_points {} {
    variable amplitudes
    variable levels
    variable reach
    set points {}
    foreach amplitude $amplitudes {
        foreach vout $levels {
            if {$vout <= $amplitude + $reach + 1e-9} {
                lappend points [list $amplitude $vout]
            }
        }
    }
    return $points
}

proc rectifier::check_points {cell} {
    variable checks
    if {![dict exists $checks $cell]} {
        error "no check points for cell '$cell'"
    }
    dict get $checks $cell
}

proc rectifier::windows {} {
    variable frequency
    variable settle_cycles
    variable window_cycles
    set period [expr {1.0 / $frequency}]
    set times {}
    for {set i 0} {$i <= 3} {incr i} {
        lappend times [expr {($settle_cycles + $i * $window_cycles) * $period}]
    }
    return $times
}

proc rectifier::grid_deck {cell points} {
    variable frequency
    variable step
    variable columns
    if {$cell ni {lp_rectifier hp_rectifier}} {
        error "no grid bench for cell '$cell'"
    }
    if {[llength $points] == 0} {
        error "no grid points"
    }
    set times [windows]
    set stop [lindex $times end]

    set text "* $cell on a grid of amplitude and output voltage\n"
    append text [spice::header] \n

    # INSTANCES
    set saves {}
    set index 0
    foreach point $points {
        lassign $point amplitude vout
        set half [expr {0.5 * $amplitude}]
        append text "vp$index p$index 0 sin(0 $half $frequency)\n"
        append text "vn$index n$index 0 sin(0 [expr {-$half}] $frequency)\n"
        append text "vo$index o$index 0 $vout\n"
        append text "x$index p$index n$index o$index 0 $cell\n"
        lappend saves i(vp$index) i(vn$index) i(vo$index)
        incr index
    }

    # The source's corners put time points exactly on the window edges
    set corners {0 0}
    foreach time $times {
        lappend corners $time 0
    }
    append text "vwindow window 0 pwl($corners)\n"
    append text ".tran $step $stop 0 $step\n"
    append text ".save [join $saves]\n"

    # AVERAGES OVER WHOLE CYCLES
    # The differential current is half the difference of the two pin currents, so
    # its fundamental times the pin phasor gives the power of both sources.
    append text ".control\nrun\n"
    append text "let phase = 2 * pi * $frequency * time\n"
    append text "echo \"$columns\" > grid.txt\n"
    set index 0
    foreach point $points {
        lassign $point amplitude vout
        append text "let id = (i(vn$index) - i(vp$index)) / 2\n"
        append text "let ids = 2 * id * sin(phase)\n"
        append text "let idc = 2 * id * cos(phase)\n"
        set fields [list $index $amplitude $vout]
        foreach {quantity vector} [list out i(vo$index) sin ids cos idc] {
            foreach window {1 2 3} t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
                set name $quantity${window}_$index
                append text "meas tran $name avg $vector from=$t0 to=$t1\n"
                lappend fields "\$&$name"
            }
        }
        append text "echo \"$fields\" >> grid.txt\n"
        incr index
    }
    append text "echo \"grid_done = 1\"\n.endc\n.end\n"
    return $text
}

# GRID READER
# Rows come back as dicts keyed by column name, in the order of the points given

proc rectifier::read_grid {path count} {
    variable columns
    variable number
    set lines [wave::lines $path grid]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $columns {
        if {$name ni $names} {
            error "grid file $path has no column $name"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "grid file $path repeats a column name"
    }
    set width [llength $names]

    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "grid file $path line $line_number has [llength $fields] fields, expected $width"
        }
        set row [dict create]
        foreach name $names field $fields {
            if {![regexp $number $field]} {
                error "grid file $path line $line_number has a non-numeric $name '$field'"
            }
            dict set row $name [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $rows] != $count} {
        error "grid file $path holds [llength $rows] points, expected $count"
    }
    set index 0
    foreach row $rows {
        if {[dict get $row point] != $index} {
            error "grid file $path holds point [dict get $row point] where $index belongs"
        }
        incr index
    }
    return $rows
}

# SETTLED VALUES

# The value after the third window, or "" when the three windows neither agree nor
# approach a limit geometrically
proc rectifier::settle {first second third scale} {
    variable settled_share
    variable largest_ratio
    set early [expr {$second - $first}]
    set late [expr {$third - $second}]
    if {abs($late) <= $settled_share * $scale} {
        return $third
    }
    if {$early == 0 || $early * $late < 0} {
        return ""
    }
    set ratio [expr {$late / $early}]
    if {$ratio >= $largest_ratio} {
        return ""
    }
    expr {$third + $late * $ratio / (1.0 - $ratio)}
}

# Settled points as dicts of amplitude, vout, iout (A), g (S) and c (F). The scale
# of each quantity is its largest magnitude at the point's amplitude.
proc rectifier::settled_points {rows} {
    variable frequency
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    foreach row $rows {
        set amplitude [dict get $row amplitude]
        foreach quantity {out sin cos} {
            foreach window {1 2 3} {
                set value [expr {abs([dict get $row [Column $quantity $window]])}]
                if {![info exists largest($quantity,$amplitude)] || $value > $largest($quantity,$amplitude)} {
                    set largest($quantity,$amplitude) $value
                }
            }
        }
    }

    set points {}
    set dropped {}
    foreach row $rows {
        set amplitude [dict get $row amplitude]
        set vout [dict get $row vout]
        if {$amplitude <= 0} {
            error "grid point [dict get $row point] has amplitude $amplitude"
        }
        set values {}
        foreach quantity {out sin cos} {
            set value [settle {*}[lmap window {1 2 3} {dict get $row [Column $quantity $window]}] \
                [expr {$largest($quantity,$amplitude) + 1e-12}]]
            lappend values $value
        }
        if {"" in $values} {
            lappend dropped [list $amplitude $vout]
            continue
        }
        lassign $values iout in_phase quadrature
        lappend points [dict create amplitude $amplitude vout $vout iout $iout \
            g [expr {$in_phase / $amplitude}] c [expr {$quadrature / ($omega * $amplitude)}]]
    }
    return [list $points $dropped]
}

proc rectifier::Column {quantity window} {
    expr {$quantity eq "out" ? "iout$window" : "$quantity$window"}
}

# MODEL EQUATIONS
# The same equations as model/rectifier.va. Each pair of switches conducts over a
# window of half-angle theta around the peak of its swing a = k_drive * A, with a
# conductance set by the gate overdrive, in either direction.

proc rectifier::Softplus {x} {
    if {$x > 0} {
        return [expr {$x + log(1.0 + exp(-$x))}]
    }
    expr {log(1.0 + exp($x))}
}

# Switch current, switch input conductance and reverse term, all per unit of their scale
proc rectifier::shapes {shape amplitude vout} {
    variable window_soft
    variable amplitude_floor
    variable pi
    lassign $shape k_drive v_window v_gate v_soft k_vout v_drop v_reverse v_reverse_soft
    set amplitude [expr {sqrt($amplitude * $amplitude + $amplitude_floor * $amplitude_floor)}]
    set swing [expr {$k_drive * $amplitude}]

    # CONDUCTION ANGLE
    set opening [expr {$window_soft * [Softplus [expr {(1.0 - abs($v_window) / $swing) / $window_soft}]]}]
    if {$opening < 1e-30} {
        set theta 0.0
    } else {
        set theta [expr {2.0 * asin(min(1.0, sqrt($opening / 2.0)))}]
    }
    set sine [expr {sin($theta)}]
    set cosine [expr {cos($theta)}]

    # GATE OVERDRIVE
    set drive [expr {0.5 * ($swing + $k_vout * $vout)}]
    set overdrive [expr {$v_soft * [Softplus [expr {($drive - $v_gate) / $v_soft}]]}]

    # CURRENTS
    set bias [expr {$vout + $v_drop}]
    set output [expr {$overdrive * ($swing * $sine - $bias * $theta) / $pi}]
    set first [expr {$overdrive * ($swing * ($theta + $sine * $cosine) - 2.0 * $bias * $sine) / $pi}]
    set input [expr {$k_drive * $first / $amplitude}]
    set reverse [expr {$v_reverse_soft * [Softplus [expr {($vout - $v_reverse) / $v_reverse_soft}]] * $sine}]
    list $output $input $reverse $amplitude
}

proc rectifier::model {parameters amplitude vout} {
    foreach name [parameter_names] {
        if {![dict exists $parameters $name]} {
            error "model parameter $name is missing"
        }
        set $name [dict get $parameters $name]
    }
    set shape [lmap name $rectifier::shape_names {set $name}]
    lassign [shapes $shape $amplitude $vout] output input reverse floored
    set g_switch [expr {$g_in * $input}]
    dict create \
        iout [expr {$g_out * $output - $g_reverse * $reverse - $rectifier::g_floor * $vout}] \
        g [expr {$g_switch + $g_shunt - $g_reverse_in * $reverse / $floored}] \
        c [expr {$c_in + ($tau_in + $tau_vout * $vout) * $g_switch}]
}

# FIT

# Least squares with every coefficient at zero or above, by trying each subset of
# columns. Rows are lists of column values followed by the target.
proc rectifier::nonnegative {rows count} {
    lassign [Normal $rows $count] normal right total
    set best {}
    set best_cost {}
    for {set mask 1} {$mask < (1 << $count)} {incr mask} {
        set used {}
        for {set i 0} {$i < $count} {incr i} {
            if {$mask & (1 << $i)} {
                lappend used $i
            }
        }
        set matrix {}
        foreach i $used {
            lappend matrix [lmap j $used {lindex $normal $i $j}]
        }
        if {[catch {math::linearalgebra::solveGauss $matrix [lmap i $used {lindex $right $i}]} solution]} {
            continue
        }
        set negative 0
        foreach value $solution {
            if {!($value >= 0)} {
                set negative 1
            }
        }
        if {$negative} {
            continue
        }
        set coefficients [lrepeat $count 0.0]
        foreach i $used value $solution {
            lset coefficients $i $value
        }
        set cost [Quadratic $normal $right $total $coefficients]
        if {$best_cost eq "" || $cost < $best_cost} {
            set best $coefficients
            set best_cost $cost
        }
    }
    if {$best eq ""} {
        set best [lrepeat $count 0.0]
        set best_cost $total
    }
    list $best $best_cost
}

# Normal equations and the target's sum of squares
proc rectifier::Normal {rows count} {
    set normal [math::linearalgebra::mkMatrix $count $count 0.0]
    set right [math::linearalgebra::mkVector $count 0.0]
    set total 0.0
    foreach row $rows {
        set target [lindex $row end]
        set total [expr {$total + $target * $target}]
        for {set i 0} {$i < $count} {incr i} {
            set xi [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $xi * $target}]
            for {set j $i} {$j < $count} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $xi * [lindex $row $j]}]
            }
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            lset normal $i $j [lindex $normal $j $i]
        }
    }
    list $normal $right $total
}

# Sum of squared residuals from the normal equations
proc rectifier::Quadratic {normal right total coefficients} {
    set cost $total
    foreach ci $coefficients bi $right row $normal {
        set cost [expr {$cost - 2.0 * $ci * $bi}]
        foreach cj $coefficients nij $row {
            set cost [expr {$cost + $ci * $nij * $cj}]
        }
    }
    return $cost
}

# Weights of every point, from the largest magnitude at its amplitude
proc rectifier::weights {points} {
    variable tolerance
    variable row_share
    variable current_floor
    variable conductance_floor
    foreach point $points {
        set amplitude [dict get $point amplitude]
        foreach quantity {iout g} {
            set value [expr {abs([dict get $point $quantity])}]
            if {![info exists largest($quantity,$amplitude)] || $value > $largest($quantity,$amplitude)} {
                set largest($quantity,$amplitude) $value
            }
        }
    }
    set result {}
    foreach point $points {
        set amplitude [dict get $point amplitude]
        lappend result [list \
            [expr {$tolerance * (abs([dict get $point iout]) + $row_share * $largest(iout,$amplitude)) + $current_floor}] \
            [expr {$tolerance * (abs([dict get $point g]) + $row_share * $largest(g,$amplitude)) + $conductance_floor}]]
    }
    return $result
}

# Weighted cost of one shape, with the scales solved for; also sets the scales found
proc rectifier::Cost {points weights args} {
    variable last_scales
    lassign $args k_drive v_window v_gate v_soft k_vout v_drop v_reverse v_reverse_soft
    if {$k_drive < 0.3 || $v_soft < 0.005 || $v_reverse_soft < 0.005 || $v_soft > 0.5 || $v_reverse_soft > 0.5} {
        return 1e30
    }
    set output_rows {}
    set input_rows {}
    foreach point $points weight $weights {
        lassign $weight current_weight conductance_weight
        lassign [shapes $args [dict get $point amplitude] [dict get $point vout]] output input reverse floored
        lappend output_rows [list [expr {$output / $current_weight}] [expr {-$reverse / $current_weight}] \
            [expr {[dict get $point iout] / $current_weight}]]
        lappend input_rows [list [expr {$input / $conductance_weight}] [expr {1.0 / $conductance_weight}] \
            [expr {-$reverse / $floored / $conductance_weight}] [expr {[dict get $point g] / $conductance_weight}]]
    }
    lassign [nonnegative $output_rows 2] output_scales output_cost
    lassign [nonnegative $input_rows 3] input_scales input_cost
    set last_scales [concat $output_scales $input_scales]
    expr {$output_cost + $input_cost}
}

# Fitted parameters as a dict in the module's order
proc rectifier::fit_points {points} {
    variable shape_starts
    variable shape_steps
    variable restarts
    variable iterations
    variable last_scales
    variable scale_names
    variable shape_names
    if {[llength $points] < 20} {
        error "only [llength $points] settled points to fit"
    }
    set weights [weights $points]

    # SHAPE
    set best {}
    set best_cost {}
    foreach shape $shape_starts {
        for {set run 0} {$run < $restarts} {incr run} {
            set result [math::optimize::nelderMead [list rectifier::Cost $points $weights] $shape \
                -scale $shape_steps -ftol 1e-9 -maxiter $iterations]
            set shape [dict get $result x]
        }
        set cost [Cost $points $weights {*}$shape]
        if {$best_cost eq "" || $cost < $best_cost} {
            set best $shape
            set best_cost $cost
        }
    }
    set shape $best
    Cost $points $weights {*}$shape
    set scales [lrange $last_scales 0 end]
    lassign $scales g_out g_reverse g_in g_shunt g_reverse_in

    set parameters [dict create]
    foreach name $shape_names value $shape {
        dict set parameters $name $value
    }
    dict set parameters v_window [expr {abs([dict get $parameters v_window])}]
    foreach name {g_out g_reverse g_in g_shunt g_reverse_in} value $scales {
        dict set parameters $name $value
    }

    # CAPACITANCE
    # Straight least squares against 2% of each point's own value
    set rows {}
    foreach point $points {
        lassign [shapes $shape [dict get $point amplitude] [dict get $point vout]] output input
        set g_switch [expr {$g_in * $input}]
        set weight [expr {0.02 * abs([dict get $point c]) + 1e-17}]
        lappend rows [list [expr {1.0 / $weight}] [expr {$g_switch / $weight}] \
            [expr {$g_switch * [dict get $point vout] / $weight}] [expr {[dict get $point c] / $weight}]]
    }
    lassign [Linear $rows 3] capacitance
    foreach name {c_in tau_in tau_vout} value $capacitance {
        dict set parameters $name $value
    }
    set ordered [dict create]
    foreach name [parameter_names] {
        dict set ordered $name [dict get $parameters $name]
    }
    return $ordered
}

proc rectifier::Linear {rows count} {
    lassign [Normal $rows $count] normal right
    list [math::linearalgebra::solveGauss $normal $right]
}

# ERROR FIGURES
# Largest errors over the points, as a share of the largest magnitude at the same
# amplitude but no less than 1 uA or 1 uW, so the rows below -20 dBm, which carry
# nanoamperes, do not dominate; the same in uA and uW, and the capacitance in fF

proc rectifier::errors {parameters points} {
    foreach point $points {
        set amplitude [dict get $point amplitude]
        set power [expr {[dict get $point g] * $amplitude * $amplitude / 2.0}]
        foreach {quantity value floor} [list iout [dict get $point iout] 1e-6 power $power 1e-6] {
            if {![info exists largest($quantity,$amplitude)]} {
                set largest($quantity,$amplitude) $floor
            }
            set largest($quantity,$amplitude) [expr {max($largest($quantity,$amplitude), abs($value))}]
        }
    }
    set figures [dict create iout_err_max_pct 0.0 pin_err_max_pct 0.0 iout_err_max_ua 0.0 \
        pin_err_max_uw 0.0 c_err_max_ff 0.0]
    foreach point $points {
        set amplitude [dict get $point amplitude]
        set predicted [model $parameters $amplitude [dict get $point vout]]
        set current [expr {abs([dict get $predicted iout] - [dict get $point iout])}]
        set power [expr {abs([dict get $predicted g] - [dict get $point g]) * $amplitude * $amplitude / 2.0}]
        foreach {name value} [list \
                iout_err_max_pct [expr {100.0 * $current / $largest(iout,$amplitude)}] \
                pin_err_max_pct [expr {100.0 * $power / $largest(power,$amplitude)}] \
                iout_err_max_ua [expr {1e6 * $current}] \
                pin_err_max_uw [expr {1e6 * $power}] \
                c_err_max_ff [expr {1e15 * abs([dict get $predicted c] - [dict get $point c])}]] {
            dict set figures $name [expr {max([dict get $figures $name], $value)}]
        }
    }
    return $figures
}

# Errors at one point relative to its own value, in % and fF
proc rectifier::point_errors {parameters point} {
    set amplitude [dict get $point amplitude]
    set predicted [model $parameters $amplitude [dict get $point vout]]
    set iout [dict get $point iout]
    set g [dict get $point g]
    dict create \
        iout_err_pct [expr {100.0 * ([dict get $predicted iout] - $iout) / abs($iout)}] \
        pin_err_pct [expr {100.0 * ([dict get $predicted g] - $g) / abs($g)}] \
        c_err_ff [expr {1e15 * ([dict get $predicted c] - [dict get $point c])}]
}

# RUNS

proc rectifier::simulate {folder cell} {
    set grid [grid_points]
    set checks [check_points $cell]
    set points [concat $grid $checks]
    spice::run $folder [grid_deck $cell $points] grid_done
    set rows [read_grid [file join $folder grid.txt] [llength $points]]
    lassign [settled_points [lrange $rows 0 [llength $grid]-1]] fitted dropped
    lassign [settled_points [lrange $rows [llength $grid] end]] checked unsettled
    if {[llength $unsettled]} {
        error "check points did not settle: $unsettled"
    }
    # Points still drifting after the third window are left out. They are the
    # subthreshold rows at 0.45 and 0.6 V, which carry a few microamperes at most.
    if {[llength $dropped] > [llength $grid] / 5} {
        error "[llength $dropped] of [llength $grid] grid points did not settle: $dropped"
    }
    dict create points $fitted dropped $dropped checks $checked
}

# Parameters of the module for one rectifier at the current corner
proc rectifier::fit {folder cell} {
    dict get [report $folder $cell] parameters
}

# Parameters, grid and error figures
proc rectifier::report {folder cell} {
    set data [simulate $folder $cell]
    set parameters [fit_points [dict get $data points]]
    set figures [errors $parameters [dict get $data points]]
    dict set figures dropped_points [llength [dict get $data dropped]]
    dict set figures fitted_points [llength [dict get $data points]]
    set index 0
    foreach point [dict get $data checks] {
        dict for {name value} [point_errors $parameters $point] {
            dict set figures [expr {$index == 0 ? "op_$name" : "check${index}_$name"}] $value
        }
        incr index
    }
    dict create parameters $parameters figures $figures points [dict get $data points] \
        checks [dict get $data checks]
}

# COMPILED MODEL
# The module from model/rectifier.va, compiled with OpenVAF and run in ngspice at
# the given points, with the pin phasor on the real axis

proc rectifier::compile {folder} {
    variable root
    if {[auto_execok openvaf] eq ""} {
        error "openvaf is not on the PATH"
    }
    file mkdir $folder
    set osdi [file join [file normalize $folder] rectifier.osdi]
    file delete -force $osdi
    if {[catch {exec openvaf [file join $root model rectifier.va] -o $osdi 2>@1} message]} {
        error "openvaf failed: $message"
    }
    if {![file isfile $osdi]} {
        error "openvaf wrote no $osdi"
    }
    return $osdi
}

proc rectifier::model_deck {osdi parameters points} {
    set text "* compiled rectifier model at [llength $points] points\n"
    append text ".control\npre_osdi $osdi\n.endc\n"
    set cards {}
    foreach name [parameter_names] {
        if {![dict exists $parameters $name]} {
            error "model parameter $name is missing"
        }
        lappend cards "$name=[dict get $parameters $name]"
    }
    append text ".model harvest_rectifier rectifier [join $cards]\n"
    set index 0
    foreach point $points {
        lassign $point amplitude vout
        append text "vpr$index pr$index 0 [expr {0.5 * $amplitude}]\n"
        append text "vpi$index pi$index 0 0\n"
        append text "vnr$index nr$index 0 [expr {-0.5 * $amplitude}]\n"
        append text "vni$index ni$index 0 0\n"
        append text "vo$index o$index 0 $vout\n"
        append text "n$index pr$index pi$index nr$index ni$index o$index 0 harvest_rectifier\n"
        incr index
    }
    append text ".control\nop\n"
    for {set index 0} {$index < [llength $points]} {incr index} {
        append text "let iout_$index = i(vo$index)\n"
        append text "let ire_$index = -i(vpr$index)\n"
        append text "let iim_$index = -i(vpi$index)\n"
        foreach name [list iout_$index ire_$index iim_$index] {
            append text "echo \"$name = \$&$name\"\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Output current, conductance and capacitance of the compiled model, as dicts
proc rectifier::model_run {folder osdi parameters points} {
    variable frequency
    variable pi
    set names {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lappend names iout_$index ire_$index iim_$index
    }
    set figures [spice::run $folder [model_deck $osdi $parameters $points] $names]
    set result {}
    set index 0
    foreach point $points {
        set amplitude [lindex $point 0]
        lappend result [dict create \
            iout [dict get $figures iout_$index] \
            g [expr {[dict get $figures ire_$index] / $amplitude}] \
            c [expr {[dict get $figures iim_$index] / (2.0 * $pi * $frequency * $amplitude)}]]
        incr index
    }
    return $result
}
