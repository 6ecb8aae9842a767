namespace eval vpair {
    variable depth_limit 64
    variable node_counts {r 2 c 2 l 2 d 2 m 4}
}

# PARSING

# ngspice folds every name to lower case, so the parser does too
proc vpair::Cards {text} {
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string tolower [string trimright $line "\r"]]
        set trimmed [string trimleft $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "line $number continues a card that does not exist"
            }
            lassign [lindex $cards end] start body
            lset cards end [list $start "$body [string range $trimmed 1 end]"]
            continue
        }
        lappend cards [list $number $trimmed]
    }

    set result {}
    foreach card $cards {
        lassign $card number body
        set tokens [Tokens $body $number]
        if {[llength $tokens]} {
            lappend result [list $number $tokens]
        }
    }
    return $result
}

# Quotes and braces keep expressions whole, and "w = 1" is joined to "w=1"
proc vpair::Tokens {body number} {
    set tokens {}
    set current ""
    set closer ""
    set level 0
    set length [string length $body]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $body $i]
        if {$closer ne ""} {
            append current $char
            if {$closer eq "\}" && $char eq "\{"} {
                incr level
            } elseif {$char eq $closer} {
                incr level -1
                if {$level == 0} {
                    set closer ""
                }
            }
            continue
        }
        switch -- $char {
            ' - {"} {
                set closer $char
                set level 1
                append current $char
            }
            "\{" {
                set closer "\}"
                set level 1
                append current $char
            }
            ";" {
                break
            }
            " " - "\t" {
                if {$current ne ""} {
                    lappend tokens $current
                    set current ""
                }
            }
            "$" {
                if {$current eq ""} {
                    break
                }
                append current $char
            }
            default {
                append current $char
            }
        }
    }
    if {$closer ne ""} {
        error "line $number has an unclosed $closer"
    }
    if {$current ne ""} {
        lappend tokens $current
    }

    set joined {}
    set pending 0
    foreach token $tokens {
        if {$pending || [string index $token 0] eq "="} {
            if {[llength $joined] == 0} {
                error "line $number begins with '='"
            }
            lset joined end "[lindex $joined end]$token"
        } else {
            lappend joined $token
        }
        set pending [expr {[string index [lindex $joined end] end] eq "="}]
    }
    if {$pending} {
        error "line $number ends with '='"
    }
    return $joined
}

proc vpair::Positional {tokens} {
    set result {}
    foreach token $tokens {
        if {[string first = $token] >= 0} {
            break
        }
        if {$token eq "params:"} {
            break
        }
        lappend result $token
    }
    return $result
}

proc vpair::Parse {text} {
    variable node_counts
    set subckts [dict create]
    set globals [list 0 gnd]
    set inside ""
    set control 0

    foreach card [Cards $text] {
        lassign $card number tokens
        set first [lindex $tokens 0]

        if {$control} {
            if {$first eq ".endc"} {
                set control 0
            }
            continue
        }

        switch -- $first {
            .control {
                set control 1
                continue
            }
            .subckt {
                if {$inside ne ""} {
                    error "line $number opens a .subckt inside $inside"
                }
                set positional [Positional $tokens]
                set inside [lindex $positional 1]
                if {$inside eq ""} {
                    error "line $number has a .subckt with no name"
                }
                if {[dict exists $subckts $inside]} {
                    error "line $number defines $inside a second time"
                }
                dict set subckts $inside ports [lrange $positional 2 end]
                dict set subckts $inside elements {}
                continue
            }
            .ends {
                if {$inside eq ""} {
                    error "line $number has an .ends with no .subckt open"
                }
                set name [lindex $tokens 1]
                if {$name ne "" && $name ne $inside} {
                    error "line $number closes $name while $inside is open"
                }
                set inside ""
                continue
            }
            .global {
                lappend globals {*}[lrange $tokens 1 end]
                continue
            }
            .include - .inc - .lib {
                error "line $number includes another file, which is not read here\
                       (pass the included text instead)"
            }
            .end {
                break
            }
        }
        if {[string index $first 0] eq "." || $inside eq ""} {
            continue
        }

        set positional [Positional $tokens]
        set kind [string index $first 0]
        if {$kind eq "x"} {
            if {[llength $positional] < 3} {
                error "line $number: instance $first needs nodes and a subcircuit name"
            }
            set element [list x $first [lrange $positional 1 end-1] [lindex $positional end] $number]
        } elseif {[dict exists $node_counts $kind]} {
            set count [dict get $node_counts $kind]
            set least [expr {$kind in {r c l} ? $count + 1 : $count + 2}]
            if {[llength $positional] < $least} {
                error "line $number: element $first has too few nodes"
            }
            set element [list device $first [lrange $positional 1 $count] {} $number]
        } else {
            error "line $number: element $first is of a kind that has no pair rule"
        }
        set elements [dict get $subckts $inside elements]
        lappend elements $element
        dict set subckts $inside elements $elements
    }

    if {$control} {
        error "a .control block is never closed"
    }
    if {$inside ne ""} {
        error "subcircuit $inside is never closed by .ends"
    }
    return [list $subckts [lsort -unique $globals]]
}

# FLATTENING

proc vpair::Outer {net} {
    if {$net in {0 gnd}} {
        return 0
    }
    return $net
}

proc vpair::Walk {subckts globals name path map depth pairsName} {
    variable depth_limit
    upvar 1 $pairsName pairs
    if {$depth > $depth_limit} {
        error "subcircuit $name nests deeper than $depth_limit levels (recursive definition?)"
    }

    foreach element [dict get $subckts $name elements] {
        lassign $element kind instance nodes model number
        set nets {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } elseif {$node in $globals} {
                lappend nets [Outer $node]
            } else {
                lappend nets $path.$node
            }
        }

        if {$kind eq "x" && [dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $nets]} {
                error "line $number: $instance gives [llength $nets] nodes to $model,\
                       which has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            Walk $subckts $globals $model $path.$instance $inner [expr {$depth + 1}] pairs
            continue
        }

        set unique [lsort -unique $nets]
        foreach a $unique {
            foreach b $unique {
                if {[string compare $a $b] < 0} {
                    dict set pairs [list $a $b] 1
                }
            }
        }
    }
}

proc vpair::pairs {text top prefix ports} {
    lassign [Parse $text] subckts globals
    set top [string tolower $top]
    set prefix [string tolower $prefix]
    if {![dict exists $subckts $top]} {
        error "subcircuit $top is not defined in the netlist"
    }
    if {$prefix eq ""} {
        error "instance prefix is empty"
    }
    if {[llength $ports] % 2} {
        error "ports must be a dict of port names to outer nets"
    }

    set map [dict create]
    dict for {port net} $ports {
        dict set map [string tolower $port] [Outer [string tolower $net]]
    }
    set expected [lsort [dict get $subckts $top ports]]
    set given [lsort [dict keys $map]]
    if {$expected ne $given} {
        error "ports of $top are {$expected}, but the map names {$given}"
    }

    set pairs [dict create]
    Walk $subckts $globals $top $prefix $map 0 pairs
    if {[dict size $pairs] == 0} {
        error "subcircuit $top holds no device with two different nets"
    }
    return [lsort -dictionary [dict keys $pairs]]
}

# NGSPICE LINES

proc vpair::Expression {a b} {
    if {$b eq "0"} {
        return "abs(v($a))"
    }
    if {$a eq "0"} {
        return "abs(v($b))"
    }
    return "abs(v($a)-v($b))"
}

proc vpair::Nets {pairs} {
    if {[llength $pairs] == 0} {
        error "no pairs given"
    }
    set nets {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "pair '$pair' does not hold two nets"
        }
        foreach net $pair {
            if {$net ne "0"} {
                lappend nets $net
            }
        }
    }
    return [lsort -unique -dictionary $nets]
}

proc vpair::saves {pairs} {
    set lines {}
    set names {}
    foreach net [Nets $pairs] {
        lappend names v($net)
        if {[llength $names] == 8} {
            lappend lines ".save [join $names]"
            set names {}
        }
    }
    if {[llength $names]} {
        lappend lines ".save [join $names]"
    }
    return [join $lines \n]\n
}

# The worst pair is echoed behind a star so that it is never read as a figure
proc vpair::control {pairs} {
    Nets $pairs
    set lines [list "let vpair_max_v = 0" "set vpair_worst = none"]
    foreach pair $pairs {
        lassign $pair a b
        lappend lines \
            "let vpair_d = vecmax([Expression $a $b])" \
            "if vpair_d > vpair_max_v" \
            "let vpair_max_v = vpair_d" \
            "set vpair_worst = \"$a $b\"" \
            "end"
    }
    lappend lines "print vpair_max_v" {echo "* vpair worst pair $vpair_worst"}
    return [join $lines \n]\n
}
