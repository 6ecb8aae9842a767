v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 pF MIM couplers for twice the current at the same droop} -260 -260 0 0 0.25 0.25 {}
T {bottom plates on the RF pins, where the board network absorbs them} -260 -230 0 0 0.25 0.25 {}
T {nf=2 halves the gate resistance and the drain area} 100 -260 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=rfp}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=rfn}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vrect2}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=l1 lab=a}
C {lab_pin.sym} -200 -70 0 0 {name=l2 lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 100 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 70 0 0 {name=l3 lab=b}
C {lab_pin.sym} -200 130 0 0 {name=l4 lab=rfn}
T {twice the low-power width: carries the load from -8 dBm up} 100 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=b}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MN2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l9 lab=b}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=a}
C {lab_pin.sym} 220 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l13 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=b}
C {lab_pin.sym} 20 -130 0 0 {name=l15 lab=vrect2}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=vrect2}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l17 lab=b}
C {lab_pin.sym} 180 -100 0 0 {name=l18 lab=a}
C {lab_pin.sym} 220 -130 0 0 {name=l19 lab=vrect2}
C {lab_pin.sym} 220 -100 0 0 {name=l20 lab=vrect2}
