package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl runtimes.tcl]

proc touch {path seconds} {
    file mkdir [file dirname $path]
    close [open $path w]
    file mtime $path $seconds
}

test runtimes-known {files written 0 and 75 s apart give 75 s, nested folders included} -setup {
    set spec [makeDirectory spec]
    touch [file join $spec pce_m8 tt header.spice] 1000000
    touch [file join $spec pce_m8 tt on run1 run.log] 1000075
    touch [file join $spec cold_start ss_cold run.log] 1000010
    touch [file join $spec cold_start ss_cold run.sp] 1000003
} -body {
    runtimes::table $spec
} -cleanup {
    removeDirectory spec
} -result {{cold_start ss_cold 7} {pce_m8 tt 75}}

test runtimes-missing {a missing run folder fails} -body {
    runtimes::table /nonexistent/spec
} -returnCodes error -match glob -result {*no sign-off run folder*}

test runtimes-empty {a run folder with no benches fails} -setup {
    set spec [makeDirectory empty]
} -body {
    runtimes::table $spec
} -cleanup {
    removeDirectory empty
} -returnCodes error -match glob -result {*no bench folders*}

cleanupTests
