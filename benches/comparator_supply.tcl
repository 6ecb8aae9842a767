source [file join [file dirname [info script]] .. tcl bench.tcl]

# THE COMPARATOR OVER ITS SUPPLY
# A level that gives no reading leaves its figure out, so its row fails with no figure.

set folder $env(SIGNOFF_DIR)
set figures [dict create]

# TRIM AT 1.0 V
set search [bench::trim_search [file join $folder search] level 1.0]
set code [dict get $search code]
dict set figures code $code
dict set figures trimmed_mv [dict get $search trimmed_mv]

# FLOOR
set floor [bench::comparator_floor [file join $folder floor]]
set floor_v [dict get $floor floor]
foreach code_ref {-7 0 7} label {m7 0 p7} {
    dict set figures ref_${label}_mv [dict get $floor references $code_ref]
}
dict set figures floor_levels [llength [dict get $floor tried]]
if {$floor_v eq ""} {
    puts stderr "comparator_supply: VOUT 1.0 V fails the floor's tests, so there is no floor"
    set levels {0.8 1.0 1.2 1.5}
} else {
    dict set figures floor_v $floor_v
    set levels [list $floor_v 0.8 1.0 1.2 1.5]
}

# TURN-OFF THRESHOLD AND VSW EDGES AT EACH LEVEL
set ramps [dict create]
foreach level $levels name [expr {$floor_v eq "" ? {0p8 1p0 1p2 1p5} : {floor 0p8 1p0 1p2 1p5}}] {
    set ramp [bench::supply_ramp [file join $folder at_$name] fall $code \
        level $level hi 0.10 lo -0.04]
    dict set ramps $name $ramp
    dict set figures edges_$name [dict get $ramp vsw_edges]
    if {[dict exists $ramp mv]} {
        dict set figures off_${name}_mv [dict get $ramp mv]
    } else {
        puts stderr "comparator_supply: no turn-off threshold at VOUT $level V: [dict get $ramp message]"
    }
}
set summary [bench::supply_summary $ramps]
dict for {name value} $summary {
    dict set figures $name $value
}

# DELAYS AT THE FLOOR AND AT 1.5 V
# The turn-on threshold at the code on a rising ramp from 20 mV below the turn-off
# threshold; the turn-off step starts 10 mV above it and the return goes to 20 mV
# above it.
foreach name {floor 1p5} {
    if {![dict exists $ramps $name] || ![dict exists $ramps $name mv]} {
        continue
    }
    set level [dict get $ramps $name setup level]
    set off [dict get $ramps $name mv]
    set rise [bench::supply_ramp [file join $folder at_$name] rise $code \
        level $level hi 0.10 lo [expr {1e-3 * $off - 0.02}]]
    if {![dict exists $rise mv]} {
        puts stderr "comparator_supply: no turn-on threshold at VOUT $level V: [dict get $rise message]"
        continue
    }
    set on [dict get $rise mv]
    dict set figures on_${name}_mv $on
    try {
        set delays [bench::turn_delays [file join $folder delay_$name] $code $off $on level $level]
        dict set figures turnoff_${name}_ns [dict get $delays turnoff_ns]
        dict set figures turnon_${name}_ns [dict get $delays turnon_ns]
    } on error {message} {
        if {![bench::Unswitched $message]} {
            error $message
        }
        puts stderr "comparator_supply: the switch did not move in the delay run at VOUT $level V: $message"
    }
}

spice::emit $figures
