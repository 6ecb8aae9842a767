v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vrect2}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vout}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=en_b}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=trimp0}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=trimp1}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=trimp2}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=trimn0}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=trimn1}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=trimn2}
C {opin.sym} -600 -70 0 0 {name=p12 lab=close}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNREF0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {IREF diode as ten unit sinks (W 1, L 4), so each unit copies 10 nA. Long L for matching} 40 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MNREF1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 300 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MNREF2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 580 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNREF3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 860 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MNREF4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 1100 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1140 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1140 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNREF5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 1420 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNREF6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l25 lab=iref}
C {lab_pin.sym} 1660 0 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 1700 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=MNREF7 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 0 {name=l29 lab=iref}
C {lab_pin.sym} 1940 0 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 1980 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNREF8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=iref}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 260 0 0 {name=MNREF9 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 260 260 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 300 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 300 260 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MNPASS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l41 lab=iref}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=en}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vss}
T {lvt pass gate joins the bias line to iref when enabled. lvt so it still passes 0.45 V at low VOUT} 40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 520 0 0 {name=MPPASS L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 550 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 260 520 0 0 {name=l46 lab=en_b}
C {lab_pin.sym} 300 490 0 0 {name=l47 lab=iref}
C {lab_pin.sym} 300 520 0 0 {name=l48 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=en_b}
C {lab_pin.sym} 20 810 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l52 lab=vss}
T {minimum size, grounds the bias line while disabled} 40 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=RP1 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 0 {name=l53 lab=vrect2}
C {lab_pin.sym} 0 1070 0 0 {name=l54 lab=rp1}
C {lab_pin.sym} -20 1040 0 0 {name=l55 lab=vss}
T {VRECT2 side, 8 x 165 um at W 0.35, about 1.3 Mohm, in series with the diode MPA only. Its current is the diode bias and the legs, all set by sinks, so the drop carries no signal and needs no bypass capacitor. A 10 nA unit moves gate_r by 13 mV and the threshold by half of that, near 6.6 mV at tt} 40 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 1040 0 0 {name=RP2 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 1010 0 0 {name=l56 lab=rp1}
C {lab_pin.sym} 280 1070 0 0 {name=l57 lab=rp2}
C {lab_pin.sym} 260 1040 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1040 0 0 {name=RP3 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1010 0 0 {name=l59 lab=rp2}
C {lab_pin.sym} 560 1070 0 0 {name=l60 lab=rp3}
C {lab_pin.sym} 540 1040 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1040 0 0 {name=RP4 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1010 0 0 {name=l62 lab=rp3}
C {lab_pin.sym} 840 1070 0 0 {name=l63 lab=rp4}
C {lab_pin.sym} 820 1040 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RN1 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l65 lab=vout}
C {lab_pin.sym} 0 1330 0 0 {name=l66 lab=rn1}
C {lab_pin.sym} -20 1300 0 0 {name=l67 lab=vss}
T {VOUT side, same as the VRECT2 side, in series with the diode MPB} 40 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 1300 0 0 {name=RN2 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 1270 0 0 {name=l68 lab=rn1}
C {lab_pin.sym} 280 1330 0 0 {name=l69 lab=rn2}
C {lab_pin.sym} 260 1300 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1300 0 0 {name=RN3 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1270 0 0 {name=l71 lab=rn2}
C {lab_pin.sym} 560 1330 0 0 {name=l72 lab=rn3}
C {lab_pin.sym} 540 1300 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1300 0 0 {name=RN4 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1270 0 0 {name=l74 lab=rn3}
C {lab_pin.sym} 840 1330 0 0 {name=l75 lab=rn4}
C {lab_pin.sym} 820 1300 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=MPA L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l81 lab=gate_r}
C {lab_pin.sym} -20 1820 0 0 {name=l82 lab=gate_r}
C {lab_pin.sym} 20 1790 0 0 {name=l83 lab=vrs}
C {lab_pin.sym} 20 1820 0 0 {name=l84 lab=vrs}
T {VRECT2-side half: diode MPA on vrs, three units, sets gate_r, and MPF, straight on vout, compares at the same 30 nA. Only the diodes sit behind the trim resistors. With the signal devices there too, their current, which grows tenfold for 80 mV of overdrive, ran through the resistors, the 2 pF bypass stored that drop, and the VRECT2 drop of a closing switch read as VRECT2 below VOUT and reopened it (-5 dBm, ss_cold). lvt W 5 L 1 deep in weak inversion keeps the source-gate drop low for the floor} 40 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 1820 0 0 {name=MPF L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 1850 0 0 {name=l85 lab=fall}
C {lab_pin.sym} 260 1820 0 0 {name=l86 lab=gate_r}
C {lab_pin.sym} 300 1790 0 0 {name=l87 lab=vout}
C {lab_pin.sym} 300 1820 0 0 {name=l88 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 560 1820 0 0 {name=MNA0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1790 0 0 {name=l89 lab=gate_r}
C {lab_pin.sym} 540 1820 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 580 1850 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 580 1820 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MNA1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l93 lab=gate_r}
C {lab_pin.sym} 820 1820 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 860 1850 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 860 1820 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=MPB L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l129 lab=gate_o}
C {lab_pin.sym} -20 2340 0 0 {name=l130 lab=gate_o}
C {lab_pin.sym} 20 2310 0 0 {name=l131 lab=vos}
C {lab_pin.sym} 20 2340 0 0 {name=l132 lab=vos}
T {VOUT-side half, the mirror image: diode MPB on vos sets gate_o on two units, and MPR (W 7.5, half again as wide) runs at 30 nA like MPF and feeds the mirror diode mir. The VOUT diode carries the code -7 legs as well, so its two units leave it headroom at the floor, while three on the VRECT2 side keep gate_r quick} 40 2265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 2340 0 0 {name=MPR L=1 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l133 lab=mir}
C {lab_pin.sym} 260 2340 0 0 {name=l134 lab=gate_o}
C {lab_pin.sym} 300 2310 0 0 {name=l135 lab=vrect2}
C {lab_pin.sym} 300 2340 0 0 {name=l136 lab=vrect2}
C {sky130_fd_pr/nfet_01v8.sym} 560 2340 0 0 {name=MNB0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2310 0 0 {name=l137 lab=gate_o}
C {lab_pin.sym} 540 2340 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} 580 2370 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 580 2340 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 2340 0 0 {name=MNB1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2310 0 0 {name=l141 lab=gate_o}
C {lab_pin.sym} 820 2340 0 0 {name=l142 lab=vbn}
C {lab_pin.sym} 860 2370 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 860 2340 0 0 {name=l144 lab=vss}
T {no fixed offset leg: the VRECT2 diode runs on three units and the VOUT diode on two, and the extra 10 nA through the VRECT2 chain puts the untrimmed turn-off threshold near 13 mV} 40 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2860 0 0 {name=MNHS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l157 lab=vrs}
C {lab_pin.sym} -20 2860 0 0 {name=l158 lab=close_b}
C {lab_pin.sym} 20 2890 0 0 {name=l159 lab=leg_h}
C {lab_pin.sym} 20 2860 0 0 {name=l160 lab=vss}
T {three units on the VRECT2 side while the switch is open, about 20 mV of hysteresis, well above the 8 mV load step of a 100 ohm source at code +7. It acts through the resistor and the diode within about 100 ns, so no kick is needed. Its switch MNHS is lvt as the trim switches, so the hysteresis holds at the floor} 40 2785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 2860 0 0 {name=MNHUA L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 2830 0 0 {name=l161 lab=leg_h}
C {lab_pin.sym} 260 2860 0 0 {name=l162 lab=vbn}
C {lab_pin.sym} 300 2890 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 300 2860 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 2860 0 0 {name=MNHUB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2830 0 0 {name=l165 lab=leg_h}
C {lab_pin.sym} 540 2860 0 0 {name=l166 lab=vbn}
C {lab_pin.sym} 580 2890 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 580 2860 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 2860 0 0 {name=MNHUC L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2830 0 0 {name=l169 lab=leg_h}
C {lab_pin.sym} 820 2860 0 0 {name=l170 lab=vbn}
C {lab_pin.sym} 860 2890 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 860 2860 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3380 0 0 {name=MNTP0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l175 lab=vrs}
C {lab_pin.sym} -20 3380 0 0 {name=l176 lab=trimp0}
C {lab_pin.sym} 20 3410 0 0 {name=l177 lab=legp0}
C {lab_pin.sym} 20 3380 0 0 {name=l178 lab=vss}
T {trimp legs: one unit sink per step, each its own instance. lvt switches at L 0.5, so a leg still passes its unit at the floor (a regular switch at 0.6 V and ss_cold lost most of it and shrank the code +7 threshold by 35 mV) and leaks only pA while off} 40 3305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 3380 0 0 {name=MNUP0A L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 3350 0 0 {name=l179 lab=legp0}
C {lab_pin.sym} 260 3380 0 0 {name=l180 lab=vbn}
C {lab_pin.sym} 300 3410 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 300 3380 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3640 0 0 {name=MNTP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l183 lab=vrs}
C {lab_pin.sym} -20 3640 0 0 {name=l184 lab=trimp1}
C {lab_pin.sym} 20 3670 0 0 {name=l185 lab=legp1}
C {lab_pin.sym} 20 3640 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 3640 0 0 {name=MNUP1A L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 3610 0 0 {name=l187 lab=legp1}
C {lab_pin.sym} 260 3640 0 0 {name=l188 lab=vbn}
C {lab_pin.sym} 300 3670 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 300 3640 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 3640 0 0 {name=MNUP1B L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 3610 0 0 {name=l191 lab=legp1}
C {lab_pin.sym} 540 3640 0 0 {name=l192 lab=vbn}
C {lab_pin.sym} 580 3670 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 580 3640 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3900 0 0 {name=MNTP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l195 lab=vrs}
C {lab_pin.sym} -20 3900 0 0 {name=l196 lab=trimp2}
C {lab_pin.sym} 20 3930 0 0 {name=l197 lab=legp2}
C {lab_pin.sym} 20 3900 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 3900 0 0 {name=MNUP2A L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 3870 0 0 {name=l199 lab=legp2}
C {lab_pin.sym} 260 3900 0 0 {name=l200 lab=vbn}
C {lab_pin.sym} 300 3930 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 300 3900 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 3900 0 0 {name=MNUP2B L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 3870 0 0 {name=l203 lab=legp2}
C {lab_pin.sym} 540 3900 0 0 {name=l204 lab=vbn}
C {lab_pin.sym} 580 3930 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 580 3900 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 3900 0 0 {name=MNUP2C L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3870 0 0 {name=l207 lab=legp2}
C {lab_pin.sym} 820 3900 0 0 {name=l208 lab=vbn}
C {lab_pin.sym} 860 3930 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 860 3900 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3900 0 0 {name=MNUP2D L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3870 0 0 {name=l211 lab=legp2}
C {lab_pin.sym} 1100 3900 0 0 {name=l212 lab=vbn}
C {lab_pin.sym} 1140 3930 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1140 3900 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4160 0 0 {name=MNTN0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l215 lab=vos}
C {lab_pin.sym} -20 4160 0 0 {name=l216 lab=trimn0}
C {lab_pin.sym} 20 4190 0 0 {name=l217 lab=legn0}
C {lab_pin.sym} 20 4160 0 0 {name=l218 lab=vss}
T {trimn legs: one unit sink per step, each its own instance, switches as the trimp legs} 40 4085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 4160 0 0 {name=MNUN0A L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 4130 0 0 {name=l219 lab=legn0}
C {lab_pin.sym} 260 4160 0 0 {name=l220 lab=vbn}
C {lab_pin.sym} 300 4190 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 300 4160 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4420 0 0 {name=MNTN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4390 0 0 {name=l223 lab=vos}
C {lab_pin.sym} -20 4420 0 0 {name=l224 lab=trimn1}
C {lab_pin.sym} 20 4450 0 0 {name=l225 lab=legn1}
C {lab_pin.sym} 20 4420 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 4420 0 0 {name=MNUN1A L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 4390 0 0 {name=l227 lab=legn1}
C {lab_pin.sym} 260 4420 0 0 {name=l228 lab=vbn}
C {lab_pin.sym} 300 4450 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 300 4420 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 4420 0 0 {name=MNUN1B L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 4390 0 0 {name=l231 lab=legn1}
C {lab_pin.sym} 540 4420 0 0 {name=l232 lab=vbn}
C {lab_pin.sym} 580 4450 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 580 4420 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4680 0 0 {name=MNTN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4650 0 0 {name=l235 lab=vos}
C {lab_pin.sym} -20 4680 0 0 {name=l236 lab=trimn2}
C {lab_pin.sym} 20 4710 0 0 {name=l237 lab=legn2}
C {lab_pin.sym} 20 4680 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 4680 0 0 {name=MNUN2A L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 4650 0 0 {name=l239 lab=legn2}
C {lab_pin.sym} 260 4680 0 0 {name=l240 lab=vbn}
C {lab_pin.sym} 300 4710 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 300 4680 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 4680 0 0 {name=MNUN2B L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 4650 0 0 {name=l243 lab=legn2}
C {lab_pin.sym} 540 4680 0 0 {name=l244 lab=vbn}
C {lab_pin.sym} 580 4710 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 580 4680 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 4680 0 0 {name=MNUN2C L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4650 0 0 {name=l247 lab=legn2}
C {lab_pin.sym} 820 4680 0 0 {name=l248 lab=vbn}
C {lab_pin.sym} 860 4710 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 860 4680 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 4680 0 0 {name=MNUN2D L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 4650 0 0 {name=l251 lab=legn2}
C {lab_pin.sym} 1100 4680 0 0 {name=l252 lab=vbn}
C {lab_pin.sym} 1140 4710 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 1140 4680 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 4940 0 0 {name=MPH L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4970 0 0 {name=l255 lab=hold}
C {lab_pin.sym} -20 4940 0 0 {name=l256 lab=en}
C {lab_pin.sym} 20 4910 0 0 {name=l257 lab=vout}
C {lab_pin.sym} 20 4940 0 0 {name=l258 lab=vout}
T {hold: 20 fF MIM precharged while disabled, two units (MNH, MNH2) discharge it a few us after the bias is up. With one unit, the wiring of the drawn core and the keeper MPK left hold high 10 us after an enable at ff_hot and 1.5 V, with the start-up sinks still on} 40 4865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 4940 0 0 {name=MNH L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 4910 0 0 {name=l259 lab=hold}
C {lab_pin.sym} 260 4940 0 0 {name=l260 lab=vbn}
C {lab_pin.sym} 300 4970 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 300 4940 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 4940 0 0 {name=CH model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 4910 0 0 {name=l263 lab=hold}
C {lab_pin.sym} 560 4970 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5200 0 0 {name=MPK L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5230 0 0 {name=l265 lab=hold}
C {lab_pin.sym} -20 5200 0 0 {name=l266 lab=vout}
C {lab_pin.sym} 20 5170 0 0 {name=l267 lab=vout}
C {lab_pin.sym} 20 5200 0 0 {name=l268 lab=vout}
T {lvt W 1 L 1 leakage keeper holds hold high without IREF. At most a few nA against the 10 nA unit} 40 5125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 5460 0 0 {name=MPBIAS L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5490 0 0 {name=l269 lab=vbp}
C {lab_pin.sym} -20 5460 0 0 {name=l270 lab=vbp}
C {lab_pin.sym} 20 5430 0 0 {name=l271 lab=vout}
C {lab_pin.sym} 20 5460 0 0 {name=l272 lab=vout}
T {PMOS bias for the fall detector, one unit through an lvt diode (W 1 L 2)} 40 5385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 5460 0 0 {name=MNBIAS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 5430 0 0 {name=l273 lab=vbp}
C {lab_pin.sym} 260 5460 0 0 {name=l274 lab=vbn}
C {lab_pin.sym} 300 5490 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 300 5460 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 5720 0 0 {name=MNDET L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 5690 0 0 {name=l277 lab=det}
C {lab_pin.sym} -20 5720 0 0 {name=l278 lab=fall}
C {lab_pin.sym} 20 5750 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 20 5720 0 0 {name=l280 lab=vss}
T {fall detector: lvt input against a three-unit PMOS source, so det recovers in tens of ns after a turn-off} 40 5645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 5720 0 0 {name=MPDET L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 5750 0 0 {name=l281 lab=det}
C {lab_pin.sym} 260 5720 0 0 {name=l282 lab=vbp}
C {lab_pin.sym} 300 5690 0 0 {name=l283 lab=vout}
C {lab_pin.sym} 300 5720 0 0 {name=l284 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 280 5980 0 0 {name=MPFU L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 6010 0 0 {name=l289 lab=fall}
C {lab_pin.sym} 260 5980 0 0 {name=l290 lab=en}
C {lab_pin.sym} 300 5950 0 0 {name=l291 lab=vout}
C {lab_pin.sym} 300 5980 0 0 {name=l292 lab=vout}
T {logic in lvt so it switches in tens of ns at the floor (0.6 V at ss_cold). PMOS at L 1, where an lvt PMOS leaks about 3 nA/um at ff_hot and 1.5 V; NMOS at L 0.5, a few pA} 40 6165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 6240 0 0 {name=MPI3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 6270 0 0 {name=l301 lab=fall_x}
C {lab_pin.sym} 540 6240 0 0 {name=l302 lab=det}
C {lab_pin.sym} 580 6210 0 0 {name=l303 lab=vout}
C {lab_pin.sym} 580 6240 0 0 {name=l304 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 6240 0 0 {name=MNI3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 6210 0 0 {name=l305 lab=fall_x}
C {lab_pin.sym} 820 6240 0 0 {name=l306 lab=det}
C {lab_pin.sym} 860 6270 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 860 6240 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6500 0 0 {name=MPN1 L=1 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 6530 0 0 {name=l309 lab=nor1}
C {lab_pin.sym} -20 6500 0 0 {name=l310 lab=en_b}
C {lab_pin.sym} 20 6470 0 0 {name=l311 lab=vout}
C {lab_pin.sym} 20 6500 0 0 {name=l312 lab=vout}
T {NOR3 closes once the comparison says VRECT2 is above the threshold, the hold has ended and en is high. fall_x nearest the output} 40 6425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 6500 0 0 {name=MPN2 L=1 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 6530 0 0 {name=l313 lab=nor2}
C {lab_pin.sym} 260 6500 0 0 {name=l314 lab=hold}
C {lab_pin.sym} 300 6470 0 0 {name=l315 lab=nor1}
C {lab_pin.sym} 300 6500 0 0 {name=l316 lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 6500 0 0 {name=MPN4 L=1 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 6530 0 0 {name=l321 lab=close}
C {lab_pin.sym} 820 6500 0 0 {name=l322 lab=fall_x}
C {lab_pin.sym} 860 6470 0 0 {name=l323 lab=nor2}
C {lab_pin.sym} 860 6500 0 0 {name=l324 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 6500 0 0 {name=MNN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 6470 0 0 {name=l325 lab=close}
C {lab_pin.sym} 1100 6500 0 0 {name=l326 lab=en_b}
C {lab_pin.sym} 1140 6530 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1140 6500 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 6500 0 0 {name=MNN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 6470 0 0 {name=l329 lab=close}
C {lab_pin.sym} 1380 6500 0 0 {name=l330 lab=hold}
C {lab_pin.sym} 1420 6530 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 1420 6500 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 6500 0 0 {name=MNN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 6470 0 0 {name=l337 lab=close}
C {lab_pin.sym} 1940 6500 0 0 {name=l338 lab=fall_x}
C {lab_pin.sym} 1980 6530 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 1980 6500 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 6760 0 0 {name=MPI2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 6790 0 0 {name=l341 lab=close_b}
C {lab_pin.sym} -20 6760 0 0 {name=l342 lab=close}
C {lab_pin.sym} 20 6730 0 0 {name=l343 lab=vout}
C {lab_pin.sym} 20 6760 0 0 {name=l344 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 6760 0 0 {name=MNI2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 6730 0 0 {name=l345 lab=close_b}
C {lab_pin.sym} 260 6760 0 0 {name=l346 lab=close}
C {lab_pin.sym} 300 6790 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 300 6760 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 7460 0 0 {name=MNM1 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 7430 0 0 {name=ln5 lab=mir}
C {lab_pin.sym} -20 7460 0 0 {name=ln6 lab=mir}
C {lab_pin.sym} 20 7490 0 0 {name=ln7 lab=vss}
C {lab_pin.sym} 20 7460 0 0 {name=ln8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 7460 0 0 {name=MNM2 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 7430 0 0 {name=ln9 lab=fall}
C {lab_pin.sym} 260 7460 0 0 {name=ln10 lab=mir}
C {lab_pin.sym} 300 7490 0 0 {name=ln11 lab=vss}
C {lab_pin.sym} 300 7460 0 0 {name=ln12 lab=vss}
T {mirror load: MPR current, copied by MNM2, pulls fall down against MPF. The decision is a comparison of the halves' currents, so its level at balance does not follow VOUT. lvt W 0.5 L 4 keeps mir above the CG source-gate drop, so at low VOUT MPR runs out of headroom before the sinks do and the switch stays open} 40 7385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 7720 0 0 {name=MNCM L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 7690 0 0 {name=ln13 lab=fall}
C {lab_pin.sym} -20 7720 0 0 {name=ln14 lab=fall}
C {lab_pin.sym} 20 7750 0 0 {name=ln15 lab=cmx}
C {lab_pin.sym} 20 7720 0 0 {name=ln16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 7720 0 0 {name=MNCMS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 7690 0 0 {name=ln17 lab=cmx}
C {lab_pin.sym} 260 7720 0 0 {name=ln18 lab=en}
C {lab_pin.sym} 300 7750 0 0 {name=ln19 lab=mir}
C {lab_pin.sym} 300 7720 0 0 {name=ln20 lab=vss}
T {upper clamp: fall above mir by one lvt drop feeds the mirror, so an open comparator holds fall near 0.75 V instead of vos and a turn-on swings it less. The en switch cuts the path from the disabled pull-up on fall} 40 7645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 1040 0 0 {name=RP5 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1010 0 0 {name=lr701 lab=rp4}
C {lab_pin.sym} 1120 1070 0 0 {name=lr702 lab=rp5}
C {lab_pin.sym} 1100 1040 0 0 {name=lr703 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 1300 0 0 {name=RN5 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1270 0 0 {name=lr704 lab=rn4}
C {lab_pin.sym} 1120 1330 0 0 {name=lr705 lab=rn5}
C {lab_pin.sym} 1100 1300 0 0 {name=lr706 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1040 0 0 {name=RP6 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1010 0 0 {name=lr707 lab=rp5}
C {lab_pin.sym} 1400 1070 0 0 {name=lr708 lab=rp6}
C {lab_pin.sym} 1380 1040 0 0 {name=lr709 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1300 0 0 {name=RN6 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1270 0 0 {name=lr710 lab=rn5}
C {lab_pin.sym} 1400 1330 0 0 {name=lr711 lab=rn6}
C {lab_pin.sym} 1380 1300 0 0 {name=lr712 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 1040 0 0 {name=RP7 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1010 0 0 {name=lr713 lab=rp6}
C {lab_pin.sym} 1680 1070 0 0 {name=lr714 lab=rp7}
C {lab_pin.sym} 1660 1040 0 0 {name=lr715 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 1300 0 0 {name=RN7 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1270 0 0 {name=lr716 lab=rn6}
C {lab_pin.sym} 1680 1330 0 0 {name=lr717 lab=rn7}
C {lab_pin.sym} 1660 1300 0 0 {name=lr718 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 1040 0 0 {name=RP8 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 1010 0 0 {name=lr719 lab=rp7}
C {lab_pin.sym} 1960 1070 0 0 {name=lr720 lab=vrs}
C {lab_pin.sym} 1940 1040 0 0 {name=lr721 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 1300 0 0 {name=RN8 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 1270 0 0 {name=lr722 lab=rn7}
C {lab_pin.sym} 1960 1330 0 0 {name=lr723 lab=vos}
C {lab_pin.sym} 1940 1300 0 0 {name=lr724 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 8500 0 0 {name=CFR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 8470 0 0 {name=lc801 lab=vrect2}
C {lab_pin.sym} 0 8530 0 0 {name=lc802 lab=gate_r}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 8500 0 0 {name=CFO model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 8470 0 0 {name=lc803 lab=vout}
C {lab_pin.sym} 280 8530 0 0 {name=lc804 lab=gate_o}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 8500 0 0 {name=CKR model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 8470 0 0 {name=lc805 lab=close}
C {lab_pin.sym} 560 8530 0 0 {name=lc806 lab=gate_r}
T {feed-forward: 10 x 10 MIM (about 0.2 pF) from each input to the gate that its diode sets, so gate_r and gate_o follow a step of VRECT2 or VOUT at once instead of through the resistor and the diode at nanoamps. The diode current is fixed, so the charge they hold does not depend on the signal. The wiring of the drawn core had added 150 to 200 ns to the turn-off through these nodes} 40 8425 0 0 0.2 0.2 {}
T {2 x 2 MIM from close into gate_r applies the hysteresis with the decision, since the leg on vrs now reaches gate_r only through the feed-forward capacitor. It moves gate_r by about 4% of VOUT, near the leg at VOUT 1.0 V} 560 8425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1820 0 0 {name=MNA2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1790 0 0 {name=la901 lab=gate_r}
C {lab_pin.sym} 1100 1820 0 0 {name=la902 lab=vbn}
C {lab_pin.sym} 1140 1850 0 0 {name=la903 lab=vss}
C {lab_pin.sym} 1140 1820 0 0 {name=la904 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 8760 0 0 {name=MNSRS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 8730 0 0 {name=ls951 lab=gate_r}
C {lab_pin.sym} -20 8760 0 0 {name=ls952 lab=hold}
C {lab_pin.sym} 20 8790 0 0 {name=ls953 lab=sr}
C {lab_pin.sym} 20 8760 0 0 {name=ls954 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 8760 0 0 {name=MNSR L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 8730 0 0 {name=ls955 lab=sr}
C {lab_pin.sym} 260 8760 0 0 {name=ls956 lab=vbn}
C {lab_pin.sym} 300 8790 0 0 {name=ls957 lab=vss}
C {lab_pin.sym} 300 8760 0 0 {name=ls958 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 8760 0 0 {name=MNSOS L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 8730 0 0 {name=ls959 lab=gate_o}
C {lab_pin.sym} 540 8760 0 0 {name=ls960 lab=hold}
C {lab_pin.sym} 580 8790 0 0 {name=ls961 lab=so}
C {lab_pin.sym} 580 8760 0 0 {name=ls962 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 8760 0 0 {name=MNSO L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 8730 0 0 {name=ls963 lab=so}
C {lab_pin.sym} 820 8760 0 0 {name=ls964 lab=vbn}
C {lab_pin.sym} 860 8790 0 0 {name=ls965 lab=vss}
C {lab_pin.sym} 860 8760 0 0 {name=ls966 lab=vss}
T {start-up sinks: about four units more on gate_r and on gate_o while hold is high, so the feed-forward capacitors reach their operating charge within the hold. On the diodes alone the drawn core at ss_cold took over 10 us to settle after an enable} 40 8685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4940 0 0 {name=MNH2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4910 0 0 {name=lh991 lab=hold}
C {lab_pin.sym} 1660 4940 0 0 {name=lh992 lab=vbn}
C {lab_pin.sym} 1700 4970 0 0 {name=lh993 lab=vss}
C {lab_pin.sym} 1700 4940 0 0 {name=lh994 lab=vss}
