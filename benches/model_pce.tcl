source [file join [file dirname [info script]] .. tcl model.tcl]

set folder $env(SIGNOFF_DIR)
set dbm -8

# Starts of pce_m8 with the path closed and held open
set vout0 1.05
set vrect20 1.08
set open_start {vout0 0.836 vrect20 1.15}

# TRIM, LOW-POWER RECTIFIER AND DETECTOR
lassign [model::together [list \
    [list bench::trim_search [file join $folder trim]] \
    [list model::first_blocks $folder]]] search first
set code [dict get $search code]

# TRANSISTOR HARVESTER BESIDE THE REST OF THE FIT AND THE MODEL HARVESTER
lassign [model::together [list \
    [list model::timed bench::settled [file join $folder transistor] $code \
        dbm $dbm vout0 $vout0 vrect20 $vrect20] \
    [list model::fit_and_run $folder $search $first $env(SIGNOFF_VDD) \
        dbm $dbm vout0 $vout0 vrect20 $vrect20 iref $env(SIGNOFF_IREF) \
        open_start $open_start]]] transistor fitted

# FIGURES
set model_run [dict get $fitted run]
set transistor_run [dict get $transistor result]
set model_pct [dict get $model_run pce_pct]
set transistor_pct [dict get $transistor_run pce_pct]
set figures [dict create \
    pce_model_pct $model_pct \
    pce_transistor_pct $transistor_pct \
    error_pts [expr {abs($model_pct - $transistor_pct)}] \
    code $code \
    trimmed_mv [dict get $search trimmed_mv] \
    turn_on_mv [dict get $fitted turn_on_mv] \
    model_cpu_s [dict get $model_run cpu_s] \
    transistor_cpu_s [dict get $transistor cpu_s]]
foreach name {settle_pct vout_v vrect2_v vdrop_mv path_ua prf_uw en_v} {
    dict set figures model_$name [dict get $model_run $name]
    dict set figures transistor_$name [dict get $transistor_run $name]
}
foreach name {close vdpk_v lp_ua hp_ua} {
    dict set figures model_$name [dict get $model_run $name]
}
foreach name {pce_pct close en_v} {
    dict set figures model_open_$name [dict get $fitted open $name]
}
dict set figures transistor_vsw_edges [dict get $transistor_run vsw_edges]
dict for {name value} [model::flat [dict get $fitted parameters]] {
    dict set figures $name $value
}
spice::emit $figures
