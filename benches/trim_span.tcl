source [file join [file dirname [info script]] .. tcl bench.tcl]

set folder $env(SIGNOFF_DIR)
set off [dict create]
set on [dict create]
for {set code -7} {$code <= 7} {incr code} {
    dict set off $code [bench::threshold_mv $folder fall $code]
    dict set on $code [bench::threshold_mv $folder rise $code]
}
set figures [bench::span_figures $off $on]
dict set figures untrimmed_off_mv [dict get $off 0]
dict set figures untrimmed_on_mv [dict get $on 0]
spice::emit $figures
