source [file join [file dirname [info script]] .. tcl model.tcl]

set folder $env(SIGNOFF_DIR)

# TRANSISTOR THRESHOLDS
# The turn-off threshold of the extracted core at every code, on the tester's ramp
set measured [dict create]
for {set code -7} {$code <= 7} {incr code} {
    dict set measured $code [bench::threshold_mv [file join $folder core] fall $code]
}
set rise [bench::threshold_mv [file join $folder core] rise 0]

# MODEL COMPARATOR
# Fitted as in model_pce from codes 0 and +2, the first two ramps of the tester's
# search, with the hysteresis at code 0. The switch bench and the delay run at the
# code nearest the 10 mV target, as in model_pce, because the switch bench holds
# VRECT2 only 35 mV above VOUT, below the turn-on threshold of some codes.
set evaluations [list [list 0 [dict get $measured 0]] [list 2 [dict get $measured 2]]]
set nearest 0
dict for {code mv} $measured {
    if {abs($mv - $bench::target_mv) < abs([dict get $measured $nearest] - $bench::target_mv)} {
        set nearest $code
    }
}
set switch [model::switch_bench [file join $folder switch] $nearest]
set delay [model::delay_bench [file join $folder delay] $nearest [dict get $measured $nearest] \
    [bench::threshold_mv [file join $folder core] rise $nearest]]
set parameters [dict create \
    comparator [dict merge [model::fit_trim $evaluations] [dict create \
        hysteresis [model::fit_hysteresis [dict get $measured 0] $rise] \
        delay $delay i_supply [dict get $switch supply]]] \
    path_switch [model::fit_switch [dict get $switch points]]]

# BOTH AT EVERY CODE
set figures [dict create]
set worst 0.0
for {set code -7} {$code <= 7} {incr code} {
    set label [bench::Label $code]
    set model [model::threshold_mv [file join $folder model] $parameters fall $code $env(SIGNOFF_VDD)]
    dict set figures transistor_${label}_mv [dict get $measured $code]
    dict set figures model_${label}_mv $model
    set worst [expr {max($worst, abs($model - [dict get $measured $code]))}]
}
dict set figures largest_difference_mv $worst
dict for {name value} [dict get $parameters comparator] {
    dict set figures comparator_$name $value
}
spice::emit $figures
