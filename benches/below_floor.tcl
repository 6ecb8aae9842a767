source [file join [file dirname [info script]] .. tcl bench.tcl]

# BELOW THE FLOOR
# path_core alone with VOUT held 100 mV below the comparator's floor at this corner
# and EN high. The floor is searched here the same way as in comparator_supply
# (bench::comparator_floor), since benches share no results, and the code is the
# production trim search's at VOUT 1.0 V, the code that the part runs with. VRECT2 is
# ramped through the tester's 100 ohm at 1 mV/us from 80 mV above to 80 mV below
# VOUT. Prints the reverse charge (VHP back into VRECT2) and the forward charge over
# the ramp, the part of it that came before VSW first rose (carried by the closed
# switch; the rest leaks through the open one), and the range of VSW over the run.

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

set ramp [bench::supply_ramp [file join $folder below] fall $code level $level hi 0.08 lo -0.08]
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
