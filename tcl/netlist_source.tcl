namespace eval netlist_source {}

# Which netlist of path_core each command bench of a sign-off run simulated, read from
# the cells file that signoff writes into every BENCH/CORNER folder. The sign-off report
# labels these figures "on the schematic" whatever it simulated, so this is the record.
proc netlist_source::table {spec} {
    if {![file isdirectory $spec]} {
        error "no sign-off run folder at $spec"
    }
    set rows {}
    foreach cells [lsort [glob -nocomplain -directory $spec */*/cells.spice]] {
        set corner [file dirname $cells]
        set source [Source $cells]
        if {$source ne ""} {
            lappend rows [list [file tail [file dirname $corner]] [file tail $corner] $source]
        }
    }
    if {[llength $rows] == 0} {
        error "no command bench under $spec simulated path_core"
    }
    return $rows
}

# extracted, schematic, or empty where the file holds no path_core
proc netlist_source::Source {path} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -line {^\.subckt\s+path_core\s} $text]} {
        return ""
    }
    if {[regexp -line {^\*\s*path_core, extracted by Magic} $text]} {
        return extracted
    }
    return schematic
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set rows [netlist_source::table [lindex $argv 0]]
    set schematic 0
    foreach row $rows {
        lassign $row bench corner source
        puts [format "path_core netlist  %-16s %-14s %s" $bench $corner $source]
        if {$source ne "extracted"} {
            incr schematic
        }
    }
    if {$schematic} {
        puts "$schematic command bench runs simulated path_core's schematic, not its extracted layout"
        exit 1
    }
}
