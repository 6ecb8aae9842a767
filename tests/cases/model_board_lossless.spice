* Board inductor whose loss does not depend on l

.subckt board_inductor a b l=1n
lcoil a x {l}
rloss x b 2
.ends board_inductor

.subckt board src rfp rfn
xlm src rfp board_inductor l=10n
cm rfn 0 1p
.ends board
