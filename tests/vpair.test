package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl vpair.tcl]
source [file join $root tcl spice.tcl]
set cases [file join $root tests cases]

set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base aldharvest-vpair-[pid]]
file mkdir $scratch

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# R1 and R2 divide a - b by three, so the inner net m stays at 0 V while
# a swings 1.2 V and b swings -0.6 V in phase. The pairs peak at 1.2 V
# (a, m), 0.6 V (m, b) and 0.6 V + VC (b, c).
set demo {.subckt inner p q
R1 p m 2k
R2 m q 1k
.ends inner
.subckt pairdemo a b c
X1 a b inner
C1 b c 1p
.ends pairdemo
}

proc demo_run {name vc order} {
    global demo scratch
    set pairs [vpair::pairs $demo pairdemo xdut {a na b nb c nc}]
    if {$order eq "reversed"} {
        set pairs [lreverse $pairs]
    }
    set deck "* vpair demo\n$demo"
    append deck "Va na 0 sin(0 1.2 1meg)\n"
    append deck "Vb nb 0 sin(0 -0.6 1meg)\n"
    append deck "Vc nc 0 $vc\n"
    append deck "Xdut na nb nc pairdemo\n"
    append deck ".tran 1n 1u 0 1n\n"
    append deck [vpair::saves $pairs]
    append deck ".control\nrun\n[vpair::control $pairs].endc\n.end\n"

    set folder [file join $scratch $name]
    set figures [spice::run $folder $deck vpair_max_v]
    regexp {\* vpair worst pair ([^\n]*)} [slurp [file join $folder run.log]] -> worst
    list [dict get $figures vpair_max_v] $worst
}

proc near {a b {tolerance 1e-3}} {
    expr {abs($a - $b) <= $tolerance}
}

# PAIRS

test pairs-1 {two levels, kit devices, primitives and continuations} -body {
    vpair::pairs [slurp [file join $cases vpair_two_level.spice]] top xdut {A ina b bias y out vss 0}
} -result {{0 bias} {0 ina} {0 out} {0 xdut.n} {0 xdut.x1.tap} {0 xdut.x2.tap} {bias out}\
           {bias xdut.n} {ina xdut.n} {out xdut.n} {out xdut.x2.tap} {xdut.n xdut.x1.tap}}

test pairs-2 {pairs of the demo circuit} -body {
    vpair::pairs $demo pairdemo xdut {a na b nb c nc}
} -result {{na xdut.x1.m} {nb nc} {nb xdut.x1.m}}

test pairs-3 {two ports on one net give no pair of that net with itself} -body {
    vpair::pairs $demo pairdemo x1 {a gnd b 0 c n1}
} -result {{0 n1} {0 x1.x1.m}}

test pairs-4 {unknown top} -body {
    vpair::pairs $demo nosuchcell xdut {a na b nb c nc}
} -returnCodes error -match glob -result {*nosuchcell is not defined*}

test pairs-5 {.subckt never closed} -body {
    vpair::pairs [slurp [file join $cases vpair_unbalanced.spice]] top xdut {x a y b}
} -returnCodes error -match glob -result {*inside leaf*}

test pairs-6 {.ends with nothing open} -body {
    vpair::pairs [slurp [file join $cases vpair_dangling.spice]] leaf xdut {a x b y}
} -returnCodes error -match glob -result {*no .subckt open*}

test pairs-7 {instance with the wrong number of nodes} -body {
    vpair::pairs [slurp [file join $cases vpair_ports.spice]] top xdut {x a y b}
} -returnCodes error -match glob -result {*gives 2 nodes to leaf, which has 3 ports*}

test pairs-8 {port map that misses a port} -body {
    vpair::pairs $demo pairdemo xdut {a na b nb}
} -returnCodes error -match glob -result {*ports of pairdemo are*}

test pairs-9 {element kind without a pair rule} -body {
    vpair::pairs ".subckt cell a b\nV1 a b 1\n.ends cell\n" cell xdut {a x b y}
} -returnCodes error -match glob -result {*v1 is of a kind that has no pair rule*}

test pairs-10 {include that cannot be followed} -body {
    vpair::pairs ".include cells.spice\n$demo" pairdemo xdut {a na b nb c nc}
} -returnCodes error -match glob -result {*includes another file*}

# NGSPICE LINES

test saves-1 {every net but ground, once} -body {
    vpair::saves {{0 vout} {vout xdut.n} {0 xdut.n}}
} -result ".save v(vout) v(xdut.n)\n"

test control-1 {ground pairs use the single node voltage} -body {
    vpair::control {{0 vout}}
} -result "let vpair_max_v = 0\nset vpair_worst = none\nlet vpair_d = vecmax(abs(v(vout)))\nif vpair_d > vpair_max_v\nlet vpair_max_v = vpair_d\nset vpair_worst = \"0 vout\"\nend\nprint vpair_max_v\necho \"* vpair worst pair \$vpair_worst\"\n"

test control-2 {no pairs} -body {
    vpair::control {}
} -returnCodes error -match glob -result {*no pairs*}

test run-1 {worst pair across a resistor} -body {
    lassign [demo_run resistor 0.4 sorted] value worst
    list [near $value 1.2] $worst
} -result {1 {na xdut.x1.m}}

test run-2 {same circuit with the pairs in reverse order} -body {
    lassign [demo_run reversed 0.4 reversed] value worst
    list [near $value 1.2] $worst
} -result {1 {na xdut.x1.m}}

test run-3 {worst pair moves to the capacitor} -body {
    lassign [demo_run capacitor 0.8 sorted] value worst
    list [near $value 1.4] $worst
} -result {1 {nb nc}}

file delete -force $scratch
cleanupTests
