v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vout}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=en}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en_b}
C {opin.sym} -600 -310 0 0 {name=p4 lab=vbt}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
T {REFERENCE BRANCH} -60 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbt}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {reference unit, exactly the comparator's trim sink (W 1 L 4), so every sink on vbt copies its current} 40 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MNC1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=vbt}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=vout}
C {lab_pin.sym} 300 30 0 0 {name=l7 lab=dn}
C {lab_pin.sym} 300 0 0 0 {name=l8 lab=vss}
T {gate on VOUT holds the drain of MN1 a gate drop below VOUT, at most at vbt. At the floor MN1 then runs near 0.1 V of drain voltage, which cancels part of the trim units' gain over VOUT} 320 -75 0 0 0.2 0.2 {}
T {DEGENERATED BRANCH} -60 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN2A L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=x}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=vbt}
C {lab_pin.sym} 20 290 0 0 {name=l11 lab=vr}
C {lab_pin.sym} 20 260 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 260 0 0 {name=MN2B L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l13 lab=x}
C {lab_pin.sym} 260 260 0 0 {name=l14 lab=vbt}
C {lab_pin.sym} 300 290 0 0 {name=l15 lab=vr}
C {lab_pin.sym} 300 260 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=MN2C L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l17 lab=x}
C {lab_pin.sym} 540 260 0 0 {name=l18 lab=vbt}
C {lab_pin.sym} 580 290 0 0 {name=l19 lab=vr}
C {lab_pin.sym} 580 260 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MN2D L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l21 lab=x}
C {lab_pin.sym} 820 260 0 0 {name=l22 lab=vbt}
C {lab_pin.sym} 860 290 0 0 {name=l23 lab=vr}
C {lab_pin.sym} 860 260 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 260 0 0 {name=MN2E L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 230 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1100 260 0 0 {name=l26 lab=vbt}
C {lab_pin.sym} 1140 290 0 0 {name=l27 lab=vr}
C {lab_pin.sym} 1140 260 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MN2F L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l29 lab=x}
C {lab_pin.sym} 1380 260 0 0 {name=l30 lab=vbt}
C {lab_pin.sym} 1420 290 0 0 {name=l31 lab=vr}
C {lab_pin.sym} 1420 260 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=MN2G L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l33 lab=x}
C {lab_pin.sym} 1660 260 0 0 {name=l34 lab=vbt}
C {lab_pin.sym} 1700 290 0 0 {name=l35 lab=vr}
C {lab_pin.sym} 1700 260 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 260 0 0 {name=MN2H L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 230 0 0 {name=l37 lab=x}
C {lab_pin.sym} 1940 260 0 0 {name=l38 lab=vbt}
C {lab_pin.sym} 1980 290 0 0 {name=l39 lab=vr}
C {lab_pin.sym} 1980 260 0 0 {name=l40 lab=vss}
T {K = 8 units, each its own instance. UT ln 8 is 49 mV at 0 C} 40 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MNC2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l41 lab=pg}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=vbt}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=x}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vss}
T {lvt cascode on vbt keeps the drains of the eight units near 0.15 V, so VOUT does not move their current} 40 445 0 0 0.2 0.2 {}
T {SETTING RESISTOR} -60 640 0 0 0.3 0.3 {}
T {44 x 165 um res_high_po at W 0.35, 11 times the trim string, so the step is the drop here times 4 / 44 and the resistor corner cancels. 44 puts the step between 5.9 and 7.7 mV over the corners} 40 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=RS1 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l45 lab=vr}
C {lab_pin.sym} 0 810 0 0 {name=l46 lab=rs1}
C {lab_pin.sym} -20 780 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 780 0 0 {name=RS2 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 750 0 0 {name=l48 lab=rs1}
C {lab_pin.sym} 280 810 0 0 {name=l49 lab=rs2}
C {lab_pin.sym} 260 780 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 780 0 0 {name=RS3 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 750 0 0 {name=l51 lab=rs2}
C {lab_pin.sym} 560 810 0 0 {name=l52 lab=rs3}
C {lab_pin.sym} 540 780 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 780 0 0 {name=RS4 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 750 0 0 {name=l54 lab=rs3}
C {lab_pin.sym} 840 810 0 0 {name=l55 lab=rs4}
C {lab_pin.sym} 820 780 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 780 0 0 {name=RS5 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 750 0 0 {name=l57 lab=rs4}
C {lab_pin.sym} 1120 810 0 0 {name=l58 lab=rs5}
C {lab_pin.sym} 1100 780 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 780 0 0 {name=RS6 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 750 0 0 {name=l60 lab=rs5}
C {lab_pin.sym} 1400 810 0 0 {name=l61 lab=rs6}
C {lab_pin.sym} 1380 780 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 780 0 0 {name=RS7 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 750 0 0 {name=l63 lab=rs6}
C {lab_pin.sym} 1680 810 0 0 {name=l64 lab=rs7}
C {lab_pin.sym} 1660 780 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 780 0 0 {name=RS8 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 750 0 0 {name=l66 lab=rs7}
C {lab_pin.sym} 1960 810 0 0 {name=l67 lab=rs8}
C {lab_pin.sym} 1940 780 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=RS9 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 0 {name=l69 lab=rs8}
C {lab_pin.sym} 0 1070 0 0 {name=l70 lab=rs9}
C {lab_pin.sym} -20 1040 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 1040 0 0 {name=RS10 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 1010 0 0 {name=l72 lab=rs9}
C {lab_pin.sym} 280 1070 0 0 {name=l73 lab=rs10}
C {lab_pin.sym} 260 1040 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1040 0 0 {name=RS11 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1010 0 0 {name=l75 lab=rs10}
C {lab_pin.sym} 560 1070 0 0 {name=l76 lab=rs11}
C {lab_pin.sym} 540 1040 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1040 0 0 {name=RS12 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1010 0 0 {name=l78 lab=rs11}
C {lab_pin.sym} 840 1070 0 0 {name=l79 lab=rs12}
C {lab_pin.sym} 820 1040 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 1040 0 0 {name=RS13 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1010 0 0 {name=l81 lab=rs12}
C {lab_pin.sym} 1120 1070 0 0 {name=l82 lab=rs13}
C {lab_pin.sym} 1100 1040 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1040 0 0 {name=RS14 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1010 0 0 {name=l84 lab=rs13}
C {lab_pin.sym} 1400 1070 0 0 {name=l85 lab=rs14}
C {lab_pin.sym} 1380 1040 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 1040 0 0 {name=RS15 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1010 0 0 {name=l87 lab=rs14}
C {lab_pin.sym} 1680 1070 0 0 {name=l88 lab=rs15}
C {lab_pin.sym} 1660 1040 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 1040 0 0 {name=RS16 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 1010 0 0 {name=l90 lab=rs15}
C {lab_pin.sym} 1960 1070 0 0 {name=l91 lab=rs16}
C {lab_pin.sym} 1940 1040 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RS17 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 0 0 {name=l93 lab=rs16}
C {lab_pin.sym} 0 1330 0 0 {name=l94 lab=rs17}
C {lab_pin.sym} -20 1300 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 1300 0 0 {name=RS18 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 1270 0 0 {name=l96 lab=rs17}
C {lab_pin.sym} 280 1330 0 0 {name=l97 lab=rs18}
C {lab_pin.sym} 260 1300 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1300 0 0 {name=RS19 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1270 0 0 {name=l99 lab=rs18}
C {lab_pin.sym} 560 1330 0 0 {name=l100 lab=rs19}
C {lab_pin.sym} 540 1300 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1300 0 0 {name=RS20 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1270 0 0 {name=l102 lab=rs19}
C {lab_pin.sym} 840 1330 0 0 {name=l103 lab=rs20}
C {lab_pin.sym} 820 1300 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 1300 0 0 {name=RS21 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1270 0 0 {name=l105 lab=rs20}
C {lab_pin.sym} 1120 1330 0 0 {name=l106 lab=rs21}
C {lab_pin.sym} 1100 1300 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1300 0 0 {name=RS22 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1270 0 0 {name=l108 lab=rs21}
C {lab_pin.sym} 1400 1330 0 0 {name=l109 lab=rs22}
C {lab_pin.sym} 1380 1300 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 1300 0 0 {name=RS23 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1270 0 0 {name=l111 lab=rs22}
C {lab_pin.sym} 1680 1330 0 0 {name=l112 lab=rs23}
C {lab_pin.sym} 1660 1300 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 1300 0 0 {name=RS24 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 1270 0 0 {name=l114 lab=rs23}
C {lab_pin.sym} 1960 1330 0 0 {name=l115 lab=rs24}
C {lab_pin.sym} 1940 1300 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=RS25 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1530 0 0 {name=l117 lab=rs24}
C {lab_pin.sym} 0 1590 0 0 {name=l118 lab=rs25}
C {lab_pin.sym} -20 1560 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 1560 0 0 {name=RS26 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 1530 0 0 {name=l120 lab=rs25}
C {lab_pin.sym} 280 1590 0 0 {name=l121 lab=rs26}
C {lab_pin.sym} 260 1560 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1560 0 0 {name=RS27 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1530 0 0 {name=l123 lab=rs26}
C {lab_pin.sym} 560 1590 0 0 {name=l124 lab=rs27}
C {lab_pin.sym} 540 1560 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1560 0 0 {name=RS28 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1530 0 0 {name=l126 lab=rs27}
C {lab_pin.sym} 840 1590 0 0 {name=l127 lab=rs28}
C {lab_pin.sym} 820 1560 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 1560 0 0 {name=RS29 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1530 0 0 {name=l129 lab=rs28}
C {lab_pin.sym} 1120 1590 0 0 {name=l130 lab=rs29}
C {lab_pin.sym} 1100 1560 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1560 0 0 {name=RS30 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1530 0 0 {name=l132 lab=rs29}
C {lab_pin.sym} 1400 1590 0 0 {name=l133 lab=rs30}
C {lab_pin.sym} 1380 1560 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 1560 0 0 {name=RS31 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1530 0 0 {name=l135 lab=rs30}
C {lab_pin.sym} 1680 1590 0 0 {name=l136 lab=rs31}
C {lab_pin.sym} 1660 1560 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 1560 0 0 {name=RS32 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 1530 0 0 {name=l138 lab=rs31}
C {lab_pin.sym} 1960 1590 0 0 {name=l139 lab=rs32}
C {lab_pin.sym} 1940 1560 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1820 0 0 {name=RS33 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1790 0 0 {name=l141 lab=rs32}
C {lab_pin.sym} 0 1850 0 0 {name=l142 lab=rs33}
C {lab_pin.sym} -20 1820 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 1820 0 0 {name=RS34 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 1790 0 0 {name=l144 lab=rs33}
C {lab_pin.sym} 280 1850 0 0 {name=l145 lab=rs34}
C {lab_pin.sym} 260 1820 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1820 0 0 {name=RS35 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1790 0 0 {name=l147 lab=rs34}
C {lab_pin.sym} 560 1850 0 0 {name=l148 lab=rs35}
C {lab_pin.sym} 540 1820 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1820 0 0 {name=RS36 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1790 0 0 {name=l150 lab=rs35}
C {lab_pin.sym} 840 1850 0 0 {name=l151 lab=rs36}
C {lab_pin.sym} 820 1820 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 1820 0 0 {name=RS37 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1790 0 0 {name=l153 lab=rs36}
C {lab_pin.sym} 1120 1850 0 0 {name=l154 lab=rs37}
C {lab_pin.sym} 1100 1820 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1820 0 0 {name=RS38 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1790 0 0 {name=l156 lab=rs37}
C {lab_pin.sym} 1400 1850 0 0 {name=l157 lab=rs38}
C {lab_pin.sym} 1380 1820 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 1820 0 0 {name=RS39 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1790 0 0 {name=l159 lab=rs38}
C {lab_pin.sym} 1680 1850 0 0 {name=l160 lab=rs39}
C {lab_pin.sym} 1660 1820 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1960 1820 0 0 {name=RS40 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 1790 0 0 {name=l162 lab=rs39}
C {lab_pin.sym} 1960 1850 0 0 {name=l163 lab=rs40}
C {lab_pin.sym} 1940 1820 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=RS41 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2050 0 0 {name=l165 lab=rs40}
C {lab_pin.sym} 0 2110 0 0 {name=l166 lab=rs41}
C {lab_pin.sym} -20 2080 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 2080 0 0 {name=RS42 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 2050 0 0 {name=l168 lab=rs41}
C {lab_pin.sym} 280 2110 0 0 {name=l169 lab=rs42}
C {lab_pin.sym} 260 2080 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 2080 0 0 {name=RS43 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 2050 0 0 {name=l171 lab=rs42}
C {lab_pin.sym} 560 2110 0 0 {name=l172 lab=rs43}
C {lab_pin.sym} 540 2080 0 0 {name=l173 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 2080 0 0 {name=RS44 W=0.35 L=165 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 2050 0 0 {name=l174 lab=rs43}
C {lab_pin.sym} 840 2110 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 820 2080 0 0 {name=l176 lab=vss}
T {PMOS MIRROR} -60 2200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=MP1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l177 lab=d1}
C {lab_pin.sym} -20 2340 0 0 {name=l178 lab=pg}
C {lab_pin.sym} 20 2310 0 0 {name=l179 lab=vp}
C {lab_pin.sym} 20 2340 0 0 {name=l180 lab=vout}
T {self-cascoded lvt mirror: the W 4 L 8 top device runs at a few tens of mV and its W 20 L 0.5 partner takes the VOUT swing. A plain L 8 mirror moved the unit current about 5% per 0.5 V of VOUT} 40 2265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 2340 0 0 {name=MP1C L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l181 lab=vbt}
C {lab_pin.sym} 260 2340 0 0 {name=l182 lab=pg}
C {lab_pin.sym} 300 2310 0 0 {name=l183 lab=d1}
C {lab_pin.sym} 300 2340 0 0 {name=l184 lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 2340 0 0 {name=MP2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 2370 0 0 {name=l185 lab=d2}
C {lab_pin.sym} 540 2340 0 0 {name=l186 lab=pg}
C {lab_pin.sym} 580 2310 0 0 {name=l187 lab=vp}
C {lab_pin.sym} 580 2340 0 0 {name=l188 lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2340 0 0 {name=MP2C L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2370 0 0 {name=l189 lab=pg}
C {lab_pin.sym} 820 2340 0 0 {name=l190 lab=pg}
C {lab_pin.sym} 860 2310 0 0 {name=l191 lab=d2}
C {lab_pin.sym} 860 2340 0 0 {name=l192 lab=vout}
T {ENABLE} -60 2460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=MPHD L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l193 lab=vp}
C {lab_pin.sym} -20 2600 0 0 {name=l194 lab=en_b}
C {lab_pin.sym} 20 2570 0 0 {name=l195 lab=vout}
C {lab_pin.sym} 20 2600 0 0 {name=l196 lab=vout}
T {lvt header opens the mirror's supply while disabled. L 2 keeps its leakage near 0.2 nA at ff and 70 C, and it drops a few mV at the floor} 40 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 2600 0 0 {name=MNOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l197 lab=vbt}
C {lab_pin.sym} 260 2600 0 0 {name=l198 lab=en_b}
C {lab_pin.sym} 300 2630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 300 2600 0 0 {name=l200 lab=vss}
T {holds vbt at vss while disabled} 320 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2600 0 0 {name=MPOFF L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2630 0 0 {name=l201 lab=pg}
C {lab_pin.sym} 540 2600 0 0 {name=l202 lab=en}
C {lab_pin.sym} 580 2570 0 0 {name=l203 lab=vout}
C {lab_pin.sym} 580 2600 0 0 {name=l204 lab=vout}
T {pulls the mirror gates to VOUT while disabled} 600 2525 0 0 0.2 0.2 {}
T {START-UP} -60 2720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=MPK L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l205 lab=kick}
C {lab_pin.sym} -20 2860 0 0 {name=l206 lab=en}
C {lab_pin.sym} 20 2830 0 0 {name=l207 lab=vout}
C {lab_pin.sym} 20 2860 0 0 {name=l208 lab=vout}
T {kick is precharged to VOUT while disabled} 40 2785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 2860 0 0 {name=MNK L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 2830 0 0 {name=l209 lab=kick}
C {lab_pin.sym} 260 2860 0 0 {name=l210 lab=vbt}
C {lab_pin.sym} 300 2890 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 300 2860 0 0 {name=l212 lab=vss}
T {one unit copy discharges kick once the core runs, and then holds it at vss, so the start-up leaves no current in the core} 320 2785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 2860 0 0 {name=MNS L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 2830 0 0 {name=l213 lab=pg}
C {lab_pin.sym} 540 2860 0 0 {name=l214 lab=kick}
C {lab_pin.sym} 580 2890 0 0 {name=l215 lab=ks}
C {lab_pin.sym} 580 2860 0 0 {name=l216 lab=vss}
T {kick device pulls the mirror gates down from the zero-current state. lvt, as is MNSE, because standard devices with their gates at 0.6 V did not start the cell at ss and 0 C} 600 2785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2860 0 0 {name=MNSE L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2830 0 0 {name=l217 lab=ks}
C {lab_pin.sym} 820 2860 0 0 {name=l218 lab=en}
C {lab_pin.sym} 860 2890 0 0 {name=l219 lab=vr}
C {lab_pin.sym} 860 2860 0 0 {name=l220 lab=vss}
T {kick current returns through the setting resistor, which limits it to tens of nA. Returned to vss it reached several uA at VOUT 1.5 V and the step overshot up to 150 times} 880 2785 0 0 0.2 0.2 {}
