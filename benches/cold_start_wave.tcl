source [file join [file dirname [info script]] .. tcl bench.tcl]

set folder $env(SIGNOFF_DIR)

# The cold start of cold_start.sp through the harvester deck, which writes the
# waveforms that the datasheet plots. DIS follows VOUT for the whole run.
set stop 4e-6
set deck [bench::harvester_deck 0 dbm -13 vout0 0 vrect20 0 dis_until $stop stop $stop start 0]
spice::run $folder $deck harvest_done

set data [wave::read [file join $folder harvest.txt]]
set time [dict get $data time]
set vout [dict get $data v(vout)]
set crossing {}
foreach edge [wave::crossings $time $vout 0.2] {
    if {[lindex $edge 1] eq "rise"} {
        set crossing [lindex $edge 0]
        break
    }
}
if {$crossing eq ""} {
    error "VOUT never rose through 0.2 V"
}
spice::emit [dict create t_cross_us [expr {1e6 * $crossing}] \
    vout_end_v [wave::at $time $vout $stop]]
