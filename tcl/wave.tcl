namespace eval wave {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# READING

# The lines of a text file that hold more than blanks, for a file of the kind named
proc wave::lines {path kind} {
    if {![file isfile $path]} {
        error "$kind file $path is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$kind file $path is empty"
    }
    return $lines
}

proc wave::read {path} {
    variable number
    set lines [lines $path wave]

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[regexp $number $name]} {
            error "wave file $path has no header line (written without wr_vecnames?)"
        }
    }
    if {[llength $names] < 2} {
        error "wave file $path has fewer than two columns"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "wave file $path repeats a column name"
    }

    if {[llength $lines] < 3} {
        error "wave file $path holds fewer than two rows"
    }

    set width [llength $names]
    set value [string range $number 1 end-1]
    set pattern "^\\s*${value}([string repeat "\\s+$value" [expr {$width - 1}]])\\s*$"
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "wave file $path line $row has [llength $fields] fields, expected $width\
                   (written without wr_singlescale?)"
        }
        if {![regexp $pattern $line]} {
            foreach field $fields {
                if {![regexp $number $field]} {
                    error "wave file $path line $row has a non-numeric field '$field'"
                }
            }
            error "wave file $path line $row cannot be read"
        }
        set i 0
        foreach field $fields {
            lappend cells($i) [expr {double($field)}]
            incr i
        }
    }
    set columns {}
    for {set i 0} {$i < $width} {incr i} {
        lappend columns $cells($i)
    }

    set time [lindex $columns 0]
    for {set i 1} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] <= [lindex $time $i-1]} {
            error "wave file $path: scale [lindex $names 0] does not increase at row [expr {$i + 2}]"
        }
    }

    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# HELPERS

proc wave::Check {time values} {
    if {[llength $time] < 2} {
        error "waveform has fewer than two points"
    }
    if {[llength $values] != [llength $time]} {
        error "waveform has [llength $values] values for [llength $time] time points"
    }
}

# Index of the last sample at or before t, clamped so that i+1 is valid
proc wave::Index {time t} {
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc wave::at {time values t} {
    Check $time $values
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error "time $t lies outside the waveform ([lindex $time 0] to [lindex $time end])"
    }
    set i [Index $time $t]
    set t0 [lindex $time $i]
    set t1 [lindex $time $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc wave::Window {time t0 t1} {
    if {![string is double -strict $t0] || ![string is double -strict $t1]} {
        error "window limits '$t0' and '$t1' must be numbers"
    }
    if {$t1 <= $t0} {
        error "window $t0 to $t1 is empty"
    }
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error "window $t0 to $t1 lies outside the waveform ([lindex $time 0] to [lindex $time end])"
    }
}

# End points are interpolated on the raw waveform and squared afterwards
proc wave::Integral {time values t0 t1 square} {
    set points [list [list $t0 [at $time $values $t0]]]
    for {set i [expr {[Index $time $t0] + 1}]} {$i < [llength $time]} {incr i} {
        set t [lindex $time $i]
        if {$t >= $t1} {
            break
        }
        if {$t > $t0} {
            lappend points [list $t [lindex $values $i]]
        }
    }
    lappend points [list $t1 [at $time $values $t1]]

    set sum 0.0
    set previous {}
    foreach point $points {
        lassign $point t v
        if {$square} {
            set v [expr {$v * $v}]
        }
        if {$previous ne ""} {
            lassign $previous ta va
            set sum [expr {$sum + 0.5 * ($va + $v) * ($t - $ta)}]
        }
        set previous [list $t $v]
    }
    return $sum
}

# AVERAGES

proc wave::mean {time values t0 t1} {
    Check $time $values
    Window $time $t0 $t1
    return [expr {[Integral $time $values $t0 $t1 0] / ($t1 - $t0)}]
}

proc wave::mean_square {time values t0 t1} {
    Check $time $values
    Window $time $t0 $t1
    return [expr {[Integral $time $values $t0 $t1 1] / ($t1 - $t0)}]
}

# Largest sample inside the window, end points included, with no interpolation
proc wave::largest {time values t0 t1} {
    Check $time $values
    Window $time $t0 $t1
    set largest {}
    foreach t $time value $values {
        if {$t >= $t0 && $t <= $t1 && ($largest eq "" || $value > $largest)} {
            set largest $value
        }
    }
    if {$largest eq ""} {
        error "no samples between $t0 and $t1"
    }
    return $largest
}

proc wave::settle {time values t_end period cycles} {
    if {![string is double -strict $period] || $period <= 0} {
        error "period '$period' must be a positive number"
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "cycles '$cycles' must be a positive integer"
    }
    set span [expr {$period * $cycles}]
    set m1 [mean_square $time $values [expr {$t_end - 2 * $span}] [expr {$t_end - $span}]]
    set m2 [mean_square $time $values [expr {$t_end - $span}] $t_end]
    if {$m2 == 0} {
        error "last window has a zero mean square, so the settling ratio is undefined"
    }
    return [dict create m1 $m1 m2 $m2 rel [expr {abs($m2 - $m1) / $m2}]]
}

# EDGES

proc wave::crossings {time values level} {
    Check $time $values
    set count [llength $time]
    if {[llength $level] == 1} {
        set levels [lrepeat $count $level]
    } elseif {[llength $level] == $count} {
        set levels $level
    } else {
        error "level has [llength $level] values for $count time points"
    }
    foreach item $levels {
        if {![string is double -strict $item]} {
            error "level '$item' is not a number"
        }
    }

    # A sample that sits exactly on the level counts as an edge only when the
    # waveform leaves on the other side, timed at the first sample on the level.
    set result {}
    set side 0
    set touch {}
    for {set i 0} {$i < $count} {incr i} {
        set difference [expr {[lindex $values $i] - [lindex $levels $i]}]
        set now [expr {$difference > 0 ? 1 : ($difference < 0 ? -1 : 0)}]
        if {$now == 0} {
            if {$touch eq ""} {
                set touch [lindex $time $i]
            }
            continue
        }
        if {$side != 0 && $now != $side} {
            if {$touch ne ""} {
                set t $touch
            } else {
                set ta [lindex $time $i-1]
                set tb [lindex $time $i]
                set da [expr {[lindex $values $i-1] - [lindex $levels $i-1]}]
                set t [expr {$ta + ($tb - $ta) * $da / ($da - $difference)}]
            }
            lappend result [list $t [expr {$now > 0 ? "rise" : "fall"}]]
        }
        set side $now
        set touch {}
    }
    return $result
}

proc wave::edges {time values level t0 t1} {
    Window $time $t0 $t1
    set count 0
    foreach edge [crossings $time $values $level] {
        set t [lindex $edge 0]
        if {$t >= $t0 && $t <= $t1} {
            incr count
        }
    }
    return $count
}
