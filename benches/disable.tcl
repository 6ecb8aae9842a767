source [file join [file dirname [info script]] .. tcl bench.tcl]

set folder $env(SIGNOFF_DIR)

# TIMING
# VOUT holds at 1.0 V, above the upper trip at every corner, until the detector has
# enabled the comparator and the comparator has closed the switch. It then falls at
# 10 mV/us to 0.75 V, the highest lower trip that the specification's trip window
# allows, and on at 0.12 mV/us, the rate of detector_trip, to 0.45 V. Near its trips
# the detector needs hundreds of microseconds to switch at ss_cold, so a faster fall
# carries VOUT far below the trip before EN falls.
set top 1.0
set knee 0.75
set floor 0.45
set hold 15e-6
set fast 1e4
set slow 120.0
set bend [expr {$hold + ($top - $knee) / $fast}]
set stop [expr {$bend + ($knee - $floor) / $slow}]
set overdrive 0.08

set text "* disable at low VOUT, detector and path_core\n"
append text [bench::header] \n
append text [string map [list @TOP@ $top @KNEE@ $knee @FLOOR@ $floor @HOLD@ $hold @BEND@ $bend @STOP@ $stop @OVER@ $overdrive] {
.param vtop=@TOP@ vknee=@KNEE@ vfloor=@FLOOR@ vover=@OVER@

* SUPPLY AND TESTER
* VRECT2 runs a fixed 80 mV above VOUT behind 1.5 kohm. The closed switch then carries
* about 35 uA with a drop near 30 mV, above the untrimmed turn-off threshold at every
* corner, so the comparator keeps it closed until EN falls.
vsupply supply 0 pwl(0 0 2u {vtop} @HOLD@ {vtop} @BEND@ {vknee} @STOP@ {vfloor})
rsupply supply vout 10
vtester tester 0 pwl(0 0 2u {vtop+vover} @HOLD@ {vtop+vover} @BEND@ {vknee+vover} @STOP@ {vfloor+vover})
rtester tester vrect2 1.5k
iref vout iref {iref}
vdis dis 0 0

* DETECTOR AND CORE
xdet vout dis en en_b 0 detector
xcore vrect2 vhp vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 0 path_core
vpath vhp vout 0
}]
append text [bench::trim_sources 0] \n
append text [string map [list @STOP@ $stop] {
.tran 5n @STOP@ 0 20n
.save v(vout) v(vrect2) v(en) v(xcore.vsw) i(vpath)
.control
run
set wr_singlescale
set wr_vecnames
wrdata disable.txt v(vout) v(vrect2) v(en) v(xcore.vsw) i(vpath)
echo "disable_done = 1"
.endc
.end
}]

spice::run [file join $folder run] $text disable_done
set data [wave::read [file join $folder run disable.txt]]
set time [dict get $data time]
set vout [dict get $data v(vout)]
set path [dict get $data i(vpath)]

# RELEASE
set opening [opening::find $time [dict get $data v(xcore.vsw)] [dict get $data v(en)] $vout $hold]
if {[dict get $opening opened_by] == 1} {
    error "the comparator opened the switch before EN fell, so the release was not tested"
}
if {![dict get $opening en_fell]} {
    error "EN never fell while VOUT went down to $floor V"
}
set t_en [dict get $opening t_en_fall]
set before [expr {$t_en - 0.1e-6}]
spice::emit [dict create \
    vout_en_fall_v [wave::at $time $vout $t_en] \
    path_ua [expr {1e6 * [wave::mean $time $path [expr {$before - 0.1e-6}] $before]}]]

if {![dict get $opening opened]} {
    set vsw [dict get $data v(xcore.vsw)]
    set late [expr {min($t_en + 1e-6, [lindex $time end])}]
    error "the switch never opened after EN fell: VSW [format %.3f [wave::at $time $vsw $late]] V\
           against VOUT [format %.3f [wave::at $time $vout $late]] V 1 us later"
}
spice::emit [dict create \
    release_ns [expr {1e9 * [dict get $opening en_to_open]}] \
    vout_open_v [wave::at $time $vout [dict get $opening t_open]]]
