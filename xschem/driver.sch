v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=close}
C {opin.sym} -600 -370 0 0 {name=p2 lab=vsw}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=vout}
C {ipin.sym} -600 -325 0 0 {name=p5 lab=en}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=close}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vout}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vout}
T {first stage small to load close lightly. lvt throughout the first two stages, so the chain still switches in tens of ns at the floor (0.6 V at ss_cold), where pfet_01v8 barely conducts. PMOS at L 1 to hold leakage near 3 nA/um at ff_hot, NMOS at L 0.5 (pA)} 40 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 0 0 0 {name=MN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=d1}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=close}
C {lab_pin.sym} 300 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=d2}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vout}
C {lab_pin.sym} 20 260 0 0 {name=l12 lab=vout}
T {MP2 (4/1) only charges d2 on a turn-on. At W 2 it set half of a 470 ns turn-on at the floor at ss_cold, and W 4 leaks about 10 nA at ff_hot and 1.5 V while the switch is open} 40 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 260 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 260 260 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 300 290 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 300 260 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MP3 L=0.35 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l17 lab=vsw}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 20 490 0 0 {name=l19 lab=vout}
C {lab_pin.sym} 20 520 0 0 {name=l20 lab=vout}
T {P 40/0.35 gives edges under 10 ns into the switch gate at VOUT 0.9 V with pA leakage. The lvt MP3B (8/1) beside it carries the turn-off at the floor, where the regular device is near threshold, for about 20 nA of leakage at ff_hot and 1.5 V while the switch is closed} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 520 0 0 {name=MN3 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l21 lab=vsw}
C {lab_pin.sym} 260 520 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 300 550 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 300 520 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 780 0 0 {name=MN4 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 260 780 0 0 {name=l26 lab=en}
C {lab_pin.sym} 300 810 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 300 780 0 0 {name=l28 lab=vss}
T {enable foot under MN3: off while disabled, so nothing fights the pull-up below. W 20 costs a third more on the closing edge only} 320 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MP4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l29 lab=vsw}
C {lab_pin.sym} -20 780 0 0 {name=l30 lab=en}
C {lab_pin.sym} 20 750 0 0 {name=l31 lab=vout}
C {lab_pin.sym} 20 780 0 0 {name=l32 lab=vout}
T {lvt pull-up holds VSW at VOUT whenever en is low, down to the lower trip where the regular inverters barely conduct. L 1 keeps its leakage near 5 nA at ff_hot (160 nA per um at L 0.35); 0.2 us to VOUT/2 at ss_cold, 0.55 V} 40 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MP3B L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=ln1 lab=vsw}
C {lab_pin.sym} -20 1040 0 0 {name=ln2 lab=d2}
C {lab_pin.sym} 20 1010 0 0 {name=ln3 lab=vout}
C {lab_pin.sym} 20 1040 0 0 {name=ln4 lab=vout}
