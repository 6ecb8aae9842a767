source [file join [file dirname [info script]] .. tcl bench.tcl]

set folder $env(SIGNOFF_DIR)

# HARVESTER START
# From 0 V at -8 dBm with DIS held low and code 0. Nothing sets the detector's state,
# so it must come up off and enable the path once, after VOUT passes its upper trip.
set stop 10e-6
set deck [bench::harvester_deck 0 dbm -8 vout0 0 vrect20 0 stop $stop start 0]
spice::run [file join $folder start] $deck harvest_done
set data [wave::read [file join $folder start harvest.txt]]
set time [dict get $data time]
set vout [dict get $data v(vout)]
set en [dict get $data v(xdut.en)]

# EN EDGES
set edges [bench::enable_edges $time $en $vout]
set figures [dict create en_edges [llength $edges] vout_end_v [lindex $vout end] \
    en_end_v [lindex $en end]]
set rise [lsearch -inline -index 1 $edges rise]
if {$rise eq ""} {
    spice::emit $figures
    error "EN never rose: edges $edges"
}
dict set figures en_rise_us [expr {1e6 * [lindex $rise 0]}]
dict set figures vout_en_v [lindex $rise 2]
spice::emit $figures
