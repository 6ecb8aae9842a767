source [file join [file dirname [info script]] .. tcl bench.tcl]

set folder $env(SIGNOFF_DIR)

# The overdrive is taken from this corner's own turn-off threshold at code 0, read on
# the same ramp as trim_span, so every corner steps exactly 10 mV past it. VRECT2
# starts 10 mV above the same corner's turn-on threshold, so that the switch is closed
# before the step. A fixed start of VOUT + 40 mV left it open at ff_hot, where the
# turn-on threshold of the extracted core reads about 45 mV.
set threshold_mv [bench::threshold_mv $folder fall 0]
set turn_on_mv [bench::threshold_mv $folder rise 0]

set deck "* path_core turn-off delay and supply current\n[bench::header]\n"
append deck [string map [list @THRESHOLD@ $threshold_mv @TURN_ON@ $turn_on_mv] {
.param th_off_mv = @THRESHOLD@
.param th_on_mv = @TURN_ON@
.param v_high = {vdd + th_on_mv*1e-3 + 0.010}
.param v_low = {vdd + th_off_mv*1e-3 - 0.010}
.param t_step = 10u

* SUPPLIES AND BIAS
vout vout 0 {vdd}
iref vout iref {iref}

* ENABLE AND TRIM
ven en_src 0 pwl(0 0 0.2u 0 0.205u {vdd})
venb en_b_src 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0)
ren en_src en 1k
renb en_b_src en_b 1k
vtrim trim_src 0 0
rtrimp0 trim_src trimp0 1k
rtrimp1 trim_src trimp1 1k
rtrimp2 trim_src trimp2 1k
rtrimn0 trim_src trimn0 1k
rtrimn1 trim_src trimn1 1k
rtrimn2 trim_src trimn2 1k

* VRECT2 STEP
vrect vrect2_src 0 pwl(0 {v_high} {t_step} {v_high} {t_step + 5n} {v_low})
rrect vrect2_src vrect2 10

xcore vrect2 vout vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 0 path_core

.csparam vdd_level = {vdd}
.csparam v_high_level = {v_high}
.csparam v_low_level = {v_low}
.csparam t_step_at = {t_step}

.tran 1n {t_step + 1u} 0 10n
.save v(vrect2_src) v(xcore.vsw) i(vout) i(vrect)

.control
run

* DELAY
let v_mid = (v_high_level + v_low_level) / 2
let v_half = vdd_level / 2
let t_from = t_step_at - 2u
meas tran t_mid when v(vrect2_src) = v_mid fall=1
meas tran t_off when v(xcore.vsw) = v_half rise=1 td=t_mid
let turnoff_delay_ns = (t_off - t_mid) * 1e9
echo "turnoff_delay_ns = $&turnoff_delay_ns"

* SUPPLY
meas tran i_out avg i(vout) from=t_from to=t_step_at
meas tran i_rect avg i(vrect) from=t_from to=t_step_at
let supply_na = -(i_out + i_rect) * 1e9
echo "supply_na = $&supply_na"
.endc
.end
}]

set figures [spice::run [file join $folder step] $deck {turnoff_delay_ns supply_na}]
dict set figures threshold_mv $threshold_mv
dict set figures turn_on_mv $turn_on_mv
spice::emit $figures {turnoff_delay_ns supply_na threshold_mv turn_on_mv}
