* detector_trip

* TIMING
* VOUT moves at 0.12 mV/us. Near the lower trip at ss_cold the detector runs on tens
* of picoamps and takes a few hundred microseconds to switch, so even this ramp
* lowers that trip by some 50 mV against a DC sweep. The figures are ramp trips.
.param rise_end=10m hold_start=11.67m dis_on=11.71m dis_off=11.72m fall_start=11.74m fall_end=20.07m
.csparam rise_end={rise_end}
.csparam dis_on={dis_on}
.csparam dis_off={dis_off}
.csparam fall_start={fall_start}
.csparam vhold={vdd}

* SOURCES AND LOADS
Vsrc src 0 pwl(0 0 {rise_end} 1.2 {hold_start} {vdd} {fall_start} {vdd} {fall_end} 0)
Rsrc src vout 100
Vdis dis_src 0 pwl(0 0 {dis_on} 0 {dis_on+10n} {vdd} {dis_off} {vdd} {dis_off+10n} 0)
Rdis dis_src dis 1k
Xdet vout dis en en_b 0 detector
Cen en 0 5f
Cen_b en_b 0 5f

* The pull-up's drain current is read by its instance name, so a drawn detector needs the
* extracted name here.
.save v(vout) v(en) v(en_b) i(Vsrc) v(xdet.sense) @m.xdet.xmpu.msky130_fd_pr__pfet_01v8_hvt[id]
* Gear integration, because the trapezoidal rule rang on trigger at VOUT near 0.37 V and
* counted false EN edges.
.option method=gear
.tran 2u {fall_end} 0 5u

.control
run

* EDGES OF EN
* en counts as high above half of VOUT, and as low wherever VOUT is under
* 0.3 V, where no level means anything. Before the DIS pulse en may only rise
* once, and on the downward ramp it may only fall once, so a missing trip
* and chatter both stop the deck.
let half = v(en) - 0.5*v(vout) - (v(vout) lt 0.3)
let high = half gt 0
let points = length(high)
let step = high[1,points-1] - high[0,points-2]
let after = time[1,points-1]
let upward = after lt dis_on
let downward = after gt fall_start
let rises_up = nint(mean((step gt 0)*upward)*(points-1))
let falls_up = nint(mean((step lt 0)*upward)*(points-1))
let rises_down = nint(mean((step gt 0)*downward)*(points-1))
let falls_down = nint(mean((step lt 0)*downward)*(points-1))
echo "detector_trip: upward ramp $&rises_up rising and $&falls_up falling edges"
echo "detector_trip: downward ramp $&rises_down rising and $&falls_down falling edges"
if rises_up ne 1 | falls_up ne 0 | rises_down ne 0 | falls_down ne 1
  echo "detector_trip: expected one rising edge up and one falling edge down"
  quit 1
end

* SUPPLY CURRENT AND DIS
let t_settled = dis_on - 1u
let t_idd = dis_on - 20u
let t_dis = dis_on + 1u
meas tran en_settled find v(en) at=$&t_settled
meas tran iavg avg i(Vsrc) from=$&t_idd to=$&dis_on
meas tran en_max_dis max v(en) from=$&t_dis to=$&dis_off
meas tran en_b_min_dis min v(en_b) from=$&t_dis to=$&dis_off
if en_settled lt 0.9*vhold
  echo "detector_trip: en was not settled high before the DIS pulse"
  quit 1
end

* FIGURES
* The sense current at a trip is the pull-up's current where sense crosses half of VOUT,
* which is then also the current of the sinks.
meas tran trip_up find v(vout) when half=0 rise=1
meas tran trip_down find v(vout) when half=0 fall=1 td=$&fall_start
let sense_half = v(xdet.sense) - 0.5*v(vout)
let pull_up = @m.xdet.xmpu.msky130_fd_pr__pfet_01v8_hvt[id]
meas tran sense_up find pull_up when sense_half=0 rise=1
meas tran sense_down find pull_up when sense_half=0 fall=1 td=$&fall_start
let trip_up_v = trip_up
let trip_down_v = trip_down
let hysteresis_mv = (trip_up - trip_down)*1000
let idd_na = -iavg*1e9
let sense_up_na = abs(sense_up)*1e9
let sense_down_na = abs(sense_down)*1e9
let dis_ok = (en_max_dis lt 0.1*vhold) * (en_b_min_dis gt 0.9*vhold)
echo "trip_up_v = $&trip_up_v"
echo "trip_down_v = $&trip_down_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "idd_na = $&idd_na"
echo "sense_up_na = $&sense_up_na"
echo "sense_down_na = $&sense_down_na"
echo "dis_ok = $&dis_ok"
.endc
.end
