units microns
snap internal
drc off
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
# Start from an empty folder, since load would read back the last run's cell
file delete -force $out
file mkdir $out
cd $out
load path_core
catch {cellname delete (UNNAMED)}
box 0 0 0 0

# HELPERS
# Coordinates are in um. Every device is kept in dev(NAME) so that wires can be drawn
# to its source and drain columns and to its gate contact bar.

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hline {layer y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

# Via stack from metal1 up to the named metal
proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {
        via3 $x $y
        square metal3 $x $y 0.25
    }
}

# Substrate tie or n-well tie strip with its metal1 rail
proc tap {kind x1 x2 y {height 0.5}} {
    set half [expr {$height / 2.0}]
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y - $half - 0.4}] [expr {$x2 + 0.4}] [expr {$y + $half + 0.4}]
        rect nsd $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        set contact nsc
    } else {
        rect psd $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        set contact psc
    }
    rect locali $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc place {name x1 y1} {
    select cell $name
    move to $x1 $y1
}

# One MOS device. x is the channel centre and y the edge of the diffusion on the side of
# the gate contact bar, which faces up or down. w is the width of one finger.
proc mos {name model w l x y gate {nf 1}} {
    global dev
    set params [sky130::${model}_defaults]
    set params [dict merge $params [dict create w $w l $l nf $nf guard 0 \
        topc [expr {$gate eq "up"}] botc [expr {$gate eq "down"}]]]
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set pch [string match *pfet* $model]
    set margin [expr {$pch ? 0.31 : 0.13}]
    if {$gate eq "up"} {
        set bottom [expr {$y - $w - $margin}]
        set low [expr {$y - $w}]
    } else {
        set bottom [expr {$y + $w + $margin - ($y2 - $y1)}]
        set low $y
    }
    move to [expr {$x - ($x2 - $x1) / 2.0}] $bottom
    set dev($name) [dict create x $x low $low high [expr {$low + $w}] l $l nf $nf gate $gate pch $pch]
}

proc dv {name key} {
    global dev
    dict get $dev($name) $key
}

# x of source/drain column k (0 to nf, left to right)
proc col {name {k 0}} {
    expr {[dv $name x] + ($k - [dv $name nf] / 2.0) * ([dv $name l] + 0.29)}
}

proc mid {name} {
    expr {([dv $name low] + [dv $name high]) / 2.0}
}

# Centre height of the gate contact bar
proc bary {name} {
    set offset [expr {[dv $name pch] ? 0.32 : 0.275}]
    if {[dv $name gate] eq "up"} {
        expr {[dv $name high] + $offset}
    } else {
        expr {[dv $name low] - $offset}
    }
}

# Half length of one finger's gate bar
proc barhalf {name} {
    expr {max([dv $name l] / 2.0 - 0.02, 0.145)}
}

# Centre x of finger k
proc finger {name k} {
    expr {[dv $name x] + ($k + 0.5 - [dv $name nf] / 2.0) * ([dv $name l] + 0.29)}
}

# Join the gate bars of all fingers
proc joinbars {name} {
    set nf [dv $name nf]
    if {$nf > 1} {
        set half [barhalf $name]
        hline metal1 [bary $name] [expr {[finger $name 0] - $half}] [expr {[finger $name [expr {$nf - 1}]] + $half}]
    }
}

# Column k extended away from the gate side to height y
proc extend {name k y} {
    if {[dv $name gate] eq "up"} {
        vline metal1 [col $name $k] $y [dv $name low]
    } else {
        vline metal1 [col $name $k] [dv $name high] $y
    }
}

# Via on column k at the diffusion centre, or on a metal1 tab that leaves the column
# sideways by shift, so that the via keeps clear of a neighbouring gate via
proc colvia {name k {shift 0}} {
    set x [col $name $k]
    set y [mid $name]
    if {$shift != 0} {
        hline metal1 $y $x [expr {$x + $shift}] 0.32
    }
    via1 [expr {$x + $shift}] $y
    list [expr {$x + $shift}] $y
}

# Metal2 from a point down or up to height y, with a via onto a metal1 track there
proc drop {point y {width 0.2}} {
    lassign $point x y0
    vline metal2 $x $y0 $y $width
    via1 $x $y
}

# Via on the gate bar. A short nfet's bar sits so close to its columns that the via
# moves 0.2 um further from the channel on a metal1 tab.
proc gatevia {name {top 2}} {
    set x [dv $name x]
    set y [bary $name]
    if {![dv $name pch] && [dv $name l] < 0.2} {
        set y0 $y
        set y [expr {[dv $name gate] eq "up" ? $y + 0.2 : $y - 0.2}]
        vline metal1 $x $y0 $y 0.29
    }
    stack $x $y $top
    list $x $y
}


# RESISTORS
# Sixteen straight 165 um res_high_po lie across the top of the block, interleaved
# P N P N from the top down. XRP1 to XRP8 run from vrect2 to vrs and XRN1 to XRN8 from
# vout to vos. Each chain has an even count, so it starts and ends at the right end,
# next to the supply columns.

set res_centre 60.4
set res_top 121.2
set res_right [expr {$res_centre + 84.55}]
set res_left [expr {$res_centre - 84.55}]
set resistors {}
for {set k 1} {$k <= 8} {incr k} {
    lappend resistors XRP$k XRN$k
}
for {set i 0} {$i < 16} {incr i} {
    set name [lindex $resistors $i]
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    set params [dict merge $params {l 165 guard 0}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$params
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    set ry($name) [expr {$res_top - 1.2 * $i}]
    place $name [expr {$res_centre - ($x2 - $x1) / 2.0}] [expr {$ry($name) - ($y2 - $y1) / 2.0}]
}

# Series joints, metal1 stubs with a metal2 bridge over the resistor between
proc joint {a b x end} {
    global ry res_left res_right
    set from [expr {$end eq "right" ? $res_right : $res_left}]
    foreach name [list $a $b] {
        hline metal1 $ry($name) $from $x 0.25
        via1 $x $ry($name)
    }
    vline metal2 $x $ry($a) $ry($b) 0.23
}
foreach chain {P N} left {1.05 1.85} right {0.85 1.65} {
    for {set k 1} {$k < 8} {incr k} {
        set next [expr {$k + 1}]
        if {$k % 2} {
            joint XR$chain$k XR$chain$next [expr {$res_left - $left}] left
        } else {
            joint XR$chain$k XR$chain$next [expr {$res_right + $right}] right
        }
    }
}

# COMMON-GATE ROWS
# Every common-gate device has its body on its own source, so each stands in a well
# of that net. Each matched pair shares a row and a centroid: XMPF (vout) sits in the
# middle of the lower row between the halves of XMPA (vrs), and XMPR (vrect2) in the
# middle of the upper row between the halves of XMPB (vos). XMPF and XMPR are two
# fingers around one drain, so fall and mir each leave on a single column, and the
# diode halves mirror each other about the centre. Every well ends in a dummy at
# either side. Gate bars face up to the row's gate track and the taps lie below.
# XMPR is wider than XMPF, so the middle well of the upper row holds taller devices,
# which share the bottom edge of the row and reach higher.

# name offset fingers role drain-column, with the offset from the row's centre
set cg_slots {
    D0 -10.245 1 dummy 0
    H1 -8.245 1 diode 1
    D1 -6.245 1 dummy 0
    D2 -2.645 1 dummy 0
    C 0 2 signal 1
    D3 2.645 1 dummy 0
    D4 6.245 1 dummy 0
    H2 8.245 1 diode 0
    D5 10.245 1 dummy 0
}
set cg_wells {-11.345 -5.145 -3.745 3.745 5.145 11.345}

# The lower row's centre carries the fall column. The upper row stands 5 um to the
# right, so that the mir column comes down through the gap between two lower wells
# and lands on the mirror diode's drain.
set cg_centre 84.645
set cg_tap_y 88.42
set cg_track 93.02
set cr_centre [expr {$cg_centre + 5.0}]
set cr_tap_y 94.6
set cr_track 100.45

# Tie a dummy's gate to its left column through metal2
proc tie_gate {name} {
    set x [dv $name x]
    set y [bary $name]
    set left [col $name 0]
    via1 $x $y
    hline metal2 $y $left $x 0.2
    vline metal2 $left $y [mid $name] 0.2
    via1 $left [mid $name]
}

proc cg_row {prefix names centre tap track {signal_w 2.5}} {
    global cg_slots cg_wells
    set edge [expr {$tap + 3.25}]
    set raise [expr {$signal_w - 2.5}]
    set right 0
    foreach {slot offset nf role drain} $cg_slots {
        set name [dict get $names $slot]
        set x [expr {$centre + $offset}]
        set w 2.5
        set top $edge
        if {$slot in {D2 C D3}} {
            set w $signal_w
            set top [expr {$edge + $raise}]
        }
        mos $name sky130_fd_pr__pfet_01v8_lvt $w 1 $x $top up $nf
        if {$role eq "dummy"} {
            extend $name 0 $tap
            extend $name 1 $tap
            tie_gate $name
            continue
        }
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k != $drain} {extend $name $k $tap}
        }
        joinbars $name
        drop [gatevia $name] $track
        set right [expr {max($right, $x)}]
        if {$role eq "diode"} {
            set xd [col $name $drain]
            via1 $xd [expr {$edge - 0.3}]
            drop [list $xd [expr {$edge - 0.3}]] $track
        }
    }
    foreach {x1 x2} $cg_wells {
        set high [expr {$x1 < 0 && $x2 > 0 ? $edge + $raise : $edge}]
        rect nwell [expr {$centre + $x1}] [expr {$tap - 0.65}] [expr {$centre + $x2}] [expr {$high + 0.95}]
        tap n [expr {$centre + $x1 + 0.4}] [expr {$centre + $x2 - 0.4}] $tap
    }
    return $right
}

set gate_r_end [cg_row lower {D0 XMPDA0 H1 XMPA_1 D1 XMPDA1 D2 XMPDF0 C XMPF D3 XMPDF1
                              D4 XMPDA2 H2 XMPA_2 D5 XMPDA3} $cg_centre $cg_tap_y $cg_track]
set gate_o_end [cg_row upper {D0 XMPDB0 H1 XMPB_1 D1 XMPDB1 D2 XMPDR0 C XMPR D3 XMPDR1
                              D4 XMPDB2 H2 XMPB_2 D5 XMPDB3} $cr_centre $cr_tap_y $cr_track 3.75]

# Gate tracks, each leaving at the left end for the sinks in row A
# gate_r and gate_o stay 1.2 um or more apart along their whole run, because the
# coupling between them slows the turn-off
set row_a_tracks {bias 79.2 leg_h 79.8 gate_r 79.5 gate_o 81.0}
set exits [list gate_r 71.8 $cg_track gate_o 69.8 $cr_track]
hline metal1 $cg_track 67.4 $gate_r_end
hline metal1 $cr_track 69.8 $gate_o_end
foreach {net x y} $exits {
    via1 $x $y
    drop [list $x $y] [dict get $row_a_tracks $net]
}

# fall leaves XMPF's drain on a trunk that runs straight down to the mirror and the
# detector. mir leaves XMPR's drain straight down to the mirror's gate line.
set trunk_x $cg_centre
set drain_low [expr {$cg_tap_y + 1.05}]
via1 $trunk_x $drain_low
set mir_x $cr_centre
set mir_y [expr {$cr_tap_y + 1.05}]
via1 $mir_x $mir_y

# Wells: vrs joins the two XMPA wells on metal4 at the lower taps, vos the two XMPB
# wells at the upper taps. The vrs column lands on the left lower tap. The vos column
# stands right of the upper row, on the side of its trim switches, to keep vos short.
set vrs_x [expr {$cg_centre - 6.245}]
set vos_x [expr {$cr_centre + 11.955}]
set vrs_right [expr {$cg_centre + 7.89}]
set vos_left [expr {$cr_centre - 6.245}]
set vos_right [expr {$cr_centre + 7.89}]
stack $vrs_x $cg_tap_y 3
via3 $vrs_x $cg_tap_y
stack $vrs_right $cg_tap_y 4
hline metal4 $cg_tap_y $vrs_x $vrs_right 0.3
stack $vos_left $cr_tap_y 4
stack $vos_right $cr_tap_y 4
via3 $vos_x $cr_tap_y
hline metal4 $cr_tap_y $vos_left $vos_x 0.3

# vout reaches the XMPF well from its metal4 column below, on metal3 under the tap.
# vrect2 leaves the XMPR well up to its metal4 run over the rows.
set vout_x 94.0
set vout_tap [expr {$cg_centre + 0.655}]
set vout_join [expr {$cg_tap_y - 1.2}]
stack $vout_tap $cg_tap_y 3
vline metal3 $vout_tap $vout_join $cg_tap_y 0.3
hline metal3 $vout_join [expr {$vout_tap - 0.15}] $vout_x 0.3
via3 $vout_x $vout_join
set vrect2_tap [expr {$cr_centre + 0.645}]
set vrect2_row 101.35
stack $vrect2_tap $cr_tap_y 3
vline metal3 $vrect2_tap $cr_tap_y $vrect2_row 0.3
via3 $vrect2_tap $vrect2_row

# UNIT ARRAY
# Every nfet_01v8 W 1 L 4 unit of the comparator in two rows that share a substrate
# rail. Row A drains go up to the gate tracks and row B drains down to the trim
# switches. A dummy closes each end of each row.

set rail_y 76.1
set row_a_edge 77.8
set row_b_edge 74.4
set t1_y 71.6
set t2_y 72.4
set ref_y 73.6

# The gate_r and gate_o sinks alternate left of the common-gate rows, and XMNBIAS
# stands right under its diode XMPBIAS.
set row_a {XMNDA0 XMNA0 XMNB0 XMNA1 XMNB1 XMNA2 XMNH2 XMNHUA XMNHUB XMNHUC
           XMNBIAS XMNH XMNDA1}
set row_b {XMNDB0 XMNUP2A XMNUP2B XMNUP2C XMNUP2D XMNUP1A XMNUP1B XMNUP0A
           XMNREF0 XMNREF1 XMNREF2 XMNREF3 XMNREF4 XMNREF5 XMNREF6 XMNREF7 XMNREF8 XMNREF9
           XMNUN0A XMNUN1A XMNUN1B XMNUN2A XMNUN2B XMNUN2C XMNUN2D XMNDB1}

set p 0
foreach name $row_a {
    if {$name eq "-"} {
        incr p
        continue
    }
    mos $name sky130_fd_pr__nfet_01v8 1 4 [expr {46.0 + 5 * $p}] $row_a_edge up
    incr p
}
set p 0
foreach name $row_b {
    mos $name sky130_fd_pr__nfet_01v8 1 4 [expr {18.5 + 5 * $p}] $row_b_edge down
    incr p
}
tap p 16.0 146.0 $rail_y

foreach name [concat [lsearch -all -inline -not $row_a -] $row_b] {
    extend $name 0 $rail_y
    if {[string match XMND* $name]} {
        extend $name 1 $rail_y
        tie_gate $name
    }
}

# Gate lines: vbn along row A, and along row B vbn, iref under the reference
# units, vbn again
set vbn_x [expr {[dv XMNH x] + 2.75}]
hline metal1 [bary XMNA0] [expr {[dv XMNA0 x] - 1.98}] [expr {$vbn_x + 0.115}]
foreach {first last} {XMNUP2A XMNUP0A XMNREF0 XMNREF9 XMNUN0A XMNUN2D} {
    hline metal1 [bary $first] [expr {[dv $first x] - 1.98}] [expr {[dv $last x] + 1.98}]
}

# Metal1 tab below a row B gate line, between unit name and its right neighbour
proc tab {name y} {
    set x [expr {[dv $name x] + 2.75}]
    vline metal1 $x [bary $name] [expr {$y - 0.15}] 0.3
    via1 $x $y
    list $x $y
}

# Row A drains, each to its own track
foreach {names track} {
    {XMNH XMNH2} bias
    {XMNHUA XMNHUB XMNHUC} leg_h
    {XMNA0 XMNA1 XMNA2} gate_r
    {XMNB0 XMNB1} gate_o} {
    foreach name $names {
        drop [colvia $name 1] [dict get $row_a_tracks $track]
    }
}
hline metal1 [dict get $row_a_tracks gate_r] [col XMNA0 1] [col XMNA2 1]
hline metal1 [dict get $row_a_tracks gate_o] [col XMNB0 1] [lindex $exits 4]

# Row B drains: the reference diodes onto their own gate line, the legs onto T1
foreach name {XMNREF0 XMNREF1 XMNREF2 XMNREF3 XMNREF4 XMNREF5 XMNREF6 XMNREF7 XMNREF8 XMNREF9} {
    lassign [colvia $name 1] x y
    vline metal2 $x $y $ref_y 0.2
}
hline metal2 $ref_y [col XMNREF0 1] [col XMNREF9 1] 0.23
tab XMNREF0 $ref_y
tab XMNREF8 $ref_y
foreach {first last} {XMNUP2A XMNUP2D XMNUP1A XMNUP1B XMNUP0A XMNUP0A
                      XMNUN0A XMNUN0A XMNUN1A XMNUN1B XMNUN2A XMNUN2D} {
    hline metal1 $t1_y [expr {[col $first 1] - 0.3}] [expr {[col $last 1] + 0.3}]
}
foreach name {XMNUP2A XMNUP2B XMNUP2C XMNUP2D XMNUP1A XMNUP1B XMNUP0A
              XMNUN0A XMNUN1A XMNUN1B XMNUN2A XMNUN2B XMNUN2C XMNUN2D} {
    drop [colvia $name 1] $t1_y
}

# vbn: both row B leg groups down to T2, row A through metal3 at its right end
drop [tab XMNUP2C $ref_y] $t2_y
drop [tab XMNUN2A $ref_y] $t2_y
# vbn_x sits close to the dummy's gate bar, so its metal1 stays narrow
vline metal1 $vbn_x [bary XMNH] 78.75 0.23
stack $vbn_x 78.6 3
vline metal3 $vbn_x $t2_y 78.6 0.3
stack $vbn_x $t2_y 3
hline metal1 $t2_y [expr {[dv XMNUP2C x] + 2.75}] [expr {[dv XMNUN2A x] + 2.75}]

# vrs and vos down from their runs under the resistors to the switch row
set switch_track 68.6
set vrs_run [expr {$ry(XRN8) - 1.1}]
set vos_run [expr {$ry(XRN8) - 2.5}]
vline metal3 $vrs_x $switch_track $vrs_run 0.3
vline metal3 $vos_x $switch_track $vos_run 0.3

# SWITCH ROW
# Trim switches under their legs, the offset leg and the bias switches under the
# reference units. vrs and vos run on metal2 under the row.

set switch_edge 69.8
set strip_y 67.3
set pin_y 66.0

foreach {name x gate} {XMNTP2 33.0 trimp2 XMNTP1 48.0 trimp1 XMNTP0 56.04 trimp0
                        XMNTN0 111.04 trimn0 XMNTN1 118.0 trimn1 XMNTN2 133.0 trimn2} {
    mos $name sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 $x $switch_edge down
    extend $name 0 $t1_y
    lassign [colvia $name 1 0.55] xd yd
    vline metal2 $xd $yd $switch_track 0.2
    lassign [gatevia $name 3] xg yg
    vline metal3 $xg $pin_y $yg 0.3
    set pin($gate) [list $xg $pin_y]
}
hline metal2 $switch_track [expr {[col XMNTP2 1] + 0.45}] $vrs_x 0.3
hline metal2 $switch_track $vos_x [expr {[col XMNTN2 1] + 0.65}] 0.3
via2 $vrs_x $switch_track
via2 $vos_x $switch_track

# START-UP SINKS
# The sinks sit on the substrate strip with their gates dropped onto T2. Each switch
# stands right under the exit of its gate net, which comes down on metal3, so gate_r
# and gate_o gain only these short columns. hold reaches the switch gates on metal2
# between the unit rows.
set sr_y 69.6
set so_y 69.1
set hold_y 75.65
foreach {name x} {XMNSR 63.0 XMNSO 77.0} {
    mos $name sky130_fd_pr__nfet_01v8 2 4 $x 70.6 up 2
    extend $name 0 $strip_y
    extend $name 2 $strip_y
    joinbars $name
    # the gate via stands over a finger, clear of the drain column in the middle
    set x [finger $name 0]
    via1 $x [bary $name]
    drop [list $x [bary $name]] $t2_y
}
foreach {name net x top} [list XMNSOS gate_o [expr {[lindex $exits 4] - 0.945}] 3 \
                              XMNSRS gate_r [expr {[lindex $exits 1] - 0.945}] 2] {
    mos $name sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 $x 70.6 up
    lassign [colvia $name 1 0.55] xd yd
    via2 $xd $yd
    vline metal3 $xd $yd [dict get $row_a_tracks $net] 0.3
    via2 $xd [dict get $row_a_tracks $net]
    set hold_gate($name) [gatevia $name $top]
}
hline metal2 [bary XMNSOS] [dv XMNSOS x] [dv XMNSRS x] 0.2

# sr and so from the sink drains to the switch sources
lassign [colvia XMNSR 1] x y
hline metal2 $sr_y $x [col XMNSRS 0] 0.2
extend XMNSRS 0 $sr_y
via1 [col XMNSRS 0] $sr_y
lassign [colvia XMNSO 1] x y
vline metal2 $x $y $so_y 0.2
hline metal2 $so_y [col XMNSOS 0] $x 0.2
extend XMNSOS 0 $so_y
via1 [col XMNSOS 0] $so_y

mos XMNPASS sky130_fd_pr__nfet_01v8_lvt 1 0.15 88.0 $switch_edge down
extend XMNPASS 1 $t2_y
lassign [colvia XMNPASS 0 -0.6] xi yi
vline metal2 $xi $yi $ref_y 0.2
lassign [gatevia XMNPASS 3] xg yg
vline metal3 $xg $pin_y $yg 0.3
set pin(en) [list $xg $pin_y]
set en_pass [list $xg $yg]

mos XMPPASS sky130_fd_pr__pfet_01v8_lvt 1 0.35 92.5 $switch_edge down
extend XMPPASS 1 $t2_y
lassign [colvia XMPPASS 0 -0.6] xp yp
hline metal2 $yp $xi $xp 0.2
lassign [gatevia XMPPASS 3] xg yg
vline metal3 $xg [expr {$pin_y + 0.45}] $yg 0.3
via2 $xg [expr {$pin_y + 0.6}]
set enb_join [list $xg [expr {$pin_y + 0.6}]]
rect nwell 91.4 68.9 95.6 71.3
tap n 93.6 94.4 70.3
set vout_x 94.0

mos XMNOFF sky130_fd_pr__nfet_01v8 0.42 0.15 97.5 $switch_edge down
extend XMNOFF 0 $t2_y
lassign [colvia XMNOFF 1 0.55] xs ys
via2 $xs $ys
vline metal3 $xs $strip_y $ys 0.3
stack $xs $strip_y 3
lassign [gatevia XMNOFF 3] xg yg
vline metal3 $xg $pin_y $yg 0.3
hline metal2 [lindex $enb_join 1] [lindex $enb_join 0] $xg 0.3
via2 $xg [lindex $enb_join 1]
set pin(en_b) [list $xg $pin_y]

# Substrate strip under the row, tied to the array rail at both ends
tap p 16.0 146.0 $strip_y
foreach x {20.0 144.0} {
    stack $x $strip_y 3
    vline metal3 $x $strip_y $rail_y 0.3
    stack $x $rail_y 3
}

# HYSTERESIS SWITCH
# XMNHS sits right of the vrs column, its left column on vrs.
mos XMNHS sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 80.8 82.6 down
lassign [colvia XMNHS 0 -0.6] xv yv
hline metal2 $yv $vrs_x $xv 0.2
via2 $vrs_x $yv
set leg_h_x [lindex [colvia XMNHS 1 0.55] 0]
drop [list $leg_h_x [mid XMNHS]] [dict get $row_a_tracks leg_h]
hline metal1 [dict get $row_a_tracks leg_h] $leg_h_x [col XMNHUC 1]
lassign [gatevia XMNHS 3] xg yg
set close_b_top [list $xg $yg]

# MIRROR, CLAMP AND DETECTOR
# Every device on fall stands on the trunk from XMPF, so that fall stays short. The
# mirror pair sits right under the common-gate rows with XMNM2's drain on the trunk. Below it one
# row of NMOS with gates down holds the detector, the clamp and its switch and the det
# inverter's NMOS, on a substrate rail shared with the mirror. A row of PMOS in a vout
# well faces it with gates up: the pull-up on fall, the det source, the det inverter's
# PMOS and the vbp diode. det and mir stay within a few um.
set mirror_edge 87.12
set n_rail_y 86.02
set n_row 84.5
set p_row 83.18
set p_rail_y 80.6
set bias_y [dict get $row_a_tracks bias]

# Matched pair between two dummies, all four in the same orientation with the drain on
# the left column
set mirror_x [expr {$trunk_x + 2.145}]
foreach {name offset} {XMNMD0 -5 XMNM2 0 XMNM1 5 XMNMD1 10} {
    mos $name sky130_fd_pr__nfet_01v8_lvt 0.5 4 [expr {$mirror_x + $offset}] $mirror_edge up
    extend $name 1 $n_rail_y
}
foreach name {XMNMD0 XMNMD1} {
    extend $name 0 $n_rail_y
    tie_gate $name
}
tap p [expr {$mirror_x - 7.4}] [expr {$mirror_x + 13.1}] $n_rail_y
set vss_column [expr {$mirror_x + 12.7}]
stack $vss_column $n_rail_y 3
vline metal3 $vss_column $rail_y $n_rail_y 0.3
stack $vss_column $rail_y 3

# mir: one metal1 line over both gate bars, the diode's drain onto it, and XMPR from
# above
hline metal1 [bary XMNM2] [expr {[dv XMNM2 x] - 1.98}] [expr {[dv XMNM1 x] + 1.98}]
vline metal1 [col XMNM1 0] [dv XMNM1 high] [bary XMNM1]
vline metal2 $mir_x [bary XMNM2] $mir_y 0.14
via1 $mir_x [bary XMNM2]

foreach {name model w l x} [list \
        XMNDET sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 $trunk_x \
        XMNCM sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 [expr {$trunk_x + 1.555}] \
        XMNCMS sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 [expr {$trunk_x + 2.855}] \
        XMNI3 sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 [expr {$trunk_x + 6.355}]] {
    mos $name $model $w $l $x $n_row down
}
foreach {name model w l offset nf} {
    XMPFU sky130_fd_pr__pfet_01v8 0.42 0.35 -0.39 1
    XMPDET sky130_fd_pr__pfet_01v8_lvt 2 2 2.8 2
    XMPI3 sky130_fd_pr__pfet_01v8_lvt 0.42 1 6.355 1
    XMPBIAS sky130_fd_pr__pfet_01v8_lvt 1 2 8.955 1
} {
    mos $name $model $w $l [expr {$trunk_x + $offset}] $p_row up $nf
}
extend XMNDET 0 $n_rail_y
extend XMNI3 0 $n_rail_y
foreach {name k} {XMPFU 0 XMPDET 0 XMPDET 2 XMPI3 0 XMPBIAS 0} {
    extend $name $k $p_rail_y
}
rect nwell [expr {$trunk_x - 1.645}] 80.2 [expr {$trunk_x + 10.755}] [expr {$p_row + 0.72}]
tap n [expr {$trunk_x - 1.245}] [expr {$trunk_x + 10.355}] $p_rail_y
stack $vout_x $p_rail_y 4

# fall: the trunk lands on XMNM2's drain and ends on the detector's gate bar, which
# carries the clamp's gate and drain. The pull-up's drain comes straight up into the
# trunk's via on a narrow metal1 strip, kept 0.14 um clear of the pull-up's own gate
# bar and via.
vline metal2 $trunk_x [bary XMNDET] $drain_low 0.14
colvia XMNM2 0
via1 $trunk_x [bary XMNDET]
hline metal1 [bary XMNDET] $trunk_x [dv XMNCM x]
vline metal1 [col XMNCM 0] [bary XMNCM] [dv XMNCM low]
vline metal1 [expr {[dv XMPFU x] + 0.39}] [mid XMPFU] [bary XMNDET] 0.17

# cmx, and the clamp switch over to mir
hline metal1 [mid XMNCMS] [col XMNCM 1] [col XMNCMS 0]
lassign [colvia XMNCMS 1] x y
vline metal2 $x $y [bary XMNM2] 0.14
via1 $x [bary XMNM2]

# en: the pull-up and the clamp switch on one metal3 stub
lassign [gatevia XMPFU 3] en_x en_top
lassign [gatevia XMNCMS 3] x y
rect metal3 [expr {$en_x - 0.19}] [expr {$en_top - 0.19}] [expr {$en_x + 0.19}] [expr {$y + 0.15}]
hline metal3 $y $en_x $x 0.3

# det: detector drain down to the det source's drain and across to the inverter, whose
# gate bars face each other
set det_y [mid XMPDET]
lassign [colvia XMNDET 1] x y
vline metal2 $x $det_y $y 0.14
via1 [col XMPDET 1] $det_y
hline metal2 $det_y [expr {$x - 0.07}] [expr {[dv XMPI3 x] + 0.07}] 0.14
vline metal2 [dv XMPI3 x] $det_y [bary XMPI3] 0.14
via1 [dv XMPI3 x] [bary XMPI3]
vline metal1 [dv XMPI3 x] [bary XMPI3] [bary XMNI3]

# fall_x: the inverter's drains, then down to the bus band
set fall_x_x [col XMPI3 1]
set fall_x_top 80.3
colvia XMNI3 1 [expr {$fall_x_x - [col XMNI3 1]}]
colvia XMPI3 1
vline metal2 $fall_x_x $fall_x_top [mid XMNI3] 0.2
via2 $fall_x_x $fall_x_top

# vbp: the diode XMPBIAS and the det source's bars joined over the inverter on
# metal3, and the sink XMNBIAS straight up from row A
joinbars XMPDET
hline metal1 [bary XMPBIAS] [dv XMPBIAS x] [col XMPBIAS 1]
vline metal1 [col XMPBIAS 1] [dv XMPBIAS high] [bary XMPBIAS]
set vbp_left [expr {[finger XMPDET 1] + 0.6}]
set vbp_right [expr {[dv XMPBIAS x] - 0.6}]
stack $vbp_left [bary XMPDET] 3
stack $vbp_right [bary XMPBIAS] 3
hline metal3 [bary XMPDET] $vbp_left $vbp_right 0.3
lassign [colvia XMNBIAS 1] x y
vline metal2 $x $y [mid XMPBIAS] 0.2
hline metal2 [mid XMPBIAS] [col XMPBIAS 1] $x 0.2
via1 [col XMPBIAS 1] [mid XMPBIAS]

proc mim {name w x y {flip 0}} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set params [dict merge $params [dict create w $w l $w]]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    # the bottom plate reaches w/2 + 0.93 either side of the cell origin
    move to [expr {$x - $w / 2.0 - 0.93}] [expr {$y - ($y2 - $y1) / 2.0}]
    if {$flip} {sideways}
}

mim XCH 3.2 116.0 84.0
# top plate to the hold column, bottom plate to the array rail
set hold_x 122.3
hline metal1 $bias_y $hold_x [col XMNH2 1]
stack $hold_x $bias_y 3
lassign $hold_gate(XMNSOS) x y
vline metal3 $x $y $hold_y 0.3
via2 $x $hold_y
hline metal2 $hold_y $x $hold_x 0.2
via2 $hold_x $hold_y
vline metal3 $hold_x $bias_y 87.5 0.3
vline metal4 115.3 85.0 87.5 1.0
hline metal4 87.5 115.3 $hold_x 0.6
via3 $hold_x 87.5
vline metal4 118.27 80.8 82.5 0.48
via3 118.27 80.8
vline metal3 118.27 $rail_y 80.8 0.3
stack 118.27 $rail_y 3

# LOGIC
# NMOS row under the substrate rail with gates down, PMOS row over the vout rail with
# gates up, and four metal1 tracks between them.

set vss_rail 57.0
set vout_rail 49.6
set n_edge 55.85
set p_edge 51.5
set level {1 54.4 2 53.8 3 53.2 4 52.6}
proc lv {k} {
    global level
    dict get $level $k
}

tap p 93.0 147.4 $vss_rail
tap n 93.0 147.4 $vout_rail
rect nwell 92.6 48.95 128.0 52.4

# PMOS: name model w l x
foreach {name model w l x} {
    XMPH sky130_fd_pr__pfet_01v8 0.42 0.35 111.0
    XMPK sky130_fd_pr__pfet_01v8_lvt 1 1 113.5
    XMPN1 sky130_fd_pr__pfet_01v8_lvt 1.26 1 116.0
    XMPN2 sky130_fd_pr__pfet_01v8_lvt 1.26 1 118.0
    XMPN4 sky130_fd_pr__pfet_01v8_lvt 1.26 1 120.0
    XMPI2 sky130_fd_pr__pfet_01v8_lvt 0.42 1 122.0
} {
    mos $name $model $w $l $x $p_edge up
}
foreach {name x} {XMNN1 116.0 XMNN2 118.0 XMNN4 120.0 XMNI2 122.0} {
    mos $name sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 $x $n_edge down
    extend $name 0 $vss_rail
}
foreach name {XMPH XMPK XMPN1 XMPI2} {
    extend $name 0 $vout_rail
}
tie_gate XMPK

# Inverters and the NOR gate: one metal2 line joins the two gate bars, another the
# two drains
proc column {p n {drains 1}} {
    set x [dv $p x]
    via1 $x [bary $p]
    lassign [gatevia $n] xg yg
    vline metal2 $x [bary $p] $yg 0.2
    if {$drains} {
        set xd [expr {$x + 0.8}]
        colvia $p 1 [expr {$xd - [col $p 1]}]
        colvia $n 1 [expr {$xd - [col $n 1]}]
        vline metal2 $xd [mid $p] [mid $n] 0.2
        return $xd
    }
}
set xd_i2 [column XMPI2 XMNI2]
foreach k {1 2 4} {
    column XMPN$k XMNN$k 0
    set xn [expr {[dv XMNN$k x] + 0.8}]
    colvia XMNN$k 1 [expr {$xn - [col XMNN$k 1]}]
    vline metal2 $xn [mid XMNN$k] [lv 4] 0.2
    via1 $xn [lv 4]
}
# series PMOS stack of the NOR gate
foreach {a b} {XMPN1 XMPN2 XMPN2 XMPN4} {
    hline metal1 [mid $a] [col $a 1] [col $b 0] 0.23
}
set xd_n4 [expr {[dv XMPN4 x] + 0.8}]
drop [colvia XMPN4 1 [expr {$xd_n4 - [col XMPN4 1]}]] [lv 4]

# Hold precharge and keeper
set xd [expr {[dv XMPH x] + 0.8}]
drop [colvia XMPH 1 [expr {$xd - [col XMPH 1]}]] [lv 2]
drop [gatevia XMPH] [lv 4]
drop [colvia XMPK 1] [lv 2]

# Taps of the tracks onto the gate lines
via1 [dv XMPN2 x] [lv 2]
via1 [dv XMPN4 x] [lv 1]
via1 [dv XMPI2 x] [lv 4]
via1 $xd_i2 [lv 2]

# Tracks. close leaves the NOR gate between XMPK and XMPN1, straight down to the driver.
set close_x 115.0
foreach {k x1 x2} [list \
        1 103.8 [dv XMPN4 x] \
        4 106.4 [dv XMPH x] \
        2 [expr {[dv XMPH x] + 0.8}] [dv XMPN2 x] \
        4 $close_x [dv XMPI2 x] \
        2 $xd_i2 [expr {$xd_i2 + 0.6}]] {
    hline metal1 [lv $k] $x1 $x2
}

# BUS BAND
# Nets from the comparator come down on metal3, cross over on metal2 and drop onto
# the logic tracks.

foreach {net from_x to_x bus_y k} [list \
        close_b [lindex $close_b_top 0] [expr {$xd_i2 + 0.6}] 65.3 2 \
        fall_x $fall_x_x 103.8 64.6 1 \
        hold $hold_x 115.0 63.2 2 \
        en [lindex $pin(en) 0] 106.4 61.8 4 \
        en_b [lindex $pin(en_b) 0] [dv XMPN1 x] 61.1 0] {
    via2 $from_x $bus_y
    hline metal2 $bus_y $from_x $to_x 0.3
    via2 $to_x $bus_y
    if {$k > 0} {
        vline metal3 $to_x [lv $k] $bus_y 0.3
        stack $to_x [lv $k] 3
    } else {
        vline metal3 $to_x 54.0 $bus_y 0.3
        via2 $to_x 54.0
    }
    set bus($net) $from_x
}
hline metal2 61.8 106.4 118.5 0.3
via2 118.5 61.8
# metal3 from each source down to its bus line
vline metal3 [lindex $close_b_top 0] 65.3 [lindex $close_b_top 1] 0.3
vline metal3 [lindex $pin(en) 0] 61.8 $pin_y 0.3
vline metal3 [lindex $pin(en_b) 0] 61.1 $pin_y 0.3
vline metal3 $hold_x 63.2 $bias_y 0.3
vline metal3 $fall_x_x 64.6 $fall_x_top 0.3
# en over to the pull-up beside the fall trunk, clear of it on metal3
lassign $en_pass x y
rect metal3 [expr {$en_x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
vline metal3 $en_x [expr {$y - 0.15}] $en_top 0.3

# DRIVER
# Tapered inverters with the enabled foot XMN4 under the output NMOS and the lvt
# pull-up XMP4 on vsw. XMN3 has vsw on its left column and tail on its right. The lvt
# XMP3B stands beside XMP3 in parallel with it.
set dn_edge 35.7
set dp_edge 39.0
set dvss_rail 14.9
set d_tracks {d1 36.7 d2 37.3 vsw 37.9}

mos XMP1 sky130_fd_pr__pfet_01v8_lvt 1.5 1 104.0 $dp_edge down
mos XMN1 sky130_fd_pr__nfet_01v8_lvt 1 0.5 104.0 $dn_edge up
mos XMP2 sky130_fd_pr__pfet_01v8_lvt 4 1 107.5 $dp_edge down
mos XMN2 sky130_fd_pr__nfet_01v8_lvt 2 0.5 107.5 $dn_edge up
mos XMP3B sky130_fd_pr__pfet_01v8_lvt 4 1 110.68 $dp_edge down 2
mos XMP3 sky130_fd_pr__pfet_01v8 6 0.35 114.0 $dp_edge down 4
mos XMN3 sky130_fd_pr__nfet_01v8_lvt 10 0.5 114.0 $dn_edge up
mos XMN4 sky130_fd_pr__nfet_01v8_lvt 20 0.5 116.0 $dn_edge up
mos XMP4 sky130_fd_pr__pfet_01v8_lvt 2 1 118.5 $dp_edge down
tap p 100.0 119.0 $dvss_rail
rect nwell 100.0 38.3 120.0 49.0
# substrate ties beside the NMOS, which stand up to 21 um above the rail
foreach x {102.05 117.25} {
    rect psd [expr {$x - 0.25}] $dvss_rail [expr {$x + 0.25}] 35.5
    rect locali [expr {$x - 0.25}] $dvss_rail [expr {$x + 0.25}] 35.5
    rect metal1 [expr {$x - 0.25}] $dvss_rail [expr {$x + 0.25}] 35.5
    rect psc [expr {$x - 0.085}] [expr {$dvss_rail + 0.4}] [expr {$x + 0.085}] 35.2
    rect mcon [expr {$x - 0.085}] [expr {$dvss_rail + 0.4}] [expr {$x + 0.085}] 35.2
}

foreach name {XMP1 XMN1 XMP2 XMN2 XMP4} {
    extend $name 0 [expr {[dv $name pch] ? $vout_rail : $dvss_rail}]
}
extend XMN4 1 $dvss_rail
foreach k {0 2} {extend XMP3B $k $vout_rail}
foreach k {0 2 4} {extend XMP3 $k $vout_rail}
joinbars XMP3B
joinbars XMP3

# first stage: close in, d1 out
set xd1 [column XMP1 XMN1]
via1 $xd1 [dict get $d_tracks d1]
# second stage: d1 in, d2 out
set xg2 [dv XMN2 x]
via1 $xg2 [bary XMP2]
lassign [gatevia XMN2] xg yg
vline metal2 $xg2 [bary XMP2] $yg 0.2
via1 $xg2 [dict get $d_tracks d1]
hline metal1 [dict get $d_tracks d1] $xd1 $xg2
drop [colvia XMP2 1] [dict get $d_tracks d2]
drop [colvia XMN2 1 [expr {[col XMP2 1] - [col XMN2 1]}]] [dict get $d_tracks d2]
# output stage: d2 in, vsw out, tail over to the foot
via1 [dv XMP3 x] [bary XMP3]
lassign [gatevia XMN3] xg yg
vline metal2 [dv XMP3 x] [bary XMP3] $yg 0.2
via1 [dv XMP3 x] [dict get $d_tracks d2]
hline metal1 [dict get $d_tracks d2] [col XMP2 1] [dv XMP3 x]
foreach k {1 3} {
    drop [colvia XMP3 $k] [dict get $d_tracks vsw]
}
lassign [colvia XMN3 0 -0.9] xv yv
drop [list $xv $yv] [dict get $d_tracks vsw]
hline metal1 [mid XMN3] [col XMN3 1] [col XMN4 0] 0.23
lassign [colvia XMP4 1] xp yp
drop [list $xp $yp] [dict get $d_tracks vsw]
hline metal1 [dict get $d_tracks vsw] [col XMP3B 1] $xp
# XMP3B: gate from the d2 track at its first finger, drain onto the vsw track
drop [list [finger XMP3B 0] [bary XMP3B]] [dict get $d_tracks d2]
via1 [finger XMP3B 0] [bary XMP3B]
drop [colvia XMP3B 1] [dict get $d_tracks vsw]

# en down from its bus line to the pull-up and the foot
set en_x [dv XMP4 x]
stack $en_x [bary XMP4] 3
lassign [gatevia XMN4 3] xg yg
vline metal3 $en_x [expr {$yg - 0.15}] 61.8 0.3
hline metal3 $yg $xg $en_x 0.3

# close from the logic down to the first stage, on metal2 over the PMOS drains
set close_y 45.6
stack $close_x [lv 4] 3
vline metal3 $close_x $close_y [lv 4] 0.3
via2 $close_x $close_y
hline metal2 $close_y [dv XMP1 x] $close_x 0.2
vline metal2 [dv XMP1 x] $close_y [bary XMP1] 0.2

# PATH SWITCH
# Own n-well on the selector's well net inside a substrate guard ring on vss.
set sw_edge 40.0
mos XMPSW sky130_fd_pr__pfet_01v8_lvt 4 0.5 130.0 $sw_edge down 4
mos XMPS1 sky130_fd_pr__pfet_01v8_lvt 0.5 0.35 134.0 44.0 up
mos XMPS2 sky130_fd_pr__pfet_01v8_lvt 0.5 0.35 135.6 44.0 up
mos XMPS3 sky130_fd_pr__pfet_01v8_lvt 0.5 0.35 132.7 $sw_edge down
rect nwell 127.5 39.0 137.6 45.6
tap n 134.4 135.2 42.4
vline metal1 134.8 [mid XMPS3] [mid XMPS1] 0.23
hline metal1 [mid XMPS3] [col XMPS3 1] 134.8 0.23
hline metal1 [mid XMPS1] [col XMPS1 1] [col XMPS2 0] 0.23

# vrect2 on metal3 over the sources, vhp on metal2 above the drains
lassign [colvia XMPS3 0] x y
via2 $x $y
vline metal3 $x $y [mid XMPSW] 0.3
foreach k {0 2 4} {
    lassign [colvia XMPSW $k] x y
    via2 $x $y
}
hline metal3 [mid XMPSW] [col XMPSW 0] [expr {[col XMPS1 0] + 0.15}] 0.4
lassign [colvia XMPS1 0] x y
via2 $x $y
vline metal3 $x [expr {[mid XMPSW] - 0.2}] 46.55 0.3
set vhp_y 45.0
foreach k {1 3} {
    lassign [colvia XMPSW $k] x y
    vline metal2 $x $y $vhp_y 0.2
}
drop [gatevia XMPS1] $vhp_y
lassign [colvia XMPS2 1 0.5] x y
vline metal2 $x $y $vhp_y 0.2
hline metal2 $vhp_y [col XMPSW 1] $x 0.3
lassign [gatevia XMPS2 3] xg yg
vline metal3 $xg $yg 46.55 0.3
hline metal3 46.4 [col XMPS1 0] [expr {$xg + 0.15}] 0.3

# gate from the driver's vsw track, with XMPS3 on the same gate bar
joinbars XMPSW
hline metal1 [bary XMPSW] [finger XMPSW 3] [dv XMPS3 x]
lassign [gatevia XMPSW] xg yg
vline metal2 $xg [dict get $d_tracks vsw] $yg 0.2
hline metal2 [dict get $d_tracks vsw] $xp $xg 0.3

# guard ring
set ring {126.0 37.4 139.1 47.2}
lassign $ring x1 y1 x2 y2
foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                      $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
    rect psd $a $b $c $d
    rect locali $a $b $c $d
    rect metal1 $a $b $c $d
}
foreach {a b c d} [list [expr {$x1 + 0.7}] [expr {$y1 + 0.165}] [expr {$x2 - 0.7}] [expr {$y1 + 0.335}] \
                      [expr {$x1 + 0.7}] [expr {$y2 - 0.335}] [expr {$x2 - 0.7}] [expr {$y2 - 0.165}] \
                      [expr {$x1 + 0.165}] [expr {$y1 + 0.7}] [expr {$x1 + 0.335}] [expr {$y2 - 0.7}] \
                      [expr {$x2 - 0.335}] [expr {$y1 + 0.7}] [expr {$x2 - 0.165}] [expr {$y2 - 0.7}]] {
    rect psc $a $b $c $d
    rect mcon $a $b $c $d
}

# SUPPLIES AND CHAIN ENDS
# vrect2 and vout leave the top strips and run down the right edge on metal4. vrs and
# vos leave the bottom strips and run on metal2 under the band to their columns.

set vrect2_x 149.0
set vout_edge 150.5
set vss_x 147.0

foreach {name x} [list XRP1 $vrect2_x XRN1 $vout_edge] {
    hline metal1 $ry($name) $res_right $x 0.25
    stack $x $ry($name) 4
}
foreach {name x y column} [list XRP8 [expr {$res_right + 2.45}] $vrs_run $vrs_x \
                               XRN8 [expr {$res_right + 3.25}] $vos_run $vos_x] {
    hline metal1 $ry($name) $res_right $x 0.25
    via1 $x $ry($name)
    vline metal2 $x $ry($name) $y 0.3
    hline metal2 $y $column $x 0.3
    via2 $column $y
}

# vrect2 down to the switch, with a branch over the rows to the XMPR well
vline metal4 $vrect2_x 46.4 $ry(XRP1) 0.6
hline metal4 46.4 134.6 $vrect2_x 0.6
via3 134.6 46.4
hline metal4 $vrect2_row $vrect2_tap $vrect2_x 0.5

# vout down the right edge to the logic rail, and up the middle from the rail to the
# XMPF well
vline metal4 $vout_edge $vout_rail $ry(XRN1) 0.6
hline metal1 $vout_rail 147.4 [expr {$vout_edge + 0.3}] 0.5
stack $vout_edge $vout_rail 4
vline metal4 $vout_x $vout_rail $vout_join 1.0
stack $vout_x 70.3 4
stack $vout_x $vout_rail 4

# vss: every substrate rail and the guard ring onto one metal3 column
hline metal1 $rail_y 146.0 147.4 0.5
hline metal1 $dvss_rail 119.0 147.4 0.5
hline metal1 37.65 139.1 147.4 0.5
vline metal3 $vss_x $dvss_rail $rail_y 0.3
foreach y [list $rail_y $vss_rail 37.65 $dvss_rail] {
    stack $vss_x $y 3
}

# FEED-FORWARD CAPACITORS
# XCFR stands left of the common-gate rows over the gate_r sinks, XCFO right of the
# upper row beside the vos column. Each bottom plate is the gate net and each top
# plate the input, fed on metal4. XCKR sits on the close column in the driver, so
# close gains only a short stub and gate_r comes down to it on metal4.
mim XCFR 10 61.73 87.3
stack 67.4 $cg_track 3
rect metal3 67.21 92.4 67.59 [expr {$cg_track + 0.19}]
hline metal4 $vrect2_row 60.0 $vrect2_tap 0.5
vline metal4 60.0 91.0 $vrect2_row 0.5

mim XCFO 10 109.27 93.6 1
hline metal1 $cr_track $gate_o_end 101.05
via1 101.05 $cr_track
vline metal2 101.05 97.3 $cr_track 0.2
hline metal2 97.3 100.95 104.4 0.2
via2 104.4 97.3
hline metal4 93.6 114.5 147.9 0.4
via3 147.9 93.6
hline metal3 93.6 147.9 $vout_edge 0.3
via3 $vout_edge 93.6

mim XCKR 2 111.57 47.3 1
hline metal4 47.3 112.3 $close_x 0.4
via3 $close_x 47.3

# gate_r from the XCFR tab down past the array, under the vout column on metal3 and
# over to the XCKR tab
set kick_y 59.0
vline metal4 67.4 [expr {$kick_y - 0.15}] 82.4 0.3
hline metal4 $kick_y 67.25 92.9 0.3
via3 92.9 $kick_y
hline metal3 $kick_y 92.9 95.1 0.3
via3 95.1 $kick_y
hline metal4 $kick_y 95.1 110.05 0.3
vline metal4 109.9 48.3 [expr {$kick_y + 0.15}] 0.3

# PORTS
# Labels in the schematic's port order, then the inner nets that the benches probe.
proc pin_label {text layer x y {half 0.1}} {
    box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $text c $layer
}
pin_label vrect2 metal4 140.0 $vrect2_row
pin_label vhp metal2 131.0 $vhp_y
pin_label vout metal4 $vout_edge 90.0
pin_label iref metal2 $xi 72.0
pin_label en metal3 {*}$pin(en)
pin_label en_b metal3 {*}$pin(en_b)
foreach name {trimp0 trimp1 trimp2 trimn0 trimn1 trimn2} {
    pin_label $name metal3 {*}$pin($name)
}
pin_label vss metal1 17.0 $rail_y
pin_label vsw metal2 121.0 [dict get $d_tracks vsw]
pin_label well metal1 134.8 42.6

# WRITE
select top cell
writeall force
gds write path_core.gds
quit -noprompt
