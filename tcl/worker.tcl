source [file join [file dirname [info script]] .. tcl bench.tcl]

if {[llength $argv] == 0} {
    puts stderr "worker: no command given"
    exit 2
}
if {[catch {uplevel #0 $argv} result]} {
    puts stderr $result
    exit 1
}
puts $result
