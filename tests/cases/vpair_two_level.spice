* two levels with kit devices and primitives
.SUBCKT leaf in out bias vss W=1
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={W} nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XR1 bias out vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1
R2 out tap 5k
C2 tap vss 1f
D1 vss in dleak area=1
.model dleak d is=1e-15
.ENDS leaf

.subckt top a b y vss params: W=2
* the leaves meet on n
X1 a n b vss leaf W = {W}
X2 n
+ y b VSS leaf
XC1 y vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; coupling to ground
.ends top
