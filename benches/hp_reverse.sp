* hp_reverse: reverse current of hp_rectifier with VRECT2 held at 1.25 V under -13 dBm drive
.include $ROOT/benches/board.spice

.param pdbm=-13
.param vsrc={sqrt(8*50*1e-3*10**(pdbm/10))}

vs src 0 sin(0 {vsrc} 915e6)
rs src s1 50
xboard s1 rfp rfn board
xlp rfp rfn vout 0 lp_rectifier
xhp rfp rfn vrect2 0 hp_rectifier
* pin loads as estimated in the top
cpinp rfp 0 70f
cpinn rfn 0 70f
vout vout 0 1.25
vrect2 vrect2 0 1.25

.tran 5p 300n 200n
.save i(vrect2) i(vout)

.control
run
* a source's current is positive into its + node, so reverse current out of VRECT2 reads negative
let irev = -i(vrect2)
meas tran irev_mean avg irev from=200n to=300n
meas tran irev_peak max irev from=200n to=300n
let i_rev_ua = irev_mean*1e6
let i_rev_peak_ua = irev_peak*1e6
echo "i_rev_ua = $&i_rev_ua"
echo "i_rev_peak_ua = $&i_rev_peak_ua"
.endc
.end
