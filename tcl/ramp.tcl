namespace eval ramp {}

# INPUT POWER PROFILE
# A profile is a list of {time dBm} corners joined by straight lines in dBm.

proc ramp::Check {profile} {
    if {[llength $profile] < 2} {
        error "power profile needs at least two corners"
    }
    set previous {}
    foreach corner $profile {
        if {[llength $corner] != 2} {
            error "power profile corner '$corner' is not a time and a power"
        }
        lassign $corner t dbm
        if {![string is double -strict $t] || ![string is double -strict $dbm]} {
            error "power profile corner '$corner' holds something that is not a number"
        }
        if {$previous ne "" && $t <= $previous} {
            error "power profile times do not increase at $t"
        }
        set previous $t
    }
}

proc ramp::dbm_at {profile t} {
    Check $profile
    set times {}
    set powers {}
    foreach corner $profile {
        lappend times [lindex $corner 0]
        lappend powers [lindex $corner 1]
    }
    wave::at $times $powers $t
}

# Peak of the open-circuit source, sampled every step and at every corner, for a PWL
# envelope that is straight in dBm to well within the sampling
proc ramp::envelope {profile step} {
    Check $profile
    if {![string is double -strict $step] || $step <= 0} {
        error "envelope step '$step' must be a positive number"
    }
    set times {}
    foreach corner $profile {
        lappend times [lindex $corner 0]
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set count [expr {int(ceil(($last - $first) / $step))}]
    for {set i 1} {$i < $count} {incr i} {
        lappend times [expr {$first + $i * $step}]
    }
    # A sample that falls on a corner up to rounding is dropped, so PWL times increase
    set points {}
    set previous {}
    foreach t [lsort -real $times] {
        if {$previous ne "" && $t - $previous < 1e-3 * $step} {
            continue
        }
        lappend points $t [bench::source_peak [dbm_at $profile $t]]
        set previous $t
    }
    return $points
}

# EDGES
# Crossings from wave::crossings counted by direction inside [t0, t1]

proc ramp::count {crossings t0 t1} {
    set result [dict create rise 0 fall 0 first_rise {} first_fall {}]
    foreach edge $crossings {
        lassign $edge t direction
        if {$direction ni {rise fall}} {
            error "crossing '$edge' has no direction rise or fall"
        }
        if {$t < $t0 || $t > $t1} {
            continue
        }
        dict incr result $direction
        if {[dict get $result first_$direction] eq ""} {
            dict set result first_$direction $t
        }
    }
    return $result
}

# VSW edges beyond one closing (VSW falling) on the way up and one opening on the way
# down, from the counts of ramp::count over each half
proc ramp::chatter {up down} {
    foreach half [list $up $down] {
        foreach direction {rise fall} {
            set value [dict get $half $direction]
            if {![string is integer -strict $value] || $value < 0} {
                error "edge count '$value' is not a non-negative integer"
            }
        }
    }
    expr {max(0, [dict get $up fall] - 1) + [dict get $up rise] \
        + max(0, [dict get $down rise] - 1) + [dict get $down fall]}
}

# REVERSE PULSES
# Each stretch where the current is negative, with its peak and charge as positive
# numbers. Zero crossings are interpolated, and pulses whose peak stays below floor
# are dropped.

proc ramp::pulses {time current t0 t1 floor} {
    wave::Check $time $current
    wave::Window $time $t0 $t1
    if {![string is double -strict $floor] || $floor < 0} {
        error "pulse floor '$floor' must be a non-negative number"
    }
    set points [list [list $t0 [wave::at $time $current $t0]]]
    foreach t $time value $current {
        if {![string is double -strict $value] || $value != $value} {
            error "current holds '$value', not a number"
        }
        if {$t > $t0 && $t < $t1} {
            lappend points [list $t $value]
        }
    }
    lappend points [list $t1 [wave::at $time $current $t1]]

    set result {}
    set inside 0
    set previous {}
    foreach point $points {
        lassign $point t value
        if {$previous ne ""} {
            lassign $previous ta va
            set reverse_a [expr {-$va}]
            set reverse_b [expr {-$value}]
            if {$reverse_a > 0 && $reverse_b > 0} {
                set charge [expr {$charge + 0.5 * ($reverse_a + $reverse_b) * ($t - $ta)}]
            } elseif {$reverse_a > 0 || $reverse_b > 0} {
                # Only the part of the interval on the reverse side counts
                set tz [expr {$ta + ($t - $ta) * $va / ($va - $value)}]
                if {$reverse_a > 0} {
                    set charge [expr {$charge + 0.5 * $reverse_a * ($tz - $ta)}]
                    lappend result [list $start $tz $peak $charge]
                    set inside 0
                } else {
                    set inside 1
                    set start $tz
                    set peak 0.0
                    set charge [expr {0.5 * $reverse_b * ($t - $tz)}]
                }
            }
        } elseif {$value < 0} {
            set inside 1
            set start $t
            set peak 0.0
            set charge 0.0
        }
        if {$inside} {
            set peak [expr {max($peak, -$value)}]
        }
        set previous $point
    }
    if {$inside} {
        lappend result [list $start $t1 $peak $charge]
    }

    set kept {}
    foreach pulse $result {
        lassign $pulse start end peak charge
        if {$peak >= $floor} {
            lappend kept [dict create start $start end $end peak $peak charge $charge]
        }
    }
    return $kept
}
