source [file join [file dirname [info script]] .. tcl bench.tcl]

set dbm [lindex $argv 0]
set folder $env(SIGNOFF_DIR)

# Settled starts at tt, from harvester runs with the path closed (on) and held open (off)
set starts {
    -16 {on {0.24 0.80} off {0.22 0.79}}
    -13 {on {0.47 0.94} off {0.45 0.93}}
    -8  {on {1.05 1.08} off {0.88 1.15}}
    -5  {on {1.24 1.27} off {1.08 1.30}}
}

# TRIM
# The tester's search on the whole macro through its pins
set search [bench::trim_search $folder fixture macro]
set code [dict get $search code]
set figures [dict create code $code trimmed_mv [dict get $search trimmed_mv] \
    untrimmed_mv [dict get $search untrimmed_mv]]

# PATH CLOSED AT THE START
lassign [dict get $starts $dbm on] vout0 vrect20
set runs [list [list bench::settled [file join $folder on] $code dbm $dbm \
    vout0 $vout0 vrect20 $vrect20 vpair 1]]

# PATH OPEN AT THE START
# DIS holds the path open while VOUT rises from below its low-power-path value, then
# lets go, so the detector must trip from there on its own. The comparator's start-up
# hold keeps the switch open for about 4 us after EN rises, so this run lasts 10 us;
# at -8 dBm (ss_cold, ff_hot) and -5 dBm (ss_cold) its last windows settled within
# 0.005% on the schematic.
# Both starts run at once.
if {$dbm in {-8 -5}} {
    lassign [dict get $starts $dbm off] vout0 vrect20
    lappend runs [list bench::harvest [file join $folder off] $code dbm $dbm \
        vout0 [expr {0.95 * $vout0}] vrect20 $vrect20 dis_until 1e-6 stop 10e-6]
}
set results [bench::together $runs]

set on [lindex $results 0]
dict for {name value} $on {
    dict set figures $name $value
}
if {[llength $results] > 1} {
    set off [lindex $results 1]
    foreach name {pce_pct settle_pct vout_v vsw_edges en_v} {
        dict set figures ${name}_off [dict get $off $name]
    }
    if {[dict get $off settle_pct] > 0.2} {
        spice::emit $figures
        error "start with the path open did not settle: [format %.3f [dict get $off settle_pct]]%"
    }
    dict set figures pce_pct [expr {min([dict get $on pce_pct], [dict get $off pce_pct])}]
}

spice::emit $figures
