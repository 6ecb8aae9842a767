source [file join [file dirname [info script]] .. tcl bench.tcl]

set folder $env(SIGNOFF_DIR)

# Settled starts at tt with the path closed
set starts {-16 {0.24 0.80} -13 {0.47 0.94} -10 {0.80 0.95} -8 {1.05 1.08} -5 {1.24 1.27}}

set code [dict get [bench::trim_search $folder fixture macro] code]

# One harvester run per power, all at once
set runs {}
foreach {dbm start} $starts {
    lassign $start vout0 vrect20
    lappend runs [list bench::settled [file join $folder [format "dbm%+d" $dbm]] $code \
        dbm $dbm vout0 $vout0 vrect20 $vrect20]
}
set results [bench::together $runs]

set figures [dict create code $code]
set peak {}
foreach {dbm start} $starts result $results {
    set pce [dict get $result pce_pct]
    dict set figures [format "pce_%s_pct" [bench::Label $dbm]] $pce
    if {$peak eq "" || $pce > $peak} {
        set peak $pce
    }
}
dict set figures peak_pct $peak
spice::emit $figures
