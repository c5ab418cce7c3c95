v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=WS}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=SEL}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: a slow inner edge limits the overshoot on WS} 70 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=sel_b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=SEL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 70 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=sel_b}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP2 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8 cascode gates and 30 fF within 0.5 ns at ss, 1.62 V, -40 C} 490 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 440 30 0 1 {name=l10 lab=WS}
C {lab_pin.sym} 400 0 0 0 {name=l11 lab=sel_b}
C {lab_pin.sym} 440 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MN2 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pull-up, same edge} 490 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 190 0 1 {name=l13 lab=WS}
C {lab_pin.sym} 400 220 0 0 {name=l14 lab=sel_b}
C {lab_pin.sym} 440 250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 440 220 0 1 {name=l16 lab=VSS}
