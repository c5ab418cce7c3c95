v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=X}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=SN}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VCLN}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=CLE}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC L=1 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VCLN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {follower, ten times the verify replica; L=1 keeps DIBL low} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=CLE}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {drain to the sense node from E1} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MSP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 170 0 0 {name=l10 sig_type=std_logic lab=SN}
C {lab_pin.sym} 240 200 0 0 {name=l11 sig_type=std_logic lab=CLEB}
C {lab_pin.sym} 280 200 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {lvt half conducts with the sense node near VDD} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l13 sig_type=std_logic lab=CLEB}
C {lab_pin.sym} 20 370 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l15 sig_type=std_logic lab=CLE}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l17 sig_type=std_logic lab=CLEB}
C {lab_pin.sym} 280 430 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 400 0 0 {name=l19 sig_type=std_logic lab=CLE}
C {lab_pin.sym} 280 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
