namespace eval trim {
    variable lowest -7
    variable highest 7
}

# CODE TO PINS

proc trim::Code {k} {
    variable lowest
    variable highest
    if {![string is integer -strict $k] || $k < $lowest || $k > $highest} {
        error "trim code '$k' is not an integer from $lowest to $highest"
    }
    return [expr {int($k)}]
}

proc trim::pins {k} {
    set k [Code $k]
    set up [expr {$k > 0 ? $k : 0}]
    set down [expr {$k < 0 ? -$k : 0}]
    set result [dict create]
    foreach bit {0 1 2} {
        dict set result trimp$bit [expr {($up >> $bit) & 1}]
    }
    foreach bit {0 1 2} {
        dict set result trimn$bit [expr {($down >> $bit) & 1}]
    }
    return $result
}

# SEARCH

# Options given as name and value pairs over their defaults
proc trim::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "option '[lindex $arguments end]' has no value"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option '$name', expected one of [dict keys $defaults]"
        }
        dict set options $name $value
    }
    return $options
}

proc trim::search {measure target args} {
    variable lowest
    variable highest

    set options [options {-probe 2} $args]
    if {![string is double -strict $target]} {
        error "target '$target' is not a number"
    }
    set probe [dict get $options -probe]
    if {![string is integer -strict $probe] || $probe == 0 || abs($probe) > $highest} {
        error "probe '$probe' must be a non-zero code"
    }

    set state [dict create measure $measure cache {} order {}]

    # Estimate from two codes
    set untrimmed [Measure state 0]
    set far [Measure state $probe]
    set slope [expr {($far - $untrimmed) / double($probe)}]
    set code [expr {round(($target - $untrimmed) / $slope)}]
    set code [expr {max($lowest, min($highest, $code))}]

    # Walk until the target is bracketed
    set in_range 1
    while 1 {
        set here [Measure state $code]
        if {$here == $target} {
            break
        }
        set step [expr {($target - $here) * $slope > 0 ? 1 : -1}]
        set next [expr {$code + $step}]
        if {$next < $lowest || $next > $highest} {
            set in_range 0
            break
        }
        set there [Measure state $next]
        if {($target - $here) * ($target - $there) <= 0} {
            set code [Nearer $target $code $here $next $there]
            break
        }
        set code $next
    }

    set cache [dict get $state cache]
    return [dict create \
        code $code \
        mv [dict get $cache $code] \
        evaluations [dict get $state order] \
        untrimmed_mv $untrimmed \
        in_range $in_range]
}

# A tie goes to the code nearer zero, which draws less trim current
proc trim::Nearer {target a va b vb} {
    set da [expr {abs($va - $target)}]
    set db [expr {abs($vb - $target)}]
    if {$da < $db || ($da == $db && abs($a) < abs($b))} {
        return $a
    }
    return $b
}

proc trim::Measure {stateName k} {
    upvar 1 $stateName state
    set cache [dict get $state cache]
    if {[dict exists $cache $k]} {
        return [dict get $cache $k]
    }

    set measure [dict get $state measure]
    try {
        set mv [uplevel #0 [list {*}$measure $k]]
    } on error {message options} {
        return -options $options "trim measurement at code $k failed: $message"
    }
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $mv]} {
        error "trim measurement at code $k returned '$mv', not a number"
    }
    set mv [expr {double($mv)}]

    dict set state cache $k $mv
    dict lappend state order [list $k $mv]
    Monotonic [dict get $state cache]
    return $mv
}

# Any flat or reversed step between measured codes fails the part
proc trim::Monotonic {cache} {
    set codes [lsort -integer [dict keys $cache]]
    set direction 0
    for {set i 1} {$i < [llength $codes]} {incr i} {
        set a [lindex $codes $i-1]
        set b [lindex $codes $i]
        set change [expr {[dict get $cache $b] - [dict get $cache $a]}]
        set sign [expr {$change > 0 ? 1 : ($change < 0 ? -1 : 0)}]
        if {$sign == 0 || ($direction != 0 && $sign != $direction)} {
            set seen {}
            foreach code $codes {
                lappend seen "$code: [dict get $cache $code] mV"
            }
            error "trim is not monotonic ([join $seen {, }])"
        }
        set direction $sign
    }
}
