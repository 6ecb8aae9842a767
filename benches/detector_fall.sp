* detector_fall

* TIMING
* The first part finds the lower trip on the 0.12 mV/us ramp of detector_trip. VOUT then
* returns to 1.35 V and settles with the detector on, and the source steps to 0.50 V behind
* 15 kohm into 133 pF, the 2 us fall that follows the input step from -5 to -13 dBm. The
* source ends at 1.5 V for the supply current there.
.param rise_end=1m top_end=1.1m knee_end=1.135m slow_start=1.5m slow_end=4.417m
.param back_end=4.5m step_at=4.8m fall_end=4.83m high_start=4.84m stop=4.95m
.csparam slow_start={slow_start}
.csparam slow_end={slow_end}
.csparam step_at={step_at}
.csparam fall_end={fall_end}
.csparam stop={stop}

* SOURCES AND LOADS
Vsrc src 0 pwl(0 0 {rise_end} 1.2 {top_end} 1.2 {knee_end} 0.85 {slow_start} 0.85 {slow_end} 0.5
+ {back_end} 1.35 {step_at} 1.35 {step_at+10n} 0.5 {fall_end} 0.5 {high_start} 1.5)
Rsrc src vout 15k
Cout vout 0 133p
Xdet vout 0 en en_b 0 detector
Cen en 0 5f
Cen_b en_b 0 5f

.save v(vout) v(en) i(Vsrc)
* Gear integration, because the trapezoidal rule rang on trigger at VOUT near 0.37 V and
* counted false EN edges.
.option method=gear
.tran 0.2u {stop} 0 0.2u

.control
run

* EDGES OF EN
* en counts as high above half of VOUT and as low wherever VOUT is under 0.3 V. The slow
* ramp and the fast fall must each make exactly one falling edge and no rising one.
let half = v(en) - 0.5*v(vout) - (v(vout) lt 0.3)
let high = half gt 0
let points = length(high)
let step = high[1,points-1] - high[0,points-2]
let after = time[1,points-1]
let slow = (after gt slow_start) * (after lt slow_end)
let fast = (after gt step_at) * (after lt fall_end)
let rises_slow = nint(mean((step gt 0)*slow)*(points-1))
let falls_slow = nint(mean((step lt 0)*slow)*(points-1))
let rises_fast = nint(mean((step gt 0)*fast)*(points-1))
let falls_fast = nint(mean((step lt 0)*fast)*(points-1))
echo "detector_fall: slow ramp $&rises_slow rising and $&falls_slow falling edges"
echo "detector_fall: fast fall $&rises_fast rising and $&falls_fast falling edges"
if rises_slow ne 0 | falls_slow ne 1 | rises_fast ne 0 | falls_fast ne 1
  echo "detector_fall: expected one falling edge on the slow ramp and one on the fast fall"
  quit 1
end

* SETTLED BEFORE THE STEP
let t_settled = step_at - 1u
meas tran en_settled find v(en) at=$&t_settled
meas tran vout_settled find v(vout) at=$&t_settled
if en_settled lt 0.9*vout_settled
  echo "detector_fall: en was not settled high before the step"
  quit 1
end

* FIGURES
let t_high = stop - 50u
meas tran ihigh avg i(Vsrc) from=$&t_high to=$&stop
meas tran vhigh avg v(vout) from=$&t_high to=$&stop
meas tran trip_down find v(vout) when half=0 fall=1 td=$&slow_start
meas tran t_trip when v(vout)=trip_down fall=1 td=$&step_at
meas tran t_edge when half=0 fall=1 td=$&step_at
meas tran vout_edge find v(vout) when half=0 fall=1 td=$&step_at
let trip_down_v = trip_down
let vout_en_fall_v = vout_edge
let lag_us = (t_edge - t_trip)*1e6
let lag_mv = (trip_down - vout_edge)*1000
let idd_high_na = -ihigh*1e9
let vout_high_v = vhigh
echo "idd_high_na = $&idd_high_na"
echo "vout_high_v = $&vout_high_v"
echo "trip_down_v = $&trip_down_v"
echo "vout_en_fall_v = $&vout_en_fall_v"
echo "lag_us = $&lag_us"
echo "lag_mv = $&lag_mv"
.endc
.end
