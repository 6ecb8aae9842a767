namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable modules {phasor_branch rectifier comparator path_switch detector}
    variable cstore 30e-12                  ;# the top's MIM of 122 x 122 um
    variable number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

source [file join $model::root tcl bench.tcl]
source [file join $model::root tcl rectifier.tcl]

# NUMBERS

# A SPICE value such as 14.4n, 1.04p or 2meg, with any trailing unit letters ignored
proc model::value {text} {
    variable number
    variable suffixes
    set text [string tolower [string trim $text]]
    if {![regexp "^($number)(\[a-z\]*)$" $text -> mantissa - - letters]} {
        error "'$text' is not a SPICE number"
    }
    set scale 1.0
    foreach {suffix factor} $suffixes {
        if {[string match $suffix* $letters]} {
            set scale $factor
            break
        }
    }
    expr {double($mantissa) * $scale}
}

proc model::omega {} {
    expr {2.0 * acos(-1.0) * $bench::frequency}
}

# NETWORK TRANSLATION
# Cards come back as {line text} with continuation lines joined, in lower case

proc model::Cards {text} {
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set line [string tolower [regsub {\s*;.*$} $line {}]]
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "line $number continues nothing: $line"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Ports and cards of one subcircuit
proc model::Subckt {cards name} {
    set inside 0
    set ports {}
    set body {}
    foreach card $cards {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return [list $ports $body]
        }
        lappend body $card
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    error "no subcircuit $name"
}

# The loss resistor of board_inductor as an expression of its l, evaluated per instance
proc model::Inductor_loss {cards} {
    lassign [Subckt $cards board_inductor] ports body
    if {[llength $ports] != 2} {
        error "board_inductor has ports '$ports', expected two"
    }
    lassign $ports a b
    set coil {}
    set loss {}
    foreach card $body {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            l* { lappend coil $words }
            r* { lappend loss $words }
            default { error "line $number of board_inductor cannot be read: $line" }
        }
    }
    if {[llength $coil] != 1 || [llength $loss] != 1} {
        error "board_inductor must hold one inductor and one resistor"
    }
    lassign [lindex $coil 0] - c1 c2 cvalue
    lassign [lindex $loss 0] - r1 r2 rvalue
    if {[string trim $cvalue "{}' "] ne "l"} {
        error "board_inductor's inductor is '$cvalue', expected {l}"
    }
    set ends [lsort [list $c1 $c2 $r1 $r2]]
    set inner [expr {$c1 in [list $a $b] ? $c2 : $c1}]
    if {$ends ne [lsort [list $a $b $inner $inner]] || $inner in [list $a $b]} {
        error "board_inductor's inductor and resistor are not in series between $a and $b"
    }
    set expression [string trim $rvalue "{}' "]
    if {![regexp {^[0-9.eE+\-*/() l]+$} $expression] || ![regexp {\ml\M} $expression]} {
        error "board_inductor's loss '$rvalue' is not an expression of l"
    }
    return $expression
}

proc model::Loss {expression inductance} {
    set text [regsub -all {\ml\M} $expression "($inductance)"]
    if {[catch {expr $text} ohm] || ![string is double -strict $ohm] || $ohm < 0} {
        error "loss '$expression' gives no resistance at l = $inductance"
    }
    return $ohm
}

# Branches {name a b r x} of the board subcircuit at the carrier, and its ports
proc model::board_branches {text} {
    set cards [Cards $text]
    set loss [Inductor_loss $cards]
    lassign [Subckt $cards board] ports body
    if {[llength $ports] != 3} {
        error "board has ports '$ports', expected source, rfp and rfn"
    }
    set w [omega]
    set branches {}
    foreach card $body {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        switch -glob -- $name {
            x* {
                if {[llength $words] != 5 || [lindex $words 3] ne "board_inductor"
                        || ![regexp {^l=(.+)$} [lindex $words 4] -> text_value]} {
                    error "line $number of board cannot be read: $line"
                }
                set henry [value $text_value]
                lappend branches [list $name {*}[lrange $words 1 2] [Loss $loss $henry] [expr {$w * $henry}]]
            }
            c* - l* - r* {
                if {[llength $words] != 4} {
                    error "line $number of board cannot be read: $line"
                }
                set part [value [lindex $words 3]]
                if {$part <= 0} {
                    error "line $number of board has a part of $part"
                }
                switch -glob -- $name {
                    c* { set impedance [list 0.0 [expr {-1.0 / ($w * $part)}]] }
                    l* { set impedance [list 0.0 [expr {$w * $part}]] }
                    r* { set impedance [list $part 0.0] }
                }
                lappend branches [list $name {*}[lrange $words 1 2] {*}$impedance]
            }
            default {
                error "line $number of board cannot be read: $line"
            }
        }
    }
    if {[llength $branches] == 0} {
        error "board holds no parts"
    }
    return [list $ports $branches]
}

# Estimated wire capacitance on each RF pin of the top level
proc model::pin_capacitances {text} {
    lassign [Subckt [Cards $text] aldharvest] ports body
    set found [dict create]
    foreach card $body {
        lassign $card number line
        set words [regexp -all -inline {\S+} $line]
        foreach pin {rfp rfn} {
            if {[lindex $words 0] eq "cw_$pin"} {
                if {[llength $words] != 4 || [lindex $words 1] ne $pin} {
                    error "line $number of aldharvest cannot be read: $line"
                }
                dict set found $pin [value [lindex $words 3]]
            }
        }
    }
    foreach pin {rfp rfn} {
        if {![dict exists $found $pin]} {
            error "aldharvest has no wire capacitance cw_$pin"
        }
    }
    return $found
}

proc model::Phasor_nodes {node} {
    if {$node eq "0"} {
        return {0 0}
    }
    list ${node}_re ${node}_im
}

proc model::Branch_line {name a b r x} {
    format "n%s %s %s phasor r=%.8g x=%.8g" $name [join [Phasor_nodes $a]] [join [Phasor_nodes $b]] $r $x
}

# The board as a phasor subcircuit board_phasor with ports src, rfp and rfn
proc model::network {board_text} {
    lassign [board_branches $board_text] ports branches
    set phasor_ports {}
    foreach port $ports {
        lappend phasor_ports {*}[Phasor_nodes $port]
    }
    set lines [list ".subckt board_phasor $phasor_ports"]
    foreach branch $branches {
        lappend lines [Branch_line {*}$branch]
    }
    lappend lines ".ends board_phasor"
    join $lines \n
}

proc model::Read {path} {
    if {![file isfile $path]} {
        error "file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# DECK PIECES

proc model::osdi_lines {} {
    variable root
    variable modules
    set lines {}
    foreach module $modules {
        set path [file join $root build osdi $module.osdi]
        if {![file isfile $path]} {
            error "compiled model $path is missing (make osdi)"
        }
        lappend lines "pre_osdi $path"
    }
    join $lines \n
}

# One .model card from a dict of parameters
proc model::card {name module parameters} {
    variable number
    if {[dict size $parameters] == 0} {
        error "no parameters for $name"
    }
    set words [list .model $name $module]
    dict for {key item} $parameters {
        if {![regexp {^[a-z_][a-z0-9_]*$} $key]} {
            error "parameter name '$key' of $name is not a plain identifier"
        }
        if {![regexp "^$number$" $item]} {
            error "parameter $key of $name is '$item', not a number"
        }
        lappend words [format "%s=%.10g" $key $item]
    }
    join $words
}

# Cards of every block from a dict keyed lp, hp, comparator, path_switch, detector
proc model::cards {parameters} {
    set lines {}
    foreach {key name module} {
        lp lp_model rectifier
        hp hp_model rectifier
        comparator comparator_model comparator
        path_switch switch_model path_switch
        detector detector_model detector
    } {
        if {![dict exists $parameters $key]} {
            error "no parameters for the $key block"
        }
        lappend lines [card $name $module [dict get $parameters $key]]
    }
    lappend lines ".model phasor phasor_branch"
    join $lines \n
}

proc model::board_text {} {
    variable root
    set board [Read [file join $root benches board.spice]]
    set pins [pin_capacitances [Read [file join $root spice aldharvest.spice]]]
    set text [network $board]\n
    set w [omega]
    foreach pin {rfp rfn} {
        append text [Branch_line cw_$pin $pin 0 0.0 [expr {-1.0 / ($w * [dict get $pins $pin])}]] \n
    }
    return $text
}

# MODEL HARVESTER
# The board as phasors, the blocks on the envelope, and the bench's own load, IREF,
# trim and DIS sources. VHP is joined to VOUT through a 0 V source as on transistors.
# The board settles in nanoseconds and VOUT in microseconds, so the phasors are solved
# at every time step as if the envelope stood still.

proc model::harvester_deck {parameters code args} {
    variable cstore
    set options [dict merge {
        dbm -8 vout0 1.0 vrect20 1.0 close0 1 on0 1 stop 20e-6 iref 1e-7
    } $args]
    dict with options {}
    foreach name {vout0 vrect20 close0 on0 stop iref} {
        if {![string is double -strict [set $name]]} {
            error "$name '[set $name]' is not a number"
        }
    }
    set peak [bench::source_peak $dbm]
    set text "* model harvester at $dbm dBm, code $code\n"
    append text [cards $parameters] \n
    append text [board_text]

    # SOURCE AND BOARD
    append text "vsource src_re 0 $peak\n"
    append text "vsource_im src_im 0 0\n"
    append text "nrs src_re src_im s1_re s1_im phasor r=$bench::source_ohm x=0\n"
    append text "xboard s1_re s1_im rfpb_re rfpb_im rfnb_re rfnb_im board_phasor\n"
    foreach pin {rfp rfn} {
        foreach part {re im} {
            append text "v${pin}_$part ${pin}b_$part ${pin}_$part 0\n"
        }
    }

    # MACRO
    append text "nlp rfp_re rfp_im rfn_re rfn_im lp_out 0 lp_model\n"
    append text "vlp_out lp_out vout 0\n"
    append text "nhp rfp_re rfp_im rfn_re rfn_im hp_out 0 hp_model\n"
    append text "vhp_out hp_out vrect2 0\n"
    append text "cstore vrect2 0 [format %g $cstore]\n"
    append text "ndet vout dis en on 0 detector_model\n"
    append text "ncomp vrect2 vout en trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 close 0 comparator_model\n"
    append text "nswitch vrect2 vhp close vout 0 switch_model\n"
    append text "vpath vhp vout 0\n"
    append text "iref vout 0 $iref\n"
    append text [bench::trim_sources $code] \n
    append text "vdis dis 0 0\n"

    # LOAD
    append text "rload vout 0 [format %g $bench::rload]\n"
    append text "cload vout 0 100p\n"
    append text ".ic v(vout)=$vout0 v(vrect2)=$vrect20 v(close)=$close0 v(on)=$on0\n"
    append text ".tran 10n $stop 0 20n\n"
    append text ".control\n[osdi_lines]\nrun\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata harvest.txt v(vout) v(vrect2) v(close) v(on) v(en) i(vpath) i(vlp_out) i(vhp_out)\
        v(rfp_re) v(rfp_im) v(rfn_re) v(rfn_im) i(vrfp_re) i(vrfp_im) i(vrfn_re) i(vrfn_im)\n"
    append text "echo \"harvest_done = 1\"\n.endc\n.end\n"
    return $text
}

# CPU seconds of the finished children of this process, ngspice among them
proc model::child_seconds {} {
    set path /proc/[pid]/stat
    if {![file readable $path]} {
        error "no $path to read child CPU time from"
    }
    set text [Read $path]
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ) $text] + 1}] end]]
    # cutime and cstime, fields 16 and 17 of stat, in the kernel's fixed 100 ticks a second
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    expr {$ticks / 100.0}
}

# One model run and its figures over the last two 200-cycle windows, as bench::harvest
proc model::harvest {folder parameters code args} {
    set options [dict merge {dbm -8 stop 20e-6} $args]
    set stop [dict get $options stop]
    set before [child_seconds]
    spice::run $folder [harvester_deck $parameters $code {*}$options] harvest_done
    set cpu [expr {[child_seconds] - $before}]
    figures [wave::read [file join $folder harvest.txt]] [dict get $options dbm] $stop $cpu
}

proc model::figures {data dbm stop cpu} {
    set time [dict get $data time]
    set vout [dict get $data v(vout)]
    set settle [wave::settle $time $vout $stop [bench::period] $bench::window_cycles]
    set t0 [expr {$stop - [bench::window]}]
    set vdiff {}
    foreach r [dict get $data v(vrect2)] o $vout {
        lappend vdiff [expr {$r - $o}]
    }
    set amplitude {}
    set power {}
    foreach pr [dict get $data v(rfp_re)] pi [dict get $data v(rfp_im)] \
            nr [dict get $data v(rfn_re)] ni [dict get $data v(rfn_im)] \
            ipr [dict get $data i(vrfp_re)] ipi [dict get $data i(vrfp_im)] \
            inr [dict get $data i(vrfn_re)] ini [dict get $data i(vrfn_im)] {
        lappend amplitude [expr {hypot($pr - $nr, $pi - $ni)}]
        lappend power [expr {0.5 * ($pr * $ipr + $pi * $ipi + $nr * $inr + $ni * $ini)}]
    }
    set mean [list wave::mean $time]
    dict create \
        pce_pct [bench::pce_pct [dict get $settle m2] $dbm] \
        settle_pct [expr {100.0 * [dict get $settle rel]}] \
        vout_v [{*}$mean $vout $t0 $stop] \
        vrect2_v [{*}$mean [dict get $data v(vrect2)] $t0 $stop] \
        vdrop_mv [expr {1e3 * [{*}$mean $vdiff $t0 $stop]}] \
        close [{*}$mean [dict get $data v(close)] $t0 $stop] \
        en_v [{*}$mean [dict get $data v(en)] $t0 $stop] \
        path_ua [expr {1e6 * [{*}$mean [dict get $data i(vpath)] $t0 $stop]}] \
        lp_ua [expr {1e6 * [{*}$mean [dict get $data i(vlp_out)] $t0 $stop]}] \
        hp_ua [expr {1e6 * [{*}$mean [dict get $data i(vhp_out)] $t0 $stop]}] \
        vdpk_v [{*}$mean $amplitude $t0 $stop] \
        prf_uw [expr {1e6 * [{*}$mean $power $t0 $stop]}] \
        cpu_s $cpu
}

# Restarts from the end state until the last two windows agree within 0.2%
proc model::settled {folder parameters code args} {
    set options [dict merge {vout0 1.0 vrect20 1.0 close0 1 on0 1} $args]
    set cpu 0.0
    for {set attempt 1} {$attempt <= 3} {incr attempt} {
        set result [harvest [file join $folder run$attempt] $parameters $code {*}$options]
        set cpu [expr {$cpu + [dict get $result cpu_s]}]
        if {[dict get $result settle_pct] <= 0.2} {
            dict set result attempts $attempt
            dict set result cpu_s $cpu
            return $result
        }
        dict set options vout0 [dict get $result vout_v]
        dict set options vrect20 [dict get $result vrect2_v]
        dict set options close0 [dict get $result close]
        dict set options on0 [expr {[dict get $result en_v] > 0.5 * [dict get $result vout_v] ? 1 : 0}]
    }
    error "model VOUT did not settle: last two windows differ by [format %.3f [dict get $result settle_pct]]%"
}

# PCE in % by power in dBm, each power from a start with the path closed
proc model::pce_sweep {folder parameters code powers args} {
    if {[llength $powers] == 0} {
        error "no powers to sweep"
    }
    set result [dict create]
    foreach dbm $powers {
        if {![string is double -strict $dbm]} {
            error "power '$dbm' is not a number"
        }
        set sub [file join $folder [format "dbm_%+g" $dbm]]
        set run [settled $sub $parameters $code dbm $dbm stop 40e-6 {*}$args]
        dict set result $dbm [dict get $run pce_pct]
    }
    return $result
}

# MODEL COMPARATOR RAMP
# One ramp of the tester procedure (tcl/tester.tcl) on the comparator and switch
# models: VOUT held, VHP held at the VOUT level through the tester's current meter,
# VRECT2 forced through the tester's source resistance. The threshold is read from the
# VHP current as on the transistors.

proc model::ramp_deck {parameters setup} {
    dict with setup {}
    if {![string is double -strict $level]} {
        error "model ramp needs VOUT as a number of volts, not '$level'"
    }
    set state [expr {$direction eq "fall" ? 1 : 0}]
    set text "* model comparator ramp, code $code, $direction\n"
    foreach {key name module} {comparator comparator_model comparator path_switch switch_model path_switch} {
        if {![dict exists $parameters $key]} {
            error "no parameters for the $key block"
        }
        append text [card $name $module [dict get $parameters $key]] \n
    }
    set top [expr {$level + $begin}]
    set bottom [expr {$level + $finish}]
    append text "vout vout 0 $level\n"
    append text "vhp_meter vhp 0 $level\n"
    append text "ven en 0 $level\n"
    append text "vtester tester 0 pwl(0 $top $ramp_at $top $ramp_end $bottom $stop $bottom)\n"
    append text "rtester tester vrect2 $source_ohm\n"
    append text "ncomp vrect2 vout en trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 close 0 comparator_model\n"
    append text "nswitch vrect2 vhp close vout 0 switch_model\n"
    dict for {pin bit} $pins {
        append text "e$pin $pin 0 vout 0 $bit\n"
    }
    append text ".ic v(close)=$state\n"
    append text ".options interp\n"
    append text ".tran $sample $stop 0 $sample\n"
    append text ".control\n[osdi_lines]\nrun\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata ramp.txt v(vrect2) v(vout) i(vhp_meter)\n"
    append text "echo \"ramp_done = 1\"\n.endc\n.end\n"
    return $text
}

proc model::tester_ramp {folder parameters setup} {
    set sub [file join $folder [format "model_%s_%+d" [dict get $setup direction] [dict get $setup code]]]
    spice::run $sub [ramp_deck $parameters $setup] ramp_done
    tester::samples [file join $sub ramp.txt]
}

# Turn-off (fall) or turn-on (rise) threshold of the model in mV at one code
proc model::threshold_mv {folder parameters direction code {level 1.0}} {
    tester::threshold [list model::tester_ramp $folder $parameters] $direction \
        [list level $level] $code
}

# FITS

proc model::Numbers {values what} {
    foreach item $values {
        if {![string is double -strict $item] || $item != $item} {
            error "$what '$item' is not a number"
        }
    }
}

# Least-squares line y = a + b x, returned as {a b}
proc model::line {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] abscissae for [llength $ys] values"
    }
    Numbers $xs abscissa
    Numbers $ys value
    if {[llength [lsort -unique -real $xs]] < 2} {
        error "a line needs two distinct abscissae, got '$xs'"
    }
    set count [llength $xs]
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    set slope [expr {$sxy / $sxx}]
    list [expr {$my - $slope * $mx}] $slope
}

# Turn-off threshold against signed code from {code mV} pairs, in volts
proc model::fit_trim {evaluations} {
    set codes {}
    set volts {}
    foreach pair $evaluations {
        if {[llength $pair] != 2} {
            error "trim evaluation '$pair' is not a code and a threshold"
        }
        lassign $pair code mv
        if {![string is integer -strict $code] || $code < $trim::lowest || $code > $trim::highest} {
            error "trim code '$code' is not an integer from $trim::lowest to $trim::highest"
        }
        Numbers [list $mv] threshold
        lappend codes $code
        lappend volts [expr {1e-3 * $mv}]
    }
    lassign [line $codes $volts] th0 step
    dict create th0 $th0 step $step
}

proc model::fit_hysteresis {fall_mv rise_mv} {
    Numbers [list $fall_mv $rise_mv] threshold
    set hysteresis [expr {1e-3 * ($rise_mv - $fall_mv)}]
    if {$hysteresis <= 0} {
        error "turn-on threshold $rise_mv mV is not above turn-off threshold $fall_mv mV"
    }
    return $hysteresis
}

# On-conductance against VOUT from {vout drop current} points of the closed switch
proc model::fit_switch {points} {
    set levels {}
    set conductances {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "switch point '$point' is not VOUT, drop and current"
        }
        lassign $point vout drop current
        Numbers $point "switch figure"
        if {$drop <= 0 || $current <= 0} {
            error "closed switch at VOUT $vout V carries $current A with $drop V across it"
        }
        lappend levels $vout
        lappend conductances [expr {double($current) / $drop}]
    }
    lassign [line $levels $conductances] intercept slope
    if {$slope <= 0} {
        error "on-conductance does not grow with VOUT (slope $slope S/V)"
    }
    dict create g_slope $slope v_gate [expr {-$intercept / $slope}]
}

proc model::fit_detector {figures level} {
    foreach name {trip_up_v trip_down_v idd_na} {
        if {![dict exists $figures $name]} {
            error "detector figure $name is missing"
        }
    }
    set up [dict get $figures trip_up_v]
    set down [dict get $figures trip_down_v]
    set current [dict get $figures idd_na]
    Numbers [list $up $down $current $level] "detector figure"
    if {$down <= 0 || $up <= $down} {
        error "detector trips up $up V and down $down V have no hysteresis"
    }
    if {$current < 0 || $level <= 0} {
        error "detector current $current nA at $level V cannot be a conductance"
    }
    dict create trip_up $up trip_down $down g_supply [expr {1e-9 * $current / $level}]
}

# BLOCK BENCHES

# path_core with the switch closed: VRECT2 follows VOUT by a fixed drop through 10 ohm,
# first 80 mV so that the comparator closes after its start-up hold, then the drop of
# the harvester, at each VOUT level in turn. IREF comes from its own copy of VOUT so
# that the supply read from VOUT and VRECT2 leaves it out.
proc model::switch_deck {code levels args} {
    set options [dict merge {close_drop 0.08 drop 0.035 close_time 8e-6 dwell 2e-6 slew 0.5e-6} $args]
    dict with options {}
    if {[llength $levels] < 2} {
        error "the switch bench needs two VOUT levels or more, got '$levels'"
    }
    Numbers $levels "VOUT level"
    set vout_points [list 0 [lindex $levels 0]]
    set t $close_time
    set windows {}
    foreach level $levels {
        lappend vout_points $t $level
        set t [expr {$t + $dwell}]
        lappend vout_points $t $level
        lappend windows [list [expr {$t - 0.5 * $dwell}] $t]
        set t [expr {$t + $slew}]
    }
    set stop [expr {$t - $slew}]
    set text "* path_core with the switch closed, code $code\n"
    append text [spice::header] \n
    append text "vout vout 0 pwl($vout_points)\n"
    append text "eiref irefsup 0 vout 0 1\n"
    append text "iref irefsup iref {iref}\n"
    append text "ven en 0 pwl($vout_points)\n"
    append text "ven_b en_b 0 0\n"
    append text "vdrop drop 0 pwl(0 $close_drop $close_time $close_drop [expr {$close_time + 0.1e-6}] $drop)\n"
    append text "btester tester 0 v = v(vout) + v(drop)\n"
    append text "rtester tester vrect2 10\n"
    append text "xcore vrect2 vhp vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 0 path_core\n"
    append text "vpath vhp vout 0\n"
    append text [bench::trim_sources $code] \n
    append text ".tran 20n $stop 0 20n\n"
    append text ".save v(vout) v(vrect2) v(xcore.vsw) i(vout) i(vpath) v(tester)\n"
    append text ".control\nrun\n"
    append text "let supply = -i(vout) + (v(tester) - v(vrect2)) / 10\n"
    set index 0
    foreach window $windows {
        lassign $window from to
        append text "meas tran level$index avg v(vout) from=$from to=$to\n"
        append text "let vdiff = v(vrect2) - v(vout)\n"
        append text "meas tran drop$index avg vdiff from=$from to=$to\n"
        append text "meas tran path$index avg i(vpath) from=$from to=$to\n"
        append text "meas tran supply$index avg supply from=$from to=$to\n"
        append text "meas tran vsw$index max v(xcore.vsw) from=$from to=$to\n"
        incr index
    }
    append text "echo \"switch_done = 1\"\n.endc\n.end\n"
    return $text
}

# Points {vout drop current} and the enabled core's supply at the first level, in A
proc model::switch_bench {folder code {levels {1.0 0.9 1.15}}} {
    set figures [spice::run $folder [switch_deck $code $levels] switch_done]
    set points {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        foreach name {level drop path supply vsw} {
            if {![dict exists $figures $name$index]} {
                error "switch bench gave no $name$index"
            }
            set $name [dict get $figures $name$index]
        }
        if {$vsw > 0.5 * $level} {
            error "switch not closed at VOUT $level V (VSW up to $vsw V)"
        }
        lappend points [list $level $drop $path]
    }
    dict create points $points supply [dict get $figures supply0]
}

proc model::delay_bench {folder code off_mv on_mv} {
    set figures [spice::run $folder [bench::delay_deck $code $off_mv $on_mv] turnoff_delay_ns]
    set delay [expr {1e-9 * [dict get $figures turnoff_delay_ns]}]
    if {$delay <= 0} {
        error "switch opened $delay s after the step"
    }
    return $delay
}

# The detector's own trip bench, as core_levels reads it
proc model::detector_bench {folder} {
    set lines [split [Read [file join $model::root benches detector_trip.sp]] \n]
    set deck [lindex $lines 0]\n[spice::header][join [lrange $lines 1 end] \n]
    spice::run $folder $deck {trip_up_v trip_down_v idd_na}
}

# PARAMETERS

proc model::parameters {lp hp search hysteresis delay switch detector_figures level} {
    set trim [fit_trim [dict get $search evaluations]]
    Numbers [list $delay] delay
    set comparator [dict merge $trim [dict create \
        hysteresis $hysteresis \
        delay $delay \
        i_supply [dict get $switch supply]]]
    dict create \
        lp $lp \
        hp $hp \
        comparator $comparator \
        path_switch [fit_switch [dict get $switch points]] \
        detector [fit_detector $detector_figures $level]
}

# Parameters flattened to block_parameter names for printing
proc model::flat {parameters} {
    set result [dict create]
    dict for {block values} $parameters {
        dict for {name item} $values {
            dict set result ${block}_$name $item
        }
    }
    return $result
}

# LANES OF THE MODEL_PCE BENCH
# Each runs in a worker of bench::together, which knows only tcl/bench.tcl, so every
# command first sources this file.

proc model::together {commands} {
    set wrapped {}
    foreach command $commands {
        lappend wrapped [list eval "source [list [file join $model::root tcl model.tcl]]\n[list {*}$command]"]
    }
    bench::together $wrapped
}

proc model::timed {args} {
    set before [child_seconds]
    set result [uplevel #0 $args]
    dict create result $result cpu_s [expr {[child_seconds] - $before}]
}

proc model::first_blocks {folder} {
    dict create \
        lp [rectifier::fit [file join $folder lp] lp_rectifier] \
        detector [detector_bench [file join $folder detector]]
}

# The blocks that need the trim code, the fit and the model harvester
proc model::fit_and_run {folder search first level args} {
    set options [dict merge {dbm -8 vout0 1.0 vrect20 1.0 iref 1e-7 open_start {}} $args]
    set code [dict get $search code]
    set hp [rectifier::fit [file join $folder hp] hp_rectifier]
    set switch [switch_bench [file join $folder switch] $code]
    set rise [bench::threshold_mv [file join $folder hysteresis] rise $code]
    set hysteresis [fit_hysteresis [dict get $search trimmed_mv] $rise]
    set delay [delay_bench [file join $folder delay] $code [dict get $search trimmed_mv] $rise]
    set parameters [parameters [dict get $first lp] $hp $search $hysteresis $delay $switch \
        [dict get $first detector] $level]
    set closed_start [dict remove $options open_start]
    set run [settled [file join $folder model] $parameters $code {*}$closed_start]

    # The same power from below the settled point with the path open and the detector
    # off, so that the blocks must close the switch themselves
    set open_start [dict merge $closed_start {close0 0 on0 0} [dict get $options open_start]]
    set open [settled [file join $folder model_open] $parameters $code {*}$open_start]
    dict create parameters $parameters run $run open $open turn_on_mv $rise
}
