package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]

set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base aldharvest-spice-[pid]]
file mkdir $scratch

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set divider {* divider
V1 in 0 1.5
R1 in mid 1k
R2 mid 0 2k
.tran 1u 10u
.control
run
meas tran vmid avg v(mid) from=2u to=8u
let isupply = mean(-i(v1))
print isupply
.endc
.end
}

# FIGURES

test figures-1 {print, echo and meas lines among ngspice chatter} -body {
    spice::figures [join {
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        "No. of Data Rows : 4001"
        "vo                  =  6.806203e-01 from=  8.000000e-08 to=  1.000000e-07"
        "pce_pct = 19.5462"
        "isupply = -2.5000000000e-04"
        "* vpair worst pair xdut.a 0"
    } \n]
} -result {vo 0.6806203 pce_pct 19.5462 isupply -0.00025}

test figures-2 {the last line of a name wins} -body {
    spice::figures "x = 1\ny = 2\nx = 3\n"
} -result {x 3.0 y 2.0}

test figures-3 {garbled values} -body {
    set codes {}
    foreach line {"x = nan" "x = " "x = 1.2.3" "x = \$&missing" "x = 1e-05volt" "x = 1 2"} {
        lappend codes [catch {spice::figures $line}]
    }
    set codes
} -result {1 1 1 1 1 1}

test figures-4 {a named figure is missing} -body {
    spice::figures "x = 1\n" {x y z}
} -returnCodes error -result {missing figures: y, z}

# RUNNING

test run-1 {divider gives its known voltage and current} -body {
    set figures [spice::run [file join $scratch divider] $divider {vmid isupply}]
    list [near [dict get $figures vmid] 1.0] [near [dict get $figures isupply] 5e-4 1e-12]
} -result {1 1}

test run-2 {settings next to the deck} -body {
    string trim [slurp [file join $scratch divider .spiceinit]]
} -result "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"

test run-3 {a vector that does not exist} -body {
    spice::run [file join $scratch vector] [string map {v(mid) v(nowhere)} $divider]
} -returnCodes error -match glob -result {*ngspice reported a failure*}

test run-4 {a garbled figure from the deck} -body {
    spice::run [file join $scratch garbled] [string map {"print isupply" "echo \"isupply = high\""} $divider]
} -returnCodes error -match glob -result {*garbled figure line: isupply = high*}

test run-5 {a figure the deck never prints} -body {
    spice::run [file join $scratch missing] $divider {vmid gain}
} -returnCodes error -result {missing figures: gain}

test run-6 {simulator missing} -setup {
    set saved $spice::program
    set spice::program [file join $scratch no_such_program]
} -body {
    spice::run [file join $scratch absent] $divider
} -cleanup {
    set spice::program $saved
} -returnCodes error -match glob -result {*not on the PATH*}

test run-7 {simulator exits with an error status} -setup {
    set saved $spice::program
    set spice::program false
} -body {
    spice::run [file join $scratch status] $divider
} -cleanup {
    set spice::program $saved
} -returnCodes error -match glob -result {*false failed*}

test run-8 {"no error" and the title line are not failures} -body {
    set deck [string map {"print isupply" "print isupply\necho no error" "* divider" "* error budget"} $divider]
    dict keys [spice::run [file join $scratch quiet] $deck]
} -result {vmid isupply}

set plain {* step
V1 in 0 pulse(0 1.5 1u 1n 1n 4u 10u)
R1 in mid 1k
R2 mid 0 2k
.tran 10n 5u
.meas tran trise when v(mid)=0.5 rise=1
.end
}

test run-9 {netlist measure without a control block} -body {
    set figures [spice::run [file join $scratch plain] $plain trise]
    near [dict get $figures trise] 1.0005e-6 1e-12
} -result 1

test run-10 {a measure that finds no crossing} -body {
    spice::run [file join $scratch nocross] [string map {v(mid)=0.5 v(mid)=2.5} $plain]
} -returnCodes error -match glob -result {*ngspice reported a failure*}

# SIGN-OFF SET-UP

test header-1 {both includes} -setup {
    set header [file join $scratch header.spice]
    set netlist [file join $scratch cells.spice]
    close [open $header w]
    close [open $netlist w]
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_NETLIST) $netlist
} -body {
    expr {[spice::header] eq ".include $header\n.include $netlist\n"}
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result 1

test header-2 {variable not set} -setup {
    set env(SIGNOFF_HEADER) [file join $scratch header.spice]
    unset -nocomplain env(SIGNOFF_NETLIST)
} -body {
    spice::header
} -cleanup {
    unset env(SIGNOFF_HEADER)
} -returnCodes error -match glob -result {SIGNOFF_NETLIST is not set*}

test header-3 {file missing} -setup {
    set env(SIGNOFF_HEADER) [file join $scratch nowhere.spice]
    set env(SIGNOFF_NETLIST) [file join $scratch cells.spice]
} -body {
    spice::header
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -returnCodes error -match glob -result {SIGNOFF_HEADER names a missing file*}

# EMITTING

test emit-1 {one line a figure in dict order} -body {
    spice::emit {pce_pct 36.25 supply_na 412.5 delay_s 2.5e-07}
} -output "pce_pct = 36.25\nsupply_na = 412.5\ndelay_s = 2.5e-07\n"

test emit-2 {chosen names in the given order} -body {
    spice::emit {a 1 b -2 c 3} {c a}
} -output "c = 3\na = 1\n"

test emit-3 {value that is not a number} -body {
    spice::emit {a 1 b nan}
} -returnCodes error -match glob -result {*not a number*}

test emit-4 {nothing to print} -body {
    spice::emit {}
} -returnCodes error -match glob -result {*no figures*}

test emit-5 {a requested figure without a value} -body {
    spice::emit {a 1} {a b}
} -returnCodes error -match glob -result {*figure b has no value*}

file delete -force $scratch
cleanupTests
