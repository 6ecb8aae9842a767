source [file join [file dirname [info script]] .. tcl bench.tcl]

set folder $env(SIGNOFF_DIR)

# TRIM
set search [bench::trim_search $folder fixture macro]
set code [dict get $search code]

# SETTLE AT -5 dBm
set settled [bench::settled [file join $folder settle] $code dbm -5 vout0 1.24 vrect20 1.27]

# STEP TO -13 dBm
# One microsecond before the step, with 0.5 us ahead to let the restart fade. The run
# goes on for 8 us after the step to show whether the comparator or the detector ever
# opens the switch. The locked figures keep their 1 us windows.
set step_at 1.5e-6
set window_end [expr {$step_at + 1e-6}]
set stop [expr {$step_at + 8e-6}]
set deck [bench::harvester_deck $code dbm -5 step_dbm -13 step_at $step_at \
    vout0 [dict get $settled vout_v] vrect20 [dict get $settled vrect2_v] \
    stop $stop start [expr {$step_at - 1.05e-6}] vpair 1]
set run [spice::run [file join $folder step] $deck {harvest_done vpair_max_v}]
set data [wave::read [file join $folder step harvest.txt]]
set time [dict get $data time]
set path [dict get $data i(vpath)]

set before [bench::charges $time $path [expr {$step_at - 1e-6}] $step_at]
set after [bench::charges $time $path $step_at $window_end]
set long [bench::charges $time $path $step_at $stop]
set forward [dict get $before forward]
if {$forward <= 0} {
    error "no forward charge through the path before the step"
}

# Turn-off delay: from the step to VSW rising through VOUT/2. While the path still
# carries forward current the switch rightly stays closed, and no delay is printed.
set delay_ns -1
set vsw [dict get $data v(xdut.xcore.vsw)]
set vout [dict get $data v(vout)]
foreach edge [wave::crossings $time $vsw [bench::halves $vout]] {
    lassign $edge t direction
    if {$t > $step_at && $t <= $window_end && $direction eq "rise"} {
        set delay_ns [expr {1e9 * ($t - $step_at)}]
        break
    }
}

set reverse {}
foreach value $path {
    lappend reverse [expr {-$value}]
}
set peak [expr {max(0.0, [wave::largest $time $reverse $step_at $window_end])}]
set peak_long [expr {max(0.0, [wave::largest $time $reverse $step_at $stop])}]

# OPENING OVER THE WHOLE RUN
set opening [opening::find $time $vsw [dict get $data v(xdut.en)] $vout $step_at]

set figures [dict create \
    reverse_pct [expr {100.0 * [dict get $after reverse] / $forward}] \
    q_forward_pc [expr {1e12 * $forward}] \
    q_reverse_pc [expr {1e12 * [dict get $after reverse]}] \
    i_reverse_peak_ua [expr {1e6 * $peak}] \
    vpair_max_v [dict get $run vpair_max_v] \
    code $code \
    settle_pct [dict get $settled settle_pct] \
    switch_opened [expr {$delay_ns >= 0}] \
    reverse_long_pct [expr {100.0 * [dict get $long reverse] / $forward}] \
    q_reverse_long_pc [expr {1e12 * [dict get $long reverse]}] \
    i_reverse_peak_long_ua [expr {1e6 * $peak_long}] \
    switch_opened_long [dict get $opening opened] \
    opened_by [dict get $opening opened_by] \
    en_fell [dict get $opening en_fell] \
    vsw_edges_long [wave::edges $time $vsw [bench::halves $vout] $step_at $stop] \
    vout_end_v [wave::mean $time $vout [expr {$stop - [bench::window]}] $stop] \
    path_end_ua [expr {1e6 * [wave::mean $time $path [expr {$stop - [bench::window]}] $stop]}]]
if {$delay_ns >= 0} {
    dict set figures t_off_ns $delay_ns
}
if {[dict get $opening opened]} {
    dict set figures t_open_us [expr {1e6 * ([dict get $opening t_open] - $step_at)}]
}
if {[dict get $opening en_fell]} {
    dict set figures t_en_fall_us [expr {1e6 * ([dict get $opening t_en_fall] - $step_at)}]
    dict set figures vout_en_fall_v [wave::at $time $vout [dict get $opening t_en_fall]]
}
if {[dict get $opening en_to_open] ne ""} {
    dict set figures en_to_open_ns [expr {1e9 * [dict get $opening en_to_open]}]
}
spice::emit $figures
