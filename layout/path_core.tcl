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
# Eight straight 165 um res_high_po, interleaved P N P N ..., all with the same
# orientation. P1 to P4 run from vrect2 to vrs and N1 to N4 from vout to vos.

set resistors {XRP1 XRN1 XRP2 XRN2 XRP3 XRN3 XRP4 XRN4}
set res_y 90.0
for {set i 0} {$i < 8} {incr i} {
    set name [lindex $resistors $i]
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    set params [dict merge $params {l 165 guard 0}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set rx($name) [expr {2.0 + 1.2 * $i}]
    place $name [expr {$rx($name) - ($x2 - $x1) / 2.0}] [expr {$res_y - ($y2 - $y1) / 2.0}]
}
set res_top [expr {$res_y + 84.55}]
set res_bottom [expr {$res_y - 84.55}]

# Series joints, metal1 stubs with a metal2 bridge over the resistor between
proc joint {a b y end} {
    global rx res_top res_bottom
    set from [expr {$end eq "top" ? $res_top : $res_bottom}]
    foreach name [list $a $b] {
        vline metal1 $rx($name) $from $y 0.25
        via1 $rx($name) $y
    }
    hline metal2 $y $rx($a) $rx($b) 0.23
}
joint XRP1 XRP2 [expr {$res_bottom - 1.05}] bottom
joint XRN1 XRN2 [expr {$res_bottom - 1.85}] bottom
joint XRP3 XRP4 [expr {$res_bottom - 1.05}] bottom
joint XRN3 XRN4 [expr {$res_bottom - 1.85}] bottom
joint XRP2 XRP3 [expr {$res_top + 0.85}] top
joint XRN2 XRN3 [expr {$res_top + 1.65}] top

# Chain ends, each lifted to its own height
foreach {name y} [list XRP4 [expr {$res_top + 2.45}] XRN4 [expr {$res_top + 3.25}] \
                      XRP1 [expr {$res_top + 4.05}] XRN1 [expr {$res_top + 5.45}]] {
    vline metal1 $rx($name) $res_top $y 0.25
    set end($name) [list $rx($name) $y]
}

# MIM CAPACITORS
# XCP and XCN side by side, mirrored about x = 81 so that the bottom-plate straps that
# the generator puts beside each capacitor both face the middle.

proc mim {name w x y {mirror 0}} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    # The generator clips w and l at 30 um unless these limits are cleared
    set params [dict merge $params [dict create w $w l $w wmax 0 lmax 0]]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    select cell $name
    if {$mirror} {sideways}
    lassign [box values] x1 y1 x2 y2
    # the bottom plate reaches w/2 + 0.93 either side of the cell origin
    move to [expr {$x - $w / 2.0 - 0.93}] [expr {$y - ($y2 - $y1) / 2.0}]
}

set cap_y 117.0
set xcp 62.57
set xcn 99.43
mim XCP 32 $xcp $cap_y
mim XCN 32 $xcn $cap_y 1

# COMMON-GATE QUAD
# Each device of the two pairs is split in two halves, placed point-symmetric in four
# n-wells: the wells on the diagonal TL-BR carry vrs and the other two vos, since every
# common-gate device has its body on its source. Both halves of a device share one
# centroid with every other device. Each well holds a dummy at either end.

set quad_bottom_tap 88.0
set quad_top_tap 95.8
set quad_low_edge 90.0
set quad_high_edge 93.8
# fall has no track here: its two halves are joined on metal4 over the bottom row
set quad_tracks {gate_o 91.6 rise 92.15 gate_r 92.7}

# name x row net-of-gate net-of-drain width
set quad {
    XMPDTL0 69.4 top   dummy  dummy  1.25
    XMPA_1  72.0 top   gate_r gate_r 1.25
    XMPR_1  74.6 top   gate_o rise   0.5
    XMPDTL1 77.2 top   dummy  dummy  1.25
    XMPDTR0 84.8 top   dummy  dummy  1.25
    XMPF_1  87.4 top   gate_r fall   1.25
    XMPB_1  90.0 top   gate_o gate_o 0.5
    XMPDTR1 92.6 top   dummy  dummy  1.25
    XMPDBL0 70.7 bottom dummy dummy  1.25
    XMPB_2  73.3 bottom gate_o gate_o 0.5
    XMPF_2  75.9 bottom gate_r fall   1.25
    XMPDBL1 78.5 bottom dummy dummy  1.25
    XMPDBR0 86.1 bottom dummy dummy  1.25
    XMPR_2  88.7 bottom gate_o rise   0.5
    XMPA_2  91.3 bottom gate_r gate_r 1.25
    XMPDBR1 93.9 bottom dummy dummy  1.25
}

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

foreach {name x row gnet dnet w} $quad {
    if {$row eq "top"} {
        mos $name sky130_fd_pr__pfet_01v8_lvt $w 1 $x $quad_high_edge down
        set tap_y $quad_top_tap
    } else {
        mos $name sky130_fd_pr__pfet_01v8_lvt $w 1 $x $quad_low_edge up
        set tap_y $quad_bottom_tap
    }
    extend $name 0 $tap_y
    if {$gnet eq "dummy"} {
        extend $name 1 $tap_y
        tie_gate $name
        continue
    }
    drop [gatevia $name] [dict get $quad_tracks $gnet]
    if {$dnet ne "fall"} {
        drop [colvia $name 1] [dict get $quad_tracks $dnet]
    }
}

# Wells and their ties
foreach {x1 x2 y1 y2 tap_y} [list \
        68.1 78.5 93.2 96.45 $quad_top_tap \
        83.5 93.9 93.2 96.45 $quad_top_tap \
        69.4 79.8 87.35 90.6 $quad_bottom_tap \
        84.8 95.2 87.35 90.6 $quad_bottom_tap] {
    rect nwell $x1 $y1 $x2 $y2
    tap n [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] $tap_y
}

# Channel tracks and their exits to the array below, all at the left edge of the
# quad, so that the space under its right half is left to fall
set row_a_tracks {bias 79.2 leg_h 79.8 gate_r 80.4 gate_o 81.0 rise 81.6}
foreach {net x1 x2} [list gate_r 66.5 [col XMPA_2 1] gate_o 67.1 [col XMPB_1 1] \
                         rise 67.7 [col XMPR_2 1]] {
    hline metal1 [dict get $quad_tracks $net] $x1 $x2
}
# fall joins the XMPF halves on metal4, away from the channel tracks, and leaves
# XMPF_1 on a metal2 trunk that runs straight down to its sinks
set trunk_x [col XMPF_1 1]
colvia XMPF_1 1
stack [col XMPF_2 1] [mid XMPF_2] 4
via2 $trunk_x [mid XMPF_2]
via3 $trunk_x [mid XMPF_2]
square metal3 $trunk_x [mid XMPF_2] 0.25
hline metal4 [mid XMPF_2] [col XMPF_2 1] $trunk_x 0.3
foreach {net x} {gate_r 66.5 gate_o 67.1 rise 67.7} {
    set y [dict get $quad_tracks $net]
    via1 $x $y
    drop [list $x $y] [dict get $row_a_tracks $net]
}

# vrs and vos come down from the bottom plates of XCP and XCN as metal3 and reach the
# four wells by mirrored paths
set vrs_x 79.24
set vos_x 82.76
hline metal1 $quad_top_tap 78.0 79.4 0.5
hline metal1 $quad_top_tap 82.6 84.0 0.5
stack $vrs_x $quad_top_tap 3
stack $vos_x $quad_top_tap 3
via2 $vrs_x 87.0
hline metal2 87.0 $vrs_x 85.6 0.3
vline metal2 85.6 87.0 $quad_bottom_tap 0.3
via1 85.6 $quad_bottom_tap
via2 $vos_x $quad_bottom_tap
hline metal2 $quad_bottom_tap 79.0 $vos_x 0.3
via1 79.0 $quad_bottom_tap

# UNIT ARRAY
# Every nfet_01v8 W 1 L 4 unit of the comparator in two rows that share a substrate
# rail. Row A drains go up to the quad's tracks and row B drains down to the trim
# switches. A dummy closes each end of each row.

set rail_y 76.1
set row_a_edge 77.8
set row_b_edge 74.4
set t1_y 71.6
set t2_y 72.4
set ref_y 73.6

# The five fall sinks stand together under the quad, so that fall stays short: its
# wiring is the slowest load of the turn-off.
set row_a {XMNDA0 XMNHUA XMNHUB XMNB0 XMNR0 XMNA0 XMNA1 XMNA2 XMNF0 XMNF1 XMNF2 XMNF3 XMNF4
           XMNA3 XMNA4 XMNR1 XMNB1 XMNHUC XMNH XMNBIAS XMNDA1}
set row_b {XMNDB0 XMNUP2A XMNUP2B XMNUP2C XMNUP2D XMNUP1A XMNUP1B XMNUP0A
           XMNREF0 XMNREF1 XMNREF2 XMNREF3 XMNREF4 XMNREF5 XMNREF6 XMNREF7 XMNREF8 XMNREF9
           XMNUN0A XMNUN1A XMNUN1B XMNUN2A XMNUN2B XMNUN2C XMNUN2D XMNDB1}

set p 0
foreach name $row_a {
    mos $name sky130_fd_pr__nfet_01v8 1 4 [expr {31.0 + 5 * $p}] $row_a_edge up
    incr p
}
set p 0
foreach name $row_b {
    mos $name sky130_fd_pr__nfet_01v8 1 4 [expr {18.5 + 5 * $p}] $row_b_edge down
    incr p
}
tap p 16.0 146.0 $rail_y

foreach name [concat $row_a $row_b] {
    extend $name 0 $rail_y
    if {[string match XMND* $name]} {
        extend $name 1 $rail_y
        tie_gate $name
    }
}

# Gate lines: vbn along row A, and along row B vbn, iref under the reference
# units, vbn again
hline metal1 [bary XMNHUA] [expr {[dv XMNHUA x] - 1.98}] [expr {[dv XMNBIAS x] + 1.98}]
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

# Row A drains, each to its own track. The fall sinks are joined on metal2 across
# their own drains, where the trunk from XMPF_1 lands. Both fall wires are drawn at
# the minimum metal2 width to trim the area part of their load.
foreach name {XMNF0 XMNF1 XMNF2 XMNF3 XMNF4} {
    colvia $name 1
}
hline metal2 [mid XMNF0] [col XMNF0 1] [col XMNF4 1] 0.14
vline metal2 $trunk_x [mid XMNF0] [mid XMPF_1] 0.14
foreach {names track} {
    {XMNH XMNBIAS} bias
    {XMNHUA XMNHUB XMNHUC} leg_h
    {XMNA0 XMNA1 XMNA2 XMNA3 XMNA4} gate_r
    {XMNB0 XMNB1} gate_o
    {XMNR0 XMNR1} rise} {
    foreach name $names {
        drop [colvia $name 1] [dict get $row_a_tracks $track]
    }
}
foreach {first last track} {XMNHUA XMNHUC leg_h XMNA0 XMNA4 gate_r
                            XMNB0 XMNB1 gate_o XMNR0 XMNR1 rise} {
    hline metal1 [dict get $row_a_tracks $track] [col $first 1] [col $last 1]
}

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
set vbn_x [expr {[dv XMNH x] + 2.75}]
vline metal1 $vbn_x [bary XMNH] 78.75 0.3
stack $vbn_x 78.6 3
vline metal3 $vbn_x $t2_y 78.6 0.3
stack $vbn_x $t2_y 3
hline metal1 $t2_y [expr {[dv XMNUP2C x] + 2.75}] [expr {[dv XMNUN2A x] + 2.75}]

# vrs and vos down from the plates' straps to the switch row
set switch_track 68.6
set plate_via 98.8
foreach x [list $vrs_x $vos_x] {
    vline metal4 $x $plate_via [expr {$cap_y - 15.5}] 0.48
    via3 $x $plate_via
    vline metal3 $x $switch_track $plate_via 0.3
}

# SWITCH ROW
# Trim switches under their legs, the offset leg and the bias switches under the
# reference units. vrs and vos run on metal2 under the row.

set switch_edge 69.8
set strip_y 67.3
set pin_y 66.0

foreach {name x gate} {XMNTP2 33.0 trimp2 XMNTP1 48.0 trimp1 XMNTP0 55.865 trimp0
                        XMNTN0 110.865 trimn0 XMNTN1 118.0 trimn1 XMNTN2 133.0 trimn2} {
    mos $name sky130_fd_pr__nfet_01v8 0.42 0.15 $x $switch_edge down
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

mos XMNOFS sky130_fd_pr__nfet_01v8 1 16 69.0 70.6 up
extend XMNOFS 0 $strip_y
lassign [colvia XMNOFS 1] xd yd
vline metal2 $xd $yd $switch_track 0.2
drop [gatevia XMNOFS] $t2_y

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

# HYSTERESIS SWITCH AND KICK CAPACITOR
# XMNHS sits between the vrs and vos columns, its left column on vrs.
mos XMNHS sky130_fd_pr__nfet_01v8 0.42 0.15 80.8 82.6 down
lassign [colvia XMNHS 0 -0.6] xv yv
hline metal2 $yv $vrs_x $xv 0.2
via2 $vrs_x $yv
drop [colvia XMNHS 1 0.55] [dict get $row_a_tracks leg_h]
lassign [gatevia XMNHS 3] xg yg
set close_b_top [list $xg $yg]

mim XCHK 4.5 62.5 91.0
# bottom plate strap over to the vrs column
hline metal4 91.0 65.42 $vrs_x 0.4
via3 $vrs_x 91.0

# DETECTOR INPUT AND CLAMP
# Every device on fall stands on the trunk from XMPF_1, so that fall stays short: the
# detector and its replica below, the clamp and its replica above, the pull-up beside.
# The vbp sources and the det inverter sit next to them, so det is short as well and
# fall_x, which an inverter drives, makes the trip down to the logic.
set bias_y [dict get $row_a_tracks bias]
mos XMNDET sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 $trunk_x 83.32 up
mos XMNCR2 sky130_fd_pr__nfet_01v8_lvt 0.42 0.5 90.2 83.32 up
mos XMNI3 sky130_fd_pr__nfet_01v8 0.42 0.15 95.0 83.32 up
mos XMNCL sky130_fd_pr__nfet_01v8_lvt 0.42 4 [expr {$trunk_x - 2.145}] 85.2 down
mos XMNCR1 sky130_fd_pr__nfet_01v8_lvt 0.42 1 89.3 85.2 down
mos XMPFU sky130_fd_pr__pfet_01v8 0.42 0.35 86.4 84.02 up
foreach {name x} {XMPDET 92.6 XMPBIAS 97.6 XMPCL 100.6} {
    mos $name sky130_fd_pr__pfet_01v8_lvt 1 2 $x 85.45 up
}
mos XMPI3 sky130_fd_pr__pfet_01v8 0.84 0.35 95.0 84.61 down

# fall: detector gate, clamp source and pull-up drain
via1 $trunk_x [bary XMNDET]
colvia XMNCL 1
hline metal1 [mid XMPFU] [col XMPFU 1] $trunk_x

# vss from a substrate strip under the detectors, down to the array rail
tap p 87.3 95.7 82.25
foreach name {XMNDET XMNCR2 XMNI3} {
    extend $name 0 82.25
}
stack 91.0 82.25 3
vline metal3 91.0 $rail_y 82.25 0.3
stack 91.0 $rail_y 3

# det: detector and source drains onto the inverter's gates, all within a few um,
# because det slows the turn-off as much per femtofarad as fall does
set det_y 83.95
lassign [colvia XMNDET 1 0.5] x y
vline metal2 $x $y $det_y 0.2
lassign [colvia XMPDET 0] xd yd
vline metal2 $xd $det_y $yd 0.2
vline metal1 [dv XMNI3 x] [bary XMNI3] [bary XMPI3] 0.32
via1 [dv XMNI3 x] $det_y
hline metal2 $det_y $x [dv XMNI3 x] 0.2

# fall_x: the inverter's drains, then down to the bus band
set fall_x_x 95.8
set fall_x_top 82.0
colvia XMNI3 1 [expr {$fall_x_x - [col XMNI3 1]}]
lassign [colvia XMPI3 1 [expr {$fall_x_x - [col XMPI3 1]}]] x y
vline metal2 $fall_x_x $fall_x_top $y 0.2
via2 $fall_x_x $fall_x_top

# vmid: the replica diode onto the clamp replica's source, on metal3 over det
hline metal1 [bary XMNCR2] [dv XMNCR2 x] [col XMNCR2 1]
vline metal1 [col XMNCR2 1] [dv XMNCR2 high] [expr {[bary XMNCR2] + 0.115}]
lassign [colvia XMNCR1 1] x1 y1
lassign [colvia XMNCR2 1] x2 y2
via2 $x1 $y1
via2 $x2 $y2
vline metal3 $x1 84.15 $y1 0.3
hline metal3 84.3 $x1 $x2 0.3
vline metal3 $x2 $y2 84.45 0.3

# vcl: both clamp gates and the replica's drain, over to XMPCL on metal3
hline metal1 [bary XMNCL] [dv XMNCL x] [dv XMNCR1 x]
vline metal1 [col XMNCR1 0] [bary XMNCL] [dv XMNCR1 low]
set vcl_x 87.3
set vcl_y 86.5
stack $vcl_x [bary XMNCL] 3
lassign [colvia XMPCL 1] x y
via2 $x $y
vline metal3 $vcl_x [bary XMNCL] [expr {$vcl_y + 0.15}] 0.3
hline metal3 $vcl_y $vcl_x $x 0.3
vline metal3 $x $y [expr {$vcl_y + 0.15}] 0.3

# vbp: one gate line over the three sources, the diode XMPBIAS on it, and the sink
# XMNBIAS from the end of row A
hline metal1 [bary XMPDET] [dv XMPDET x] [dv XMPCL x]
vline metal1 [col XMPBIAS 1] [dv XMPBIAS high] [bary XMPBIAS]
set vbp_y 86.6
via1 [dv XMPCL x] [bary XMPCL]
vline metal2 [dv XMPCL x] [bary XMPCL] $vbp_y 0.2
hline metal2 $vbp_y [dv XMPCL x] 128.9 0.2
via2 128.9 $vbp_y

# vout: both wells, the sources and the clamp's drain, on metal4
rect nwell 83.6 83.16 87.1 84.6
tap n 84.0 85.2 [mid XMPFU]
hline metal1 [mid XMPFU] 85.2 [col XMPFU 0]
stack 84.6 [mid XMPFU] 4
stack [col XMNCL 0] [mid XMNCL] 4
vline metal4 84.6 [mid XMPFU] [mid XMNCL] 0.4
rect nwell 91.1 84.1 104.0 86.05
tap n 102.6 103.6 [mid XMPCL]
set y [expr {([mid XMPDET] + [mid XMPI3]) / 2.0}]
hline metal1 $y [col XMPDET 1] [col XMPI3 0] 0.5
set vout_points [list [list 94.2 $y] [list [col XMPBIAS 0] [mid XMPBIAS]] \
                     [list [col XMPCL 0] [mid XMPCL]] [list 103.1 [mid XMPCL]]]
foreach point $vout_points {
    lassign $point x y
    stack $x $y 4
    vline metal4 $x $y [mid XMNCL] 0.4
}
hline metal4 [mid XMNCL] [col XMNCL 0] 103.3 0.4

lassign [gatevia XMPFU 3] en_x en_top

mim XCH 3.2 116.0 84.0
# top plate to the hold column, bottom plate to the array rail
set hold_x 122.3
hline metal1 $bias_y $hold_x [col XMNH 1]
stack $hold_x $bias_y 3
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
    XMPRU sky130_fd_pr__pfet_01v8 0.42 0.35 107.0
    XMPI1 sky130_fd_pr__pfet_01v8 0.42 0.35 109.0
    XMPH sky130_fd_pr__pfet_01v8 0.42 0.35 111.0
    XMPK sky130_fd_pr__pfet_01v8_lvt 1 1 113.5
    XMPN1 sky130_fd_pr__pfet_01v8 0.84 0.35 116.0
    XMPN2 sky130_fd_pr__pfet_01v8 0.84 0.35 118.0
    XMPN3 sky130_fd_pr__pfet_01v8 0.84 0.35 120.0
    XMPN4 sky130_fd_pr__pfet_01v8 0.84 0.35 122.0
    XMPI2 sky130_fd_pr__pfet_01v8 0.42 0.35 124.0
    XMPI4 sky130_fd_pr__pfet_01v8 0.42 0.35 126.0
} {
    mos $name $model $w $l $x $p_edge up
}
foreach {name model w l x} {
    XMNI1 sky130_fd_pr__nfet_01v8 0.42 0.15 109.0
    XMNN1 sky130_fd_pr__nfet_01v8 0.42 0.15 116.0
    XMNN2 sky130_fd_pr__nfet_01v8 0.42 0.15 118.0
    XMNN3 sky130_fd_pr__nfet_01v8 0.42 0.15 120.0
    XMNN4 sky130_fd_pr__nfet_01v8 0.42 0.15 122.0
    XMNI2 sky130_fd_pr__nfet_01v8 0.42 0.15 124.0
    XMNI4 sky130_fd_pr__nfet_01v8 0.42 0.15 126.0
} {
    mos $name $model $w $l $x $n_edge down
    extend $name 0 $vss_rail
}
foreach name {XMPRU XMPI1 XMPH XMPK XMPN1 XMPI2 XMPI4} {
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
set xd_i1 [column XMPI1 XMNI1]
set xd_i2 [column XMPI2 XMNI2]
set xd_i4 [column XMPI4 XMNI4]
foreach k {1 2 3 4} {
    column XMPN$k XMNN$k 0
    set xn [expr {[dv XMNN$k x] + 0.8}]
    colvia XMNN$k 1 [expr {$xn - [col XMNN$k 1]}]
    vline metal2 $xn [mid XMNN$k] [lv 4] 0.2
    via1 $xn [lv 4]
}
# series PMOS stack of the NOR gate
foreach {a b} {XMPN1 XMPN2 XMPN2 XMPN3 XMPN3 XMPN4} {
    hline metal1 [mid $a] [col $a 1] [col $b 0] 0.23
}
set xd_n4 [expr {[dv XMPN4 x] + 0.8}]
drop [colvia XMPN4 1 [expr {$xd_n4 - [col XMPN4 1]}]] [lv 4]

# Pull-ups and the hold precharge
foreach {name net} {XMPRU rise XMPH hold} {
    set xd [expr {[dv $name x] + 0.8}]
    drop [colvia $name 1 [expr {$xd - [col $name 1]}]] [lv 2]
    drop [gatevia $name] [lv 4]
}
drop [colvia XMPK 1] [lv 2]

# Taps of the tracks onto the gate lines
via1 [dv XMPI1 x] [lv 2]
via1 [dv XMPN2 x] [lv 2]
via1 [dv XMPN3 x] [lv 3]
via1 [dv XMPN4 x] [lv 1]
via1 [dv XMPI2 x] [lv 4]
via1 [dv XMPI4 x] [lv 2]
via1 $xd_i1 [lv 3]
via1 $xd_i2 [lv 2]

# Tracks
foreach {k x1 x2} [list \
        1 103.8 [dv XMPN4 x] \
        4 106.4 [dv XMPH x] \
        2 [expr {[dv XMPRU x] + 0.8}] [dv XMPI1 x] \
        3 $xd_i1 [dv XMPN3 x] \
        2 [expr {[dv XMPH x] + 0.8}] [dv XMPN2 x] \
        4 [expr {[dv XMNN1 x] + 0.8}] 127.6 \
        2 $xd_i2 [dv XMPI4 x]] {
    hline metal1 [lv $k] $x1 $x2
}

# BUS BAND
# Nets from the comparator come down on metal3, cross over on metal2 and drop onto
# the logic tracks. kick runs on metal4 all the way.

foreach {net from_x to_x bus_y k} [list \
        close_b [lindex $close_b_top 0] [expr {$xd_i2 + 0.6}] 65.3 2 \
        fall_x $fall_x_x 103.8 64.6 1 \
        rise 100.5 108.4 63.9 2 \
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
stack 100.5 [dict get $row_a_tracks rise] 3
vline metal3 100.5 63.9 [dict get $row_a_tracks rise] 0.3
vline metal3 $fall_x_x 64.6 $fall_x_top 0.3
# en over to the pull-up beside the fall trunk, clear of it on metal3
lassign $en_pass x y
hline metal3 $y [expr {$en_x - 0.15}] $x 0.3
vline metal3 $en_x [expr {$y - 0.15}] $en_top 0.3
hline metal1 $bias_y [col XMNBIAS 1] 128.9
stack 128.9 $bias_y 3
vline metal3 128.9 $bias_y $vbp_y 0.3
# landing strips on the logic tracks
hline metal1 [lv 2] [expr {$xd_i2 + 0.6}] [dv XMPI4 x]

# kick from the XCHK top plate to the drains of XMPI4 and XMNI4, passing under the
# end of the vout strap
set kick_y 48.3
vline metal4 61.0 $kick_y 89.5 1.0
hline metal4 $kick_y 61.0 $xd_i4 0.6
vline metal4 $xd_i4 $kick_y 54.0 0.4
via2 $xd_i4 54.0
via3 $xd_i4 54.0
square metal3 $xd_i4 54.0 0.25

# DRIVER
# Tapered inverters with the enabled foot XMN4 under the output NMOS and the lvt
# pull-up XMP4 on vsw. XMN3 has vsw on its left column and tail on its right.
set dn_edge 35.7
set dp_edge 39.0
set dvss_rail 14.9
set d_tracks {d1 36.7 d2 37.3 vsw 37.9}

mos XMP1 sky130_fd_pr__pfet_01v8 1.5 0.35 104.0 $dp_edge down
mos XMN1 sky130_fd_pr__nfet_01v8 0.42 0.15 104.0 $dn_edge up
mos XMP2 sky130_fd_pr__pfet_01v8 4 0.35 108.0 $dp_edge down 2
mos XMN2 sky130_fd_pr__nfet_01v8 2 0.15 107.5 $dn_edge up
mos XMP3 sky130_fd_pr__pfet_01v8 10 0.35 114.0 $dp_edge down 4
mos XMN3 sky130_fd_pr__nfet_01v8 10 0.15 114.0 $dn_edge up
mos XMN4 sky130_fd_pr__nfet_01v8 20 0.15 116.0 $dn_edge up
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

foreach name {XMP1 XMN1 XMN2 XMP4} {
    extend $name 0 [expr {[dv $name pch] ? $vout_rail : $dvss_rail}]
}
extend XMN4 1 $dvss_rail
foreach k {0 2} {extend XMP2 $k $vout_rail}
foreach k {0 2 4} {extend XMP3 $k $vout_rail}
joinbars XMP2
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
hline metal1 [dict get $d_tracks vsw] $xv $xp

# en down from its bus line to the pull-up and the foot
set en_x [dv XMP4 x]
stack $en_x [bary XMP4] 3
lassign [gatevia XMN4 3] xg yg
vline metal3 $en_x [expr {$yg - 0.15}] 61.8 0.3
hline metal3 $yg $xg $en_x 0.3

# close from the logic down to the first stage, on metal2 over the PMOS drains
set close_y 45.6
stack 127.6 [lv 4] 3
vline metal3 127.6 $close_y [lv 4] 0.3
via2 127.6 $close_y
hline metal2 $close_y [dv XMP1 x] 127.6 0.3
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
# vrect2 and vout run on metal4 over the top of the block and down its right edge.
# The vrs and vos chain ends reach the bottom-plate straps of XCP and XCN on metal2.

set vrect2_y [expr {$res_top + 4.05}]
set vout_y [expr {$res_top + 5.45}]
set vrect2_x 149.0
set vout_edge 150.5
set vss_x 147.0

lassign $end(XRP1) x y
stack $x $y 4
hline metal4 $y $x $vrect2_x 0.5
lassign $end(XRN1) x y
stack $x $y 4
hline metal4 $y $x $vout_edge 0.5

foreach {name strap} [list XRP4 $vrs_x XRN4 $vos_x] {
    lassign $end($name) x y
    via1 $x $y
    hline metal2 $y $x $strap 0.3
    via2 $strap $y
    via3 $strap $y
    square metal3 $strap $y 0.25
    vline metal4 $strap [expr {$cap_y + 15.5}] $y 0.48
}

# XCP top plate up to vrect2, XCN top plate down to the vout rails
vline metal4 61.8 [expr {$cap_y + 15.0}] $vrect2_y 2.0
vline metal4 $vout_x $vout_rail [expr {$cap_y - 15.0}] 1.0
stack $vout_x 70.3 4
stack $vout_x $vout_rail 4

# vrect2 down to the switch
vline metal4 $vrect2_x 46.4 $vrect2_y 0.6
hline metal4 46.4 134.6 $vrect2_x 0.6
via3 134.6 46.4

# vout down to the logic rail
vline metal4 $vout_edge $vout_rail $vout_y 0.6
hline metal1 $vout_rail 147.4 [expr {$vout_edge + 0.3}] 0.5
stack $vout_edge $vout_rail 4

# vss: every substrate rail and the guard ring onto one metal3 column
hline metal1 $rail_y 146.0 147.4 0.5
hline metal1 $dvss_rail 119.0 147.4 0.5
hline metal1 37.65 139.1 147.4 0.5
vline metal3 $vss_x $dvss_rail $rail_y 0.3
foreach y [list $rail_y $vss_rail 37.65 $dvss_rail] {
    stack $vss_x $y 3
}

# PORTS
# Labels in the schematic's port order, then the inner nets that the benches probe.
proc pin_label {text layer x y {half 0.1}} {
    box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    label $text c $layer
}
pin_label vrect2 metal4 140.0 $vrect2_y
pin_label vhp metal2 131.0 $vhp_y
pin_label vout metal4 140.0 $vout_y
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
