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
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPS L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=sense}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=vout}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vout}
T {Gate at VSS, so the PMOS threshold sets the trip. W=8 puts it near 0.75 V against the short sink} 60 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l5 lab=hold}
C {lab_pin.sym} 20 -230 0 0 {name=l6 lab=vout}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vout}
T {Hold leg adds an eighth to the pull-up while on} 60 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPW L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=sense}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=hold}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=trigger}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vout}
T {Closes the hold leg while trigger is low} 60 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -300 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -330 0 0 {name=l13 lab=sense}
C {lab_pin.sym} -300 -270 0 0 {name=l14 lab=vss}
T {50 fF keeps sense low while VOUT rises from 0} -420 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -100 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l15 lab=trigger}
C {lab_pin.sym} -300 -70 0 0 {name=l16 lab=vout}
T {20 fF makes trigger follow VOUT at power-up} -420 -160 0 0 0.25 0.25 {}
T {Sink of 32 lvt devices of 0.5/20 in series with gates at VOUT draws about 25 nA at 1.0 V while on} 400 -480 0 0 0.25 0.25 {}
T {W=0.5 because 0.42/20 fails the ss model check} 400 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MS1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l17 lab=sense}
C {lab_pin.sym} 420 -270 0 0 {name=l18 lab=sink1}
C {lab_pin.sym} 380 -300 0 0 {name=l19 lab=vout}
C {lab_pin.sym} 420 -300 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MS2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l21 lab=sink1}
C {lab_pin.sym} 620 -270 0 0 {name=l22 lab=sink2}
C {lab_pin.sym} 580 -300 0 0 {name=l23 lab=vout}
C {lab_pin.sym} 620 -300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=MS3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l25 lab=sink2}
C {lab_pin.sym} 820 -270 0 0 {name=l26 lab=sink3}
C {lab_pin.sym} 780 -300 0 0 {name=l27 lab=vout}
C {lab_pin.sym} 820 -300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=MS4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l29 lab=sink3}
C {lab_pin.sym} 1020 -270 0 0 {name=l30 lab=sink4}
C {lab_pin.sym} 980 -300 0 0 {name=l31 lab=vout}
C {lab_pin.sym} 1020 -300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=MS5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l33 lab=sink4}
C {lab_pin.sym} 1220 -270 0 0 {name=l34 lab=sink5}
C {lab_pin.sym} 1180 -300 0 0 {name=l35 lab=vout}
C {lab_pin.sym} 1220 -300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=MS6 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l37 lab=sink5}
C {lab_pin.sym} 1420 -270 0 0 {name=l38 lab=sink6}
C {lab_pin.sym} 1380 -300 0 0 {name=l39 lab=vout}
C {lab_pin.sym} 1420 -300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MS7 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l41 lab=sink6}
C {lab_pin.sym} 420 -70 0 0 {name=l42 lab=sink7}
C {lab_pin.sym} 380 -100 0 0 {name=l43 lab=vout}
C {lab_pin.sym} 420 -100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MS8 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l45 lab=sink7}
C {lab_pin.sym} 620 -70 0 0 {name=l46 lab=sink8}
C {lab_pin.sym} 580 -100 0 0 {name=l47 lab=vout}
C {lab_pin.sym} 620 -100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=MS9 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l49 lab=sink8}
C {lab_pin.sym} 820 -70 0 0 {name=l50 lab=sink9}
C {lab_pin.sym} 780 -100 0 0 {name=l51 lab=vout}
C {lab_pin.sym} 820 -100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=MS10 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l53 lab=sink9}
C {lab_pin.sym} 1020 -70 0 0 {name=l54 lab=sink10}
C {lab_pin.sym} 980 -100 0 0 {name=l55 lab=vout}
C {lab_pin.sym} 1020 -100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=MS11 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l57 lab=sink10}
C {lab_pin.sym} 1220 -70 0 0 {name=l58 lab=sink11}
C {lab_pin.sym} 1180 -100 0 0 {name=l59 lab=vout}
C {lab_pin.sym} 1220 -100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=MS12 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l61 lab=sink11}
C {lab_pin.sym} 1420 -70 0 0 {name=l62 lab=sink12}
C {lab_pin.sym} 1380 -100 0 0 {name=l63 lab=vout}
C {lab_pin.sym} 1420 -100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MS13 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l65 lab=sink12}
C {lab_pin.sym} 420 130 0 0 {name=l66 lab=sink13}
C {lab_pin.sym} 380 100 0 0 {name=l67 lab=vout}
C {lab_pin.sym} 420 100 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MS14 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l69 lab=sink13}
C {lab_pin.sym} 620 130 0 0 {name=l70 lab=sink14}
C {lab_pin.sym} 580 100 0 0 {name=l71 lab=vout}
C {lab_pin.sym} 620 100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MS15 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l73 lab=sink14}
C {lab_pin.sym} 820 130 0 0 {name=l74 lab=sink15}
C {lab_pin.sym} 780 100 0 0 {name=l75 lab=vout}
C {lab_pin.sym} 820 100 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MS16 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l77 lab=sink15}
C {lab_pin.sym} 1020 130 0 0 {name=l78 lab=sink16}
C {lab_pin.sym} 980 100 0 0 {name=l79 lab=vout}
C {lab_pin.sym} 1020 100 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MS17 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l81 lab=sink16}
C {lab_pin.sym} 1220 130 0 0 {name=l82 lab=sink17}
C {lab_pin.sym} 1180 100 0 0 {name=l83 lab=vout}
C {lab_pin.sym} 1220 100 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=MS18 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l85 lab=sink17}
C {lab_pin.sym} 1420 130 0 0 {name=l86 lab=sink18}
C {lab_pin.sym} 1380 100 0 0 {name=l87 lab=vout}
C {lab_pin.sym} 1420 100 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MS19 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l89 lab=sink18}
C {lab_pin.sym} 420 330 0 0 {name=l90 lab=sink19}
C {lab_pin.sym} 380 300 0 0 {name=l91 lab=vout}
C {lab_pin.sym} 420 300 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MS20 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l93 lab=sink19}
C {lab_pin.sym} 620 330 0 0 {name=l94 lab=sink20}
C {lab_pin.sym} 580 300 0 0 {name=l95 lab=vout}
C {lab_pin.sym} 620 300 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MS21 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l97 lab=sink20}
C {lab_pin.sym} 820 330 0 0 {name=l98 lab=sink21}
C {lab_pin.sym} 780 300 0 0 {name=l99 lab=vout}
C {lab_pin.sym} 820 300 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=MS22 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l101 lab=sink21}
C {lab_pin.sym} 1020 330 0 0 {name=l102 lab=sink22}
C {lab_pin.sym} 980 300 0 0 {name=l103 lab=vout}
C {lab_pin.sym} 1020 300 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MS23 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l105 lab=sink22}
C {lab_pin.sym} 1220 330 0 0 {name=l106 lab=sink23}
C {lab_pin.sym} 1180 300 0 0 {name=l107 lab=vout}
C {lab_pin.sym} 1220 300 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MS24 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l109 lab=sink23}
C {lab_pin.sym} 1420 330 0 0 {name=l110 lab=sink24}
C {lab_pin.sym} 1380 300 0 0 {name=l111 lab=vout}
C {lab_pin.sym} 1420 300 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MS25 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l113 lab=sink24}
C {lab_pin.sym} 420 530 0 0 {name=l114 lab=sink25}
C {lab_pin.sym} 380 500 0 0 {name=l115 lab=vout}
C {lab_pin.sym} 420 500 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MS26 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l117 lab=sink25}
C {lab_pin.sym} 620 530 0 0 {name=l118 lab=sink26}
C {lab_pin.sym} 580 500 0 0 {name=l119 lab=vout}
C {lab_pin.sym} 620 500 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MS27 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l121 lab=sink26}
C {lab_pin.sym} 820 530 0 0 {name=l122 lab=sink27}
C {lab_pin.sym} 780 500 0 0 {name=l123 lab=vout}
C {lab_pin.sym} 820 500 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=MS28 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l125 lab=sink27}
C {lab_pin.sym} 1020 530 0 0 {name=l126 lab=sink28}
C {lab_pin.sym} 980 500 0 0 {name=l127 lab=vout}
C {lab_pin.sym} 1020 500 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 500 0 0 {name=MS29 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l129 lab=sink28}
C {lab_pin.sym} 1220 530 0 0 {name=l130 lab=sink29}
C {lab_pin.sym} 1180 500 0 0 {name=l131 lab=vout}
C {lab_pin.sym} 1220 500 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 500 0 0 {name=MS30 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l133 lab=sink29}
C {lab_pin.sym} 1420 530 0 0 {name=l134 lab=sink30}
C {lab_pin.sym} 1380 500 0 0 {name=l135 lab=vout}
C {lab_pin.sym} 1420 500 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MS31 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l137 lab=sink30}
C {lab_pin.sym} 420 730 0 0 {name=l138 lab=sink31}
C {lab_pin.sym} 380 700 0 0 {name=l139 lab=vout}
C {lab_pin.sym} 420 700 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=MS32 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l141 lab=sink31}
C {lab_pin.sym} 620 730 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 580 700 0 0 {name=l143 lab=vout}
C {lab_pin.sym} 620 700 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l145 lab=sink8}
C {lab_pin.sym} 420 930 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 380 900 0 0 {name=l147 lab=trigger}
C {lab_pin.sym} 420 900 0 0 {name=l148 lab=vss}
T {Shorts the lower 24 sink devices while off, which makes the sink four times stronger below the trip. 0.42/1 passes tens of nA with little drop} 460 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l149 lab=schmitt_p}
C {lab_pin.sym} 1820 -430 0 0 {name=l150 lab=vout}
C {lab_pin.sym} 1780 -400 0 0 {name=l151 lab=sense}
C {lab_pin.sym} 1820 -400 0 0 {name=l152 lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 0 {name=l153 lab=trigger}
C {lab_pin.sym} 1820 -230 0 0 {name=l154 lab=schmitt_p}
C {lab_pin.sym} 1780 -200 0 0 {name=l155 lab=sense}
C {lab_pin.sym} 1820 -200 0 0 {name=l156 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l157 lab=trigger}
C {lab_pin.sym} 1820 30 0 0 {name=l158 lab=schmitt_n}
C {lab_pin.sym} 1780 0 0 0 {name=l159 lab=sense}
C {lab_pin.sym} 1820 0 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l161 lab=schmitt_n}
C {lab_pin.sym} 1820 230 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l163 lab=sense}
C {lab_pin.sym} 1820 200 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -300 0 0 {name=MPF L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 2120 -330 0 0 {name=l166 lab=schmitt_p}
C {lab_pin.sym} 2080 -300 0 0 {name=l167 lab=trigger}
C {lab_pin.sym} 2120 -300 0 0 {name=l168 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MNF L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l169 lab=vout}
C {lab_pin.sym} 2120 130 0 0 {name=l170 lab=schmitt_n}
C {lab_pin.sym} 2080 100 0 0 {name=l171 lab=trigger}
C {lab_pin.sym} 2120 100 0 0 {name=l172 lab=vss}
T {L=1 limits the crowbar while sense crosses, and lvt PMOS keep the pull-up working at 0.55 V} 1700 -480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 0 0 0 {name=MA1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l173 lab=en}
C {lab_pin.sym} 2520 30 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 2480 0 0 0 {name=l175 lab=trigger}
C {lab_pin.sym} 2520 0 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=MA2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l177 lab=en}
C {lab_pin.sym} 2720 30 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l179 lab=dis}
C {lab_pin.sym} 2720 0 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -400 0 0 {name=MA3 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -370 0 0 {name=l181 lab=nor_mid}
C {lab_pin.sym} 2520 -430 0 0 {name=l182 lab=vout}
C {lab_pin.sym} 2480 -400 0 0 {name=l183 lab=dis}
C {lab_pin.sym} 2520 -400 0 0 {name=l184 lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -200 0 0 {name=MA4 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 0 {name=l185 lab=en}
C {lab_pin.sym} 2520 -230 0 0 {name=l186 lab=nor_mid}
C {lab_pin.sym} 2480 -200 0 0 {name=l187 lab=trigger}
C {lab_pin.sym} 2520 -200 0 0 {name=l188 lab=vout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l189 lab=en_b}
C {lab_pin.sym} 3020 30 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 2980 0 0 0 {name=l191 lab=en}
C {lab_pin.sym} 3020 0 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -200 0 0 {name=MI2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 0 {name=l193 lab=en_b}
C {lab_pin.sym} 3020 -230 0 0 {name=l194 lab=vout}
C {lab_pin.sym} 2980 -200 0 0 {name=l195 lab=en}
C {lab_pin.sym} 3020 -200 0 0 {name=l196 lab=vout}
T {lvt logic gives edges of tens of ns into 5 fF at 0.6 V. PMOS are twice as wide for the series pair} 2400 -480 0 0 0.25 0.25 {}
