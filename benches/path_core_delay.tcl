source [file join [file dirname [info script]] .. tcl bench.tcl]

set folder $env(SIGNOFF_DIR)

# The overdrive is taken from this corner's own turn-off threshold at code 0, read on
# the same ramp as trim_span, so every corner steps exactly 10 mV past it. VRECT2
# starts 10 mV above the same corner's turn-on threshold, so that the switch is closed
# before the step. A fixed start of VOUT + 40 mV left it open at ff_hot, where the
# turn-on threshold of the extracted core reads about 45 mV.
set threshold_mv [bench::threshold_mv $folder fall 0]
set turn_on_mv [bench::threshold_mv $folder rise 0]

set deck [bench::delay_deck 0 $threshold_mv $turn_on_mv]
set figures [spice::run [file join $folder step] $deck {turnoff_delay_ns supply_na}]
dict set figures threshold_mv $threshold_mv
dict set figures turn_on_mv $turn_on_mv
spice::emit $figures {turnoff_delay_ns supply_na threshold_mv turn_on_mv}
