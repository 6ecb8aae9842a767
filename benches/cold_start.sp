* cold_start: VOUT from 0 V at -13 dBm with DIS tied to VOUT
.param pdbm=-13
.include $ROOT/benches/start.spice
* A 40 ps step against 20 ps moved t_cross by under 1% and the well figure by 0.01 mV
.tran 10p 4u 0 40p uic
.save v(vout) v(vrect2) v(xdut.xcore.well)

.control
run
meas tran t_cross when v(vout)=0.2 rise=1
let t_cross_us = t_cross*1e6
echo "t_cross_us = $&t_cross_us"
meas tran vout_end find v(vout) at=4u
echo "vout_end_v = $&vout_end"

* SWITCH WELL
* Forward bias of the switch's source junctions over the last microsecond, a vertical
* PNP into the substrate in silicon
let well_fwd = max(v(vrect2), v(vout)) - v(xdut.xcore.well)
meas tran well_fwd_max max well_fwd from=3u to=4u
let well_fwd_mv = well_fwd_max*1e3
echo "well_fwd_mv = $&well_fwd_mv"
.endc
.end
