* network_only: the board network into the rectifiers' fitted R and C

.include $ROOT/benches/board.spice

* Fit from rect_fit at tt, and the top's estimated pin loads
.param rfit=5.98k cfit=18.7f cpin=70f
.param pdbm=-8
.param vsrc={sqrt(8*50*1e-3*10**(pdbm/10))}

vs src 0 sin(0 {vsrc} 915e6)
rs src s1 50
xboard s1 rfp rfn board
rfit rfp rfn {rfit}
cfit rfp rfn {cfit}
cpinp rfp 0 {cpin}
cpinn rfn 0 {cpin}

.tran 5p 300n 250n
.save v(rfp) v(rfn) v(src) @rfit[i]

.control
run
* available power from the source's own amplitude
let pload = (v(rfp)-v(rfn))*@rfit[i]
meas tran pmean avg pload from=250n to=300n
meas tran vsrc_pk max v(src) from=250n to=300n
let net_eff_pct = 100*pmean/(vsrc_pk^2/400)
echo "net_eff_pct = $&net_eff_pct"
.endc
.end
