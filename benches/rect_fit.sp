* rect_fit: both rectifiers as a parallel R and C at the -8 dBm operating point

* Operating point of pce_m8 at tt with the first balanced board network, on which the
* network was tuned: differential peak at the pins, VOUT and VRECT2
.param vdiff=1.43 vo=1.05 vr2=1.08

vp rfp 0 sin(0 {vdiff/2} 915e6)
vn rfn 0 sin(0 {-vdiff/2} 915e6)
xlp rfp rfn vout 0 lp_rectifier
xhp rfp rfn vrect2 0 hp_rectifier
vout vout 0 {vo}
vrect2 vrect2 0 {vr2}

.tran 2p 60n 50n
.save v(rfp) v(rfn) v(vout) v(vrect2) i(vp) i(vn) i(vout) i(vrect2)

.control
run
* fundamental of the differential current over nine whole cycles
let idiff = -i(vp)
let icos = idiff*cos(2*pi*915e6*time)
let isin = idiff*sin(2*pi*915e6*time)
let pinst = -(v(rfp)*i(vp) + v(rfn)*i(vn))
let t1 = 50n + 9/915e6
meas tran ic avg icos from=50n to=$&t1
meas tran is avg isin from=50n to=$&t1
meas tran pin avg pinst from=50n to=$&t1
meas tran iout avg i(vout) from=50n to=$&t1
meas tran irect2 avg i(vrect2) from=50n to=$&t1
let vd = v(rfp)-v(rfn)
meas tran vdpk max vd from=50n to=$&t1
meas tran vo avg v(vout) from=50n to=$&t1
meas tran vr avg v(vrect2) from=50n to=$&t1
let rp_kohm = vdpk/(2*is)/1e3
let cp_ff = 2*ic/vdpk/(2*pi*915e6)*1e15
let pout = iout*vo + irect2*vr
let rect_eff_pct = 100*pout/pin
echo "rp_kohm = $&rp_kohm"
echo "cp_ff = $&cp_ff"
echo "rect_eff_pct = $&rect_eff_pct"
.endc
.end
