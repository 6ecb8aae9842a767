namespace eval spice {
    variable program ngspice
    variable name {[A-Za-z_][A-Za-z0-9_]*}
    variable number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    variable init {
        set num_threads=1
        set ng_nomodcheck
        set ngbehavior=hsa
        set numdgt=10
    }
    variable failures {
        {\merrors?\M}
        {\mfatal\M}
        {could not find}
        {timestep too small}
        {singular matrix}
        {no such vector}
        {simulation\(s\) aborted}
        {doanalyses}
        {formula\(\)}
        {meas.*\mfailed!}
    }
}

# RUNNING NGSPICE

proc spice::run {folder deck_text {names {}}} {
    variable program
    variable init

    if {[auto_execok $program] eq ""} {
        error "$program is not on the PATH"
    }
    file mkdir $folder
    set deck [file join $folder run.sp]
    set log [file join $folder run.log]
    file delete -force $log

    Write $deck $deck_text
    set lines {}
    foreach line [split [string trim $init] \n] {
        lappend lines [string trim $line]
    }
    Write [file join $folder .spiceinit] [join $lines \n]\n

    # Start ngspice inside the folder, where it looks for .spiceinit
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec $program -b run.sp >& run.log} message]
    } finally {
        cd $here
    }

    if {![file isfile $log]} {
        error "$program wrote no log in $folder: $message"
    }
    set text [Read $log]
    if {$status} {
        error "$program failed in $folder: $message\n[Tail $text]"
    }
    Check $text $folder
    return [figures $text $names]
}

proc spice::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc spice::Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::Tail {text {count 20}} {
    set lines [split [string trimright $text] \n]
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

proc spice::Check {text folder} {
    variable failures
    foreach line [split $text \n] {
        if {[string match "Circuit: *" $line]} {
            continue
        }
        set cleaned [regsub -all -nocase {\mno errors?\M} $line {}]
        foreach pattern $failures {
            if {[regexp -nocase $pattern $cleaned]} {
                error "ngspice reported a failure in $folder: [string trim $line]\n[Tail $text]"
            }
        }
    }
}

# FIGURES

# ngspice's meas prints "name = value from= a to= b", so trailing keyword
# pairs are accepted and only the first value is kept. The resource report
# of a batch run without .control ends with "Stack = 0 bytes.", which is skipped.
proc spice::figures {text {names {}}} {
    variable name
    variable number
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp "^\\s*($name)\\s*=(.*)$" $line -> key rest]} {
            continue
        }
        if {[regexp {^Stack = [0-9]+ bytes\.\s*$} $line]} {
            continue
        }
        set pattern "^\\s*($number)((\\s+$name=\\s*$number)*)\\s*$"
        if {![regexp $pattern $rest -> value]} {
            error "garbled figure line: [string trim $line]"
        }
        dict set result $key [expr {double($value)}]
    }

    set missing {}
    foreach key $names {
        if {![dict exists $result $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing]} {
        error "missing figures: [join $missing {, }]"
    }
    return $result
}

proc spice::emit {figures {names {}}} {
    variable name
    variable number
    if {[llength $names] == 0} {
        set names [dict keys $figures]
    }
    if {[llength $names] == 0} {
        error "no figures to print"
    }
    set lines {}
    foreach key $names {
        if {![regexp "^$name$" $key]} {
            error "figure name '$key' is not a plain identifier"
        }
        if {![dict exists $figures $key]} {
            error "figure $key has no value"
        }
        set value [dict get $figures $key]
        if {![regexp "^\\s*$number\\s*$" $value]} {
            error "figure $key has the value '$value', not a number"
        }
        lappend lines [format "%s = %.10g" $key $value]
    }
    puts [join $lines \n]
    flush stdout
}

# SIGN-OFF SET-UP

proc spice::header {} {
    set lines {}
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set (run under signoff)"
        }
        set path $::env($variable)
        if {![file isfile $path]} {
            error "$variable names a missing file $path"
        }
        lappend lines ".include $path"
    }
    return [join $lines \n]\n
}
