v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=PD}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=INHB}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MPD L=0.5 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {thick oxide: its gate sits at VDD while the program current lifts its drain, which put a thin device 5 uV over 1.98 V; 160 Ohm, 80 mV at 0.5 mA} 70 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -220 0 0 {name=MINH L=0.35 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 2: at release a wider device dumps enough channel charge to float the bitline over VDD; L = 0.35 keeps its own leakage off the bitline at 85 C} 70 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -250 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=BL}
C {lab_pin.sym} -20 -220 0 0 {name=l7 lab=INHB}
C {lab_pin.sym} 20 -220 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -460 0 0 {name=MBLD L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l9 lab=BL}
C {lab_pin.sym} -20 -460 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 -430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -460 0 1 {name=l12 lab=VDD}
T {bleeder, on only with the bitline near VDD: 6 to 19 uA over the corners through MINH keep an inhibited bitline some mV under VDD. Gate on VSS, since the breakdown step lifts INHB over VDD} 70 -530 0 0 0.2 0.2 {}
