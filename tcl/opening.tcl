namespace eval opening {}

# First crossing of a waveform through VOUT/2 in one direction after t0, or {}
proc opening::First {time values half direction t0} {
    foreach edge [wave::crossings $time $values $half] {
        lassign $edge t way
        if {$t > $t0 && $way eq $direction} {
            return $t
        }
    }
    return {}
}

# Which block opened a closed switch after t0. VSW rising through VOUT/2 opens it.
# EN falling through VOUT/2 before that means the detector turned the comparator
# off (opened_by 2), and a rise with EN still high is the comparator's (opened_by 1).
proc opening::find {time vsw en vout t0} {
    wave::Check $time $vsw
    wave::Check $time $en
    wave::Check $time $vout
    if {![string is double -strict $t0]} {
        error "start time '$t0' is not a number"
    }
    if {$t0 < [lindex $time 0] || $t0 >= [lindex $time end]} {
        error "start time $t0 lies outside the waveform ([lindex $time 0] to [lindex $time end])"
    }
    foreach name {vsw en vout} {
        foreach value [set $name] {
            if {![string is double -strict $value] || $value != $value} {
                error "$name holds '$value', not a number"
            }
        }
    }

    set half [bench::halves $vout]
    set level [wave::at $time $vout $t0]
    if {$level <= 0} {
        error "VOUT is $level V at $t0, so VOUT/2 is no level"
    }
    if {[wave::at $time $vsw $t0] >= $level / 2.0} {
        error "the switch is not closed at $t0: VSW is above VOUT/2"
    }
    if {[wave::at $time $en $t0] <= $level / 2.0} {
        error "EN is not high at $t0"
    }

    set t_open [First $time $vsw $half rise $t0]
    set t_en [First $time $en $half fall $t0]
    set result [dict create opened [expr {$t_open ne ""}] en_fell [expr {$t_en ne ""}] \
        t_open $t_open t_en_fall $t_en en_to_open {}]
    if {$t_open eq ""} {
        dict set result opened_by 0
    } elseif {$t_en ne "" && $t_en <= $t_open} {
        dict set result opened_by 2
        dict set result en_to_open [expr {$t_open - $t_en}]
    } else {
        dict set result opened_by 1
    }
    return $result
}
