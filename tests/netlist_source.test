package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl netlist_source.tcl]

proc write {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

set extracted "* The cells of bench pce_m8\n* path_core, extracted by Magic\n.subckt path_core vrect2 vhp vout\nX0 a b c d m\n.ends\n"
set schematic "* The cells of bench trim_span\n.subckt comparator a b\n.ends\n.subckt path_core vrect2 vhp vout\nXc a b comparator\n.ends\n"
set other "* The cells of bench detector_only\n.subckt detector vout dis en en_b vss\n.ends\n"

test source-both {an extracted and a schematic path_core are told apart, and a bench without it is left out} -setup {
    set spec [makeDirectory spec]
    write [file join $spec pce_m8 tt cells.spice] $extracted
    write [file join $spec trim_span ff_hot cells.spice] $schematic
    write [file join $spec other tt cells.spice] $other
} -body {
    netlist_source::table $spec
} -cleanup {
    removeDirectory spec
} -result {{pce_m8 tt extracted} {trim_span ff_hot schematic}}

test source-marker-in-body {the marker must open a comment line, not sit inside a device line} -setup {
    set spec [makeDirectory spec]
    write [file join $spec threshold tt cells.spice] ".subckt path_core a\nX1 a b c path_core,extracted by Magic\n.ends\n"
} -body {
    netlist_source::table $spec
} -cleanup {
    removeDirectory spec
} -result {{threshold tt schematic}}

test source-missing {a missing run folder fails} -body {
    netlist_source::table /nonexistent/spec
} -returnCodes error -match glob -result {*no sign-off run folder*}

test source-none {a run with no bench on path_core fails} -setup {
    set spec [makeDirectory spec]
    write [file join $spec other tt cells.spice] $other
} -body {
    netlist_source::table $spec
} -cleanup {
    removeDirectory spec
} -returnCodes error -match glob -result {*no command bench*}

cleanupTests
