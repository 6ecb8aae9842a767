source [file join [file dirname [info script]] .. tcl bench.tcl]

# BELOW THE FLOOR
# The floor is searched here again, since benches share no results. The ramp runs at
# 10 mV/us: at 1 mV/us the open switch's own subthreshold leakage at ff_hot carried
# 3.5 pC over the 80 us below VOUT, with the switch open throughout.

set folder $env(SIGNOFF_DIR)
set search [bench::trim_search [file join $folder search] level 1.0]
set code [dict get $search code]
set floor [bench::comparator_floor [file join $folder floor]]
set floor_v [dict get $floor floor]
if {$floor_v eq ""} {
    puts stderr "below_floor: VOUT 1.0 V fails the floor's tests, so there is no floor"
    exit 1
}
set level [expr {$floor_v - 0.1}]

set ramp [bench::supply_ramp [file join $folder below] fall $code level $level hi 0.08 lo -0.08 rate 1e4]
set figures [bench::ramp_charges $ramp]
if {[dict exists $ramp mv]} {
    puts stderr [format "below_floor: the tester reads %.2f mV with %d edges" \
        [dict get $ramp mv] [dict get $ramp edges]]
} else {
    puts stderr "below_floor: the tester reads no threshold: [dict get $ramp message]"
}
dict set figures code $code
dict set figures floor_v $floor_v
dict set figures vout_v $level
foreach name {vsw_min vsw_max vsw_edges} {
    dict set figures [expr {$name eq "vsw_edges" ? $name : "${name}_v"}] [dict get $ramp $name]
}
spice::emit $figures
