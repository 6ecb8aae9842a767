* Two-part board for the phasor translation tests

.subckt board_inductor a b l=1n
lcoil a x {l}
rloss x b {2*3.14159265*915e6*l/30}
.ends board_inductor

.subckt board src rfp rfn
xlm src rfp board_inductor l=10n
cm rfp 0 1p
rground rfn 0
+ 1k
.ends board
