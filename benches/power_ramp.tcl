source [file join [file dirname [info script]] .. tcl bench.tcl]

set folder $env(SIGNOFF_DIR)

# PROFILE
# With the path closed VOUT settles with about 2 us, so at 0.32 dB/us it trails the
# input by about 0.6 dB, while the comparator's band spans several dB of input.
set profile {{0 -13} {6e-6 -13} {31e-6 -5} {35e-6 -5} {60e-6 -13} {66e-6 -13}}
set start 6e-6
set turn 33e-6
set stop 66e-6
set floor 0.1e-6

# TRIM
set search [bench::trim_search $folder fixture macro]
set code [dict get $search code]

# HARVESTER
set text "* power ramp from -13 to -5 dBm and back, code $code\n"
append text [bench::header] \n
append text ".include $bench::root/spice/aldharvest.spice\n"
append text ".include $bench::root/benches/board.spice\n"
append text "venvelope envelope 0 pwl([join [ramp::envelope $profile 0.1e-6]])\n"
append text "bs src 0 v = v(envelope) * sin(2 * 3.14159265358979 * 915e6 * time)\n"
append text [string map [list @STOP@ $stop] {
rs src s1 50
xboard s1 rfp rfn board
xdut rfp rfn vout vhp vrect2 iref trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 dis 0 aldharvest
vpath vhp vout 0
iref vout iref {iref}
vdis dis 0 0
rload vout 0 15k
cload vout 0 100p

* The output is interpolated to 0.5 ns, which leaves the solution alone and keeps the
* waveform file near 130k rows.
.ic v(vout)=0 v(vrect2)=0
.options interp
.tran 0.5n @STOP@ 0 25p uic
.save v(vout) v(vrect2) v(xdut.xcore.vsw) v(xdut.en) i(vpath)
.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vout) v(vrect2) v(xdut.xcore.vsw) v(xdut.en) i(vpath)
echo "ramp_done = 1"
.endc
.end
}]
append text [bench::trim_sources $code] \n
spice::run [file join $folder ramp] $text ramp_done

set data [wave::read [file join $folder ramp ramp.txt]]
set time [dict get $data time]
set vout [dict get $data v(vout)]
set vrect2 [dict get $data v(vrect2)]
set vsw [dict get $data v(xdut.xcore.vsw)]
set en [dict get $data v(xdut.en)]
set path [dict get $data i(vpath)]
set half [bench::halves $vout]

# EDGES EACH WAY
# Up runs from the start of the rise to the middle of the -5 dBm hold, down from there
# to the end. VSW falling through VOUT/2 closes the switch.
set en_edges [wave::crossings $time $en $half]
set vsw_edges [wave::crossings $time $vsw $half]
set en_up [ramp::count $en_edges $start $turn]
set en_down [ramp::count $en_edges $turn $stop]
set vsw_up [ramp::count $vsw_edges $start $turn]
set vsw_down [ramp::count $vsw_edges $turn $stop]
set chatter [ramp::chatter $vsw_up $vsw_down]

set early [ramp::count $en_edges 0 $start]
set figures [dict create code $code \
    en_edges_start [expr {[dict get $early rise] + [dict get $early fall]}] \
    en_rise_up [dict get $en_up rise] en_fall_up [dict get $en_up fall] \
    en_rise_down [dict get $en_down rise] en_fall_down [dict get $en_down fall] \
    vsw_close_up [dict get $vsw_up fall] vsw_open_up [dict get $vsw_up rise] \
    vsw_open_down [dict get $vsw_down rise] vsw_close_down [dict get $vsw_down fall] \
    vsw_chatter_edges $chatter]

# Input power and VOUT at the first edge of each kind
foreach {name found direction} [list en_up $en_up rise en_down $en_down fall \
        close_up $vsw_up fall open_down $vsw_down rise] {
    set t [dict get $found first_$direction]
    if {$t ne ""} {
        dict set figures ${name}_dbm [ramp::dbm_at $profile $t]
        dict set figures ${name}_vout_v [wave::at $time $vout $t]
    }
}

# REVERSE PULSES
set pulses [ramp::pulses $time $path $start $stop $floor]
set peak 0.0
set charge 0.0
set largest 0.0
foreach pulse $pulses {
    set peak [expr {max($peak, [dict get $pulse peak])}]
    set largest [expr {max($largest, [dict get $pulse charge])}]
    set charge [expr {$charge + [dict get $pulse charge]}]
}
dict set figures reverse_pulses [llength $pulses]
dict set figures reverse_peak_ua [expr {1e6 * $peak}]
dict set figures reverse_pulse_pc [expr {1e12 * $largest}]
dict set figures reverse_total_pc [expr {1e12 * $charge}]
spice::emit $figures

# TABLE AGAINST INPUT POWER
# Means over 1 us windows, written beside the run for the notes
set handle [open [file join $folder ramp table.csv] w]
puts $handle "t_us,dbm,en_v,vsw_v,vout_v,vrect2_v,path_ua"
set last [lindex $time end]
for {set t [lindex $time 0]} {$t < $last - 0.5e-6} {set t [expr {$t + 1e-6}]} {
    set t1 [expr {min($t + 1e-6, $last)}]
    set middle [expr {0.5 * ($t + $t1)}]
    puts $handle [format "%.1f,%.2f,%.3f,%.3f,%.3f,%.3f,%.2f" [expr {1e6 * $middle}] \
        [ramp::dbm_at $profile $middle] [wave::mean $time $en $t $t1] \
        [wave::mean $time $vsw $t $t1] [wave::mean $time $vout $t $t1] \
        [wave::mean $time $vrect2 $t $t1] [expr {1e6 * [wave::mean $time $path $t $t1]}]]
}
close $handle
foreach pulse $pulses {
    puts [format "* reverse pulse at %.3f us (%.2f dBm): %.3f uA peak, %.4f pC" \
        [expr {1e6 * [dict get $pulse start]}] [ramp::dbm_at $profile [dict get $pulse start]] \
        [expr {1e6 * [dict get $pulse peak]}] [expr {1e12 * [dict get $pulse charge]}]]
}
