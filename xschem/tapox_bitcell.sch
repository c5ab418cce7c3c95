v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=FG}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=WS}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=BL}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=FN}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MFUSE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fuse: only an oxide to break, smallest device} 70 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=FN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=FG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=FN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MCASC L=0.5 W=3.73 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {width puts the program current at 0.30 to 0.50 mA with WS at VDD; RC is 1.3 to 1.9 kOhm} 70 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=FN}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=WS}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=BL}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
