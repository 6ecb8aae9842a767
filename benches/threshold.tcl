source [file join [file dirname [info script]] .. tcl bench.tcl]

set search [bench::trim_search $env(SIGNOFF_DIR)]
spice::emit [dict create \
    trimmed_mv [dict get $search trimmed_mv] \
    untrimmed_mv [dict get $search untrimmed_mv] \
    code [dict get $search code] \
    ramps [llength [dict get $search ramps]]]
