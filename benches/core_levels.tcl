source [file join [file dirname [info script]] .. tcl bench.tcl]

set folder $env(SIGNOFF_DIR)

# LOWER TRIP OF THE DETECTOR
# The detector's own trip bench at this corner, so the level follows the detector
set handle [open [file join $bench::root benches detector_trip.sp]]
set lines [split [read $handle] \n]
close $handle
set deck [lindex $lines 0]\n[bench::header][join [lrange $lines 1 end] \n]
set trip [dict get [spice::run [file join $folder trip] $deck trip_down_v] trip_down_v]

# TRIM AT 1.0 V
set search [bench::trim_search [file join $folder search] level 1.0]
set code [dict get $search code]
set figures [dict create code $code trimmed_mv [dict get $search trimmed_mv] \
    untrimmed_mv [dict get $search untrimmed_mv] trip_down_v $trip]

# THRESHOLD AND STEP AT EACH LEVEL
# A level at which a ramp makes no clean edge is printed as not working, and the
# other levels are still measured. The ramps at 1.0 V repeat codes of the search.
foreach {name level} [list 1p0 1.0 trip $trip 1p45 1.45] {
    set sub [file join $folder at_$name]
    set codes {}
    foreach k [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {$k >= $trim::lowest && $k <= $trim::highest} {
            lappend codes $k
        }
    }
    try {
        set off [dict create]
        foreach k $codes {
            dict set off $k [bench::threshold_mv $sub fall $k level $level]
        }
        set steps {}
        foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
            lappend steps [expr {[dict get $off $high] - [dict get $off $low]}]
        }
        dict set figures works_$name 1
        dict set figures off_${name}_mv [dict get $off $code]
        dict set figures step_${name}_mv [tcl::mathfunc::max {*}$steps]
        dict set figures step_${name}_min_mv [tcl::mathfunc::min {*}$steps]
    } on error {message} {
        puts stderr "core_levels: no threshold at VOUT $level V: $message"
        dict set figures works_$name 0
    }
}

spice::emit $figures
