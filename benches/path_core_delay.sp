* path_core turn-off delay and supply current

* Turn-off threshold at code 0, tt, VOUT 1.0 V, from the trim_span ramps on the schematic
* (untrimmed_off_mv). Other corners keep this value, so their overdrive is not exactly 10 mV.
.param th_off_mv = 9.97
.param v_high = {vdd + 0.040}
.param v_low = {vdd + th_off_mv*1e-3 - 0.010}
.param t_step = 10u

* SUPPLIES AND BIAS
Vout vout 0 {vdd}
Iref vout iref {iref}

* ENABLE AND TRIM
Ven en_src 0 pwl(0 0 0.2u 0 0.205u {vdd})
Venb en_b_src 0 pwl(0 {vdd} 0.2u {vdd} 0.205u 0)
Ren en_src en 1k
Renb en_b_src en_b 1k
Vtrim trim_src 0 0
Rtrimp0 trim_src trimp0 1k
Rtrimp1 trim_src trimp1 1k
Rtrimp2 trim_src trimp2 1k
Rtrimn0 trim_src trimn0 1k
Rtrimn1 trim_src trimn1 1k
Rtrimn2 trim_src trimn2 1k

* VRECT2 STEP
Vrect vrect2_src 0 pwl(0 {v_high} {t_step} {v_high} {t_step + 5n} {v_low})
Rrect vrect2_src vrect2 10

Xcore vrect2 vout vout iref en en_b trimp0 trimp1 trimp2 trimn0 trimn1 trimn2 0 path_core

* Copies of the parameters for the control block
.csparam vdd_level = {vdd}
.csparam v_high_level = {v_high}
.csparam v_low_level = {v_low}
.csparam t_step_at = {t_step}

.tran 1n {t_step + 1u} 0 10n
.save v(vrect2_src) v(xcore.vsw) i(Vout) i(Vrect)

.control
run

* DELAY
let v_mid = (v_high_level + v_low_level) / 2
let v_half = vdd_level / 2
let t_from = t_step_at - 2u
meas tran t_mid when v(vrect2_src) = v_mid fall=1
meas tran t_off when v(xcore.vsw) = v_half rise=1 td=t_mid
let turnoff_delay_ns = (t_off - t_mid) * 1e9
print turnoff_delay_ns

* SUPPLY
meas tran i_out avg i(Vout) from=t_from to=t_step_at
meas tran i_rect avg i(Vrect) from=t_from to=t_step_at
let supply_na = -(i_out + i_rect) * 1e9
print supply_na
.endc
.end
