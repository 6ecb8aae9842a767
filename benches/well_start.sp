* well_start: start from 0 V at -5 dBm with DIS high, watching the switch's well
.param pdbm=-5
.include $ROOT/benches/start.spice
* A 40 ps step against 25 ps moved the well figure by under 0.1 mV at every corner
.tran 10p 3u 0 40p uic
.save v(vout) v(vrect2) v(xdut.xcore.well)

.control
run
* VRECT2 runs ahead of VOUT here with the switch held open. The source junctions of
* the switch must not stay forward biased, because in silicon they are the emitter of
* a vertical PNP into the substrate.
let well_fwd = max(v(vrect2), v(vout)) - v(xdut.xcore.well)
meas tran well_fwd_max max well_fwd from=0.5u to=3u
let well_fwd_mv = well_fwd_max*1e3
echo "well_fwd_mv = $&well_fwd_mv"
meas tran vout_end find v(vout) at=3u
meas tran vrect2_end find v(vrect2) at=3u
.endc
.end
