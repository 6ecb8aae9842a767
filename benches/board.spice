* Board network between the 50 ohm source and the RF pins. Tuned once at -8 dBm, tt,
* for the rectifiers' fitted input (rect_fit) and kept for every power and corner.

.subckt board_inductor a b l=1n
lcoil a x {l}
* Q of 30 at 915 MHz
rloss x b {2*3.14159265*915e6*l/30}
.ends board_inductor

.subckt board src rfp rfn
* L-MATCH
xlm src mid board_inductor l=14.4n
cm mid 0 1.04p

* LATTICE BALUN
xl1 mid rfp board_inductor l=143n
c1 mid rfn 83.9f
c2 0 rfp 83.9f
xl2 0 rfn board_inductor l=143n
.ends board
