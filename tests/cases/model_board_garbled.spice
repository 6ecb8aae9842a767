* Board with a diode, which the translation cannot read

.subckt board_inductor a b l=1n
lcoil a x {l}
rloss x b {2*3.14159265*915e6*l/30}
.ends board_inductor

.subckt board src rfp rfn
xlm src rfp board_inductor l=10n
dclamp rfp 0 dmodel
cm rfn 0 1p
.ends board
