v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vrect2}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vhp}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vsw}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=well}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPSW L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vhp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vsw}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vrect2}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=well}
T {lvt W 16 L 0.5: pfet_01v8 has too little gate drive at VOUT 0.8 V. About 1.1 kohm at VOUT 0.9 V, so 25 uA drops 28 mV (21 mV at ff_hot, VOUT 1.0 V)} 40 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MPS1 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l5 lab=well}
C {lab_pin.sym} -20 260 0 0 {name=l6 lab=vhp}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vrect2}
C {lab_pin.sym} 20 260 0 0 {name=l8 lab=well}
T {bulk selector ties the well to the higher of vrect2 and vhp. Small lvt devices} 40 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 260 0 0 {name=MPS2 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 290 0 0 {name=l9 lab=well}
C {lab_pin.sym} 260 260 0 0 {name=l10 lab=vrect2}
C {lab_pin.sym} 300 230 0 0 {name=l11 lab=vhp}
C {lab_pin.sym} 300 260 0 0 {name=l12 lab=well}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 260 0 0 {name=MPS3 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 290 0 0 {name=l13 lab=well}
C {lab_pin.sym} 540 260 0 0 {name=l14 lab=vsw}
C {lab_pin.sym} 580 230 0 0 {name=l15 lab=vrect2}
C {lab_pin.sym} 580 260 0 0 {name=l16 lab=well}
T {ties the well to vrect2 while the switch is closed, where only tens of mV lie across it and neither selector device conducts} 600 185 0 0 0.2 0.2 {}
