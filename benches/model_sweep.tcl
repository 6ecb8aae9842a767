source [file join [file dirname [info script]] .. tcl model.tcl]
source [file join $model::root tcl records.tcl]

set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# FIT AT -8 dBm
# The same trim search, block benches and fit as model_pce, from the pce_m8 start
lassign [model::together [list \
    [list bench::trim_search [file join $folder trim]] \
    [list model::first_blocks $folder]]] search first
set code [dict get $search code]
set fitted [model::fit_and_run $folder $search $first $env(SIGNOFF_VDD) \
    dbm -8 vout0 1.05 vrect20 1.08 iref $env(SIGNOFF_IREF)]
set parameters [dict get $fitted parameters]
set figures [dict create code $code]

# MODEL SWEEP
# A point that does not settle is printed with its last PCE and settled 0
proc model_point {folder parameters code dbm} {
    set sub [file join $folder [format "sweep_%+d" $dbm]]
    try {
        set run [model::settled $sub $parameters $code dbm $dbm stop 40e-6 iref $::env(SIGNOFF_IREF)]
        list [dict get $run pce_pct] 1 [dict get $run cpu_s]
    } on error {message} {
        puts stderr "model_sweep: $dbm dBm: $message"
        set last [lindex [lsort [glob -nocomplain -directory $sub -type d run*]] end]
        if {$last eq ""} {
            error "no model run at $dbm dBm"
        }
        set data [wave::read [file join $last harvest.txt]]
        set result [model::figures $data $dbm 40e-6 0.0]
        list [dict get $result pce_pct] 0 0.0
    }
}

foreach dbm $records::powers {
    lassign [model_point $folder $parameters $code $dbm] pce settled cpu
    set label [bench::Label $dbm]
    dict set figures pce_${label}_pct $pce
    dict set figures settled_$label $settled
    dict set figures model_cpu_${label}_s $cpu
}

# TIME AGAINST THE TRANSISTORS
# At tt only: the transistor harvester at the powers of pce_sweep, each from its own
# settled start, against the model at the same points. CPU time of the ngspice runs.
if {$corner eq "tt"} {
    set starts {-16 {0.24 0.80} -13 {0.47 0.94} -10 {0.80 0.95} -8 {1.05 1.08} -5 {1.24 1.27}}
    set runs {}
    foreach {dbm start} $starts {
        lassign $start vout0 vrect20
        lappend runs [list model::timed bench::settled [file join $folder [format "transistor_%+d" $dbm]] \
            $code dbm $dbm vout0 $vout0 vrect20 $vrect20]
    }
    set results [model::together $runs]
    set transistor_s 0.0
    set model_s 0.0
    foreach {dbm start} $starts result $results {
        set label [bench::Label $dbm]
        dict set figures transistor_pce_${label}_pct [dict get $result result pce_pct]
        set transistor_s [expr {$transistor_s + [dict get $result cpu_s]}]
        set model_s [expr {$model_s + [dict get $figures model_cpu_${label}_s]}]
    }
    dict set figures transistor_cpu_s $transistor_s
    dict set figures model_cpu_s $model_s
    if {$model_s <= 0} {
        error "the model points at the pce_sweep powers took no measurable CPU time"
    }
    dict set figures time_ratio [expr {$transistor_s / $model_s}]
}

spice::emit $figures
