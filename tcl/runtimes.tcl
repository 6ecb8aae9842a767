namespace eval runtimes {}

# Seconds from the first file written to the last, in every BENCH/CORNER folder of a
# sign-off run
proc runtimes::table {spec} {
    if {![file isdirectory $spec]} {
        error "no sign-off run folder at $spec"
    }
    set rows {}
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        foreach corner [lsort [glob -nocomplain -type d -directory $bench *]] {
            set times [Times $corner]
            if {[llength $times] == 0} {
                continue
            }
            set times [lsort -integer $times]
            lappend rows [list [file tail $bench] [file tail $corner] \
                [expr {[lindex $times end] - [lindex $times 0]}]]
        }
    }
    if {[llength $rows] == 0} {
        error "no bench folders under $spec"
    }
    return $rows
}

proc runtimes::Times {folder} {
    set times {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend times {*}[Times $path]
        } else {
            lappend times [file mtime $path]
        }
    }
    return $times
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach row [runtimes::table [lindex $argv 0]] {
        lassign $row bench corner seconds
        puts [format "run time  %-16s %-14s %6d s" $bench $corner $seconds]
    }
}
