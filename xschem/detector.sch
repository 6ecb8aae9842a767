v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vout}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=dis}
C {opin.sym} -600 -340 0 0 {name=p3 lab=en}
C {opin.sym} -600 -310 0 0 {name=p4 lab=en_b}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
T {PULL-UP AND HYSTERESIS SINK} -60 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=MPU L=0.8 W=8.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vout}
C {lab_pin.sym} 20 -370 0 0 {name=l2 lab=sense}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vout}
T {Single hvt device at VSG = VOUT, the one-device side of the comparison. 8.6/0.8 puts the lower trip near 0.70 V at tt. At this length its threshold falls faster with temperature than at L=3, so the trips sit about 60 mV higher at ss_cold than at ff_hot} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MNW L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=sense}
C {lab_pin.sym} 20 -170 0 0 {name=l6 lab=hyst_cascode}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=release}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {Switches the hysteresis sink onto sense while release is high. Minimum size keeps its drain small on sense, and lvt so that it conducts at 0.6 V and ss_cold} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNCH L=0.5 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=hyst_cascode}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=hyst_sink}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=stack}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {Cascode of twenty MNC units, so the hysteresis sink sees the reference VDS} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNSH L=0.65 W=192 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l117 lab=hyst_sink}
C {lab_pin.sym} 20 230 0 0 {name=l118 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l119 lab=mirror}
C {lab_pin.sym} 20 200 0 0 {name=l120 lab=vss}
T {Twenty MND3 units while the detector is off, for a DC hysteresis of about 90 mV at ss_cold and 130 mV at ff_hot. The pull-up has no leg to fight on the way down. Its gate area holds mirror after a fast fall, so the sinks keep their earlier current for microseconds, hundreds of them at ss_cold} 60 160 0 0 0.2 0.2 {}
T {DIODE STACK AND SINK} 340 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MND1 L=0.5 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l13 lab=vout}
C {lab_pin.sym} 420 -370 0 0 {name=l14 lab=stack}
C {lab_pin.sym} 380 -400 0 0 {name=l15 lab=vout}
C {lab_pin.sym} 420 -400 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MND2 L=0.5 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=stack}
C {lab_pin.sym} 420 -170 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 380 -200 0 0 {name=l19 lab=stack}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MND3 L=0.65 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l23 lab=mirror}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
T {Three diodes in series, so the stack current grows a third as fast with VOUT as the pull-up's. 3.2/0.5 and the lvt 9.6/0.65 reference balance the hvt threshold at every corner} 340 100 0 0 0.2 0.2 {}
T {The stack and three sinks take about 35 nA at ff_hot and 1.0 V, which sets their widths} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MNC1 L=0.5 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 720 -170 0 0 {name=l26 lab=sink1}
C {lab_pin.sym} 680 -200 0 0 {name=l27 lab=stack}
C {lab_pin.sym} 720 -200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MNC2 L=0.5 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l29 lab=sense}
C {lab_pin.sym} 920 -170 0 0 {name=l30 lab=sink2}
C {lab_pin.sym} 880 -200 0 0 {name=l31 lab=stack}
C {lab_pin.sym} 920 -200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MNC3 L=0.5 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l33 lab=sense}
C {lab_pin.sym} 1120 -170 0 0 {name=l34 lab=sink3}
C {lab_pin.sym} 1080 -200 0 0 {name=l35 lab=stack}
C {lab_pin.sym} 1120 -200 0 0 {name=l36 lab=vss}
T {Cascodes copy MND2, so each sink sees the reference's VDS, and they keep the wide sink drains off sense} 640 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MNS1 L=0.65 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l37 lab=sink1}
C {lab_pin.sym} 720 30 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l39 lab=mirror}
C {lab_pin.sym} 720 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MNS2 L=0.65 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=sink2}
C {lab_pin.sym} 920 30 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l43 lab=mirror}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=MNS3 L=0.65 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l45 lab=sink3}
C {lab_pin.sym} 1120 30 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l47 lab=mirror}
C {lab_pin.sym} 1120 0 0 0 {name=l48 lab=vss}
T {Three copies of MND3, each its own instance for its own mismatch draw. The pull-up trips against three stack currents} 640 100 0 0 0.2 0.2 {}
T {RELEASE AND BUFFER} 1340 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=MPR L=0.7 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=l49 lab=vout}
C {lab_pin.sym} 1420 -370 0 0 {name=l50 lab=release}
C {lab_pin.sym} 1380 -400 0 0 {name=l51 lab=sense}
C {lab_pin.sym} 1420 -400 0 0 {name=l52 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MNR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l53 lab=release}
C {lab_pin.sym} 1420 -170 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1380 -200 0 0 {name=l55 lab=sense}
C {lab_pin.sym} 1420 -200 0 0 {name=l56 lab=vss}
T {lvt PMOS against a plain NMOS sets a high threshold, so release switches in the hysteresis sink soon after sense leaves VOUT. 0.84/0.7 brings the EN edge on the 2 us fall at ss_cold from 0.65 to 0.69 V, for 3 nA more leakage at ff_hot than 0.42/0.7} 1340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -400 0 0 {name=MPB L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 0 {name=l57 lab=vout}
C {lab_pin.sym} 1720 -370 0 0 {name=l58 lab=sense_buf}
C {lab_pin.sym} 1680 -400 0 0 {name=l59 lab=release}
C {lab_pin.sym} 1720 -400 0 0 {name=l60 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -200 0 0 {name=MNB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l61 lab=sense_buf}
C {lab_pin.sym} 1720 -170 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1680 -200 0 0 {name=l63 lab=release}
C {lab_pin.sym} 1720 -200 0 0 {name=l64 lab=vss}
T {Restores the polarity of sense for the Schmitt trigger} 1640 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l113 lab=sense_buf}
C {lab_pin.sym} 1700 130 0 0 {name=l114 lab=vss}
T {18 fF holds sense_buf low against the gates of MP1 and MP2, which pull it up with VOUT at power-up} 1640 160 0 0 0.2 0.2 {}
T {SCHMITT TRIGGER} 1940 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -400 0 0 {name=MP1 L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l65 lab=vout}
C {lab_pin.sym} 2020 -370 0 0 {name=l66 lab=schmitt_p}
C {lab_pin.sym} 1980 -400 0 0 {name=l67 lab=sense_buf}
C {lab_pin.sym} 2020 -400 0 0 {name=l68 lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=MP2 L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l69 lab=schmitt_p}
C {lab_pin.sym} 2020 -170 0 0 {name=l70 lab=trigger}
C {lab_pin.sym} 1980 -200 0 0 {name=l71 lab=sense_buf}
C {lab_pin.sym} 2020 -200 0 0 {name=l72 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l73 lab=trigger}
C {lab_pin.sym} 2020 30 0 0 {name=l74 lab=schmitt_n}
C {lab_pin.sym} 1980 0 0 0 {name=l75 lab=sense_buf}
C {lab_pin.sym} 2020 0 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l77 lab=schmitt_n}
C {lab_pin.sym} 2020 230 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l79 lab=sense_buf}
C {lab_pin.sym} 2020 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -300 0 0 {name=MPF L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 0 {name=l81 lab=schmitt_p}
C {lab_pin.sym} 2320 -270 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 2280 -300 0 0 {name=l83 lab=trigger}
C {lab_pin.sym} 2320 -300 0 0 {name=l84 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 100 0 0 {name=MNF L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l85 lab=vout}
C {lab_pin.sym} 2320 130 0 0 {name=l86 lab=schmitt_n}
C {lab_pin.sym} 2280 100 0 0 {name=l87 lab=trigger}
C {lab_pin.sym} 2320 100 0 0 {name=l88 lab=vss}
T {lvt throughout, so the edges stay in microseconds at 0.6 V and ss_cold. PMOS L=2 keeps their leakage at ff_hot under 0.6 nA. Weak feedback devices keep the hysteresis small} 1940 300 0 0 0.2 0.2 {}
T {DIS GATING} 2640 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=MA1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l89 lab=en}
C {lab_pin.sym} 2720 30 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l91 lab=trigger}
C {lab_pin.sym} 2720 0 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 0 0 0 {name=MA2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=l93 lab=en}
C {lab_pin.sym} 2920 30 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2880 0 0 0 {name=l95 lab=dis}
C {lab_pin.sym} 2920 0 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -400 0 0 {name=MA3 L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 0 {name=l97 lab=vout}
C {lab_pin.sym} 2720 -370 0 0 {name=l98 lab=nor_mid}
C {lab_pin.sym} 2680 -400 0 0 {name=l99 lab=dis}
C {lab_pin.sym} 2720 -400 0 0 {name=l100 lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -200 0 0 {name=MA4 L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 0 {name=l101 lab=nor_mid}
C {lab_pin.sym} 2720 -170 0 0 {name=l102 lab=en}
C {lab_pin.sym} 2680 -200 0 0 {name=l103 lab=trigger}
C {lab_pin.sym} 2720 -200 0 0 {name=l104 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l105 lab=en_b}
C {lab_pin.sym} 3220 30 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 3180 0 0 0 {name=l107 lab=en}
C {lab_pin.sym} 3220 0 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -200 0 0 {name=MI2 L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l109 lab=vout}
C {lab_pin.sym} 3220 -170 0 0 {name=l110 lab=en_b}
C {lab_pin.sym} 3180 -200 0 0 {name=l111 lab=en}
C {lab_pin.sym} 3220 -200 0 0 {name=l112 lab=vout}
T {lvt NOR and inverter for edges in microseconds at 0.6 V. The off PMOS leaks most, so L=2 at W=0.84, twice the NMOS width for the series pair} 2640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 200 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 170 0 0 {name=l115 lab=en}
C {lab_pin.sym} 2900 230 0 0 {name=l116 lab=vss}
T {18 fF holds en low for the same reason, against the gate of MI2} 2840 260 0 0 0.2 0.2 {}
