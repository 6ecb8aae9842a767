source [file join [file dirname [info script]] .. tcl rectifier.tcl]

set folder $env(SIGNOFF_DIR)
set osdi [rectifier::compile [file join $folder osdi]]
set figures [dict create]

foreach cell {lp_rectifier hp_rectifier} {
    set prefix [lindex [split $cell _] 0]

    # GRID AND FIT
    set start [clock milliseconds]
    set data [rectifier::simulate [file join $folder $prefix grid] $cell]
    set simulated [clock milliseconds]
    set parameters [rectifier::fit_points [dict get $data points]]
    set fitted [clock milliseconds]

    dict for {name value} $parameters {
        dict set figures ${prefix}_$name $value
    }
    dict for {name value} [rectifier::errors $parameters [dict get $data points]] {
        dict set figures ${prefix}_$name $value
    }
    dict set figures ${prefix}_points [llength [dict get $data points]]
    dict set figures ${prefix}_dropped [llength [dict get $data dropped]]
    dict set figures ${prefix}_grid_s [expr {($simulated - $start) / 1000.0}]
    dict set figures ${prefix}_fit_s [expr {($fitted - $simulated) / 1000.0}]

    # CHECK POINTS
    # The first is the -8 dBm operating point of rect_fit; the compiled module runs
    # at every one against the transistors
    set checks [dict get $data checks]
    set points [lmap check $checks {list [dict get $check amplitude] [dict get $check vout]}]
    set compiled [rectifier::model_run [file join $folder $prefix model] $osdi $parameters $points]
    set iout_worst 0.0
    set pin_worst 0.0
    set c_worst 0.0
    set index 0
    foreach check $checks model $compiled {
        set iout_error [expr {100.0 * ([dict get $model iout] - [dict get $check iout]) / abs([dict get $check iout])}]
        set pin_error [expr {100.0 * ([dict get $model g] - [dict get $check g]) / abs([dict get $check g])}]
        set c_error [expr {1e15 * ([dict get $model c] - [dict get $check c])}]
        if {$index == 0} {
            dict set figures ${prefix}_op_iout_ua [expr {1e6 * [dict get $check iout]}]
            dict set figures ${prefix}_op_pin_uw [expr {1e6 * [dict get $check g] * [lindex $points 0 0] ** 2 / 2.0}]
            dict set figures ${prefix}_op_iout_err_pct $iout_error
            dict set figures ${prefix}_op_pin_err_pct $pin_error
            dict set figures ${prefix}_op_c_err_ff $c_error
        }
        set iout_worst [expr {max($iout_worst, abs($iout_error))}]
        set pin_worst [expr {max($pin_worst, abs($pin_error))}]
        set c_worst [expr {max($c_worst, abs($c_error))}]
        incr index
    }
    dict set figures ${prefix}_check_iout_err_pct $iout_worst
    dict set figures ${prefix}_check_pin_err_pct $pin_worst
    dict set figures ${prefix}_check_c_err_ff $c_worst
}

spice::emit $figures
