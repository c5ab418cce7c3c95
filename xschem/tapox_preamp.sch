v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=SN}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=SR}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=RANGE}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MD L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=SR}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=SR}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {diode, 25 um2 a unit for matching} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MO L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=SN}
C {lab_pin.sym} 280 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=SR}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {normal output, one unit} 300 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MDV L=5 W=45 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 sig_type=std_logic lab=VY}
C {lab_pin.sym} 20 170 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=SR}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {nine more diode units in verify, so SR keeps its level at ten times the current} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MV L=5 W=45 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l13 sig_type=std_logic lab=VX}
C {lab_pin.sym} 280 170 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 200 0 0 {name=l15 sig_type=std_logic lab=SR}
C {lab_pin.sym} 280 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {nine more output units in verify} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MYN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=VY}
C {lab_pin.sym} 20 430 0 0 {name=l18 sig_type=std_logic lab=SR}
C {lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {verify diode gate} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=MYP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l21 sig_type=std_logic lab=VY}
C {lab_pin.sym} 280 370 0 0 {name=l22 sig_type=std_logic lab=SR}
C {lab_pin.sym} 240 400 0 0 {name=l23 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 280 400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l25 sig_type=std_logic lab=VX}
C {lab_pin.sym} 540 430 0 0 {name=l26 sig_type=std_logic lab=SN}
C {lab_pin.sym} 500 400 0 0 {name=l27 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 540 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {verify output gate, equal to the diode gate} 560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 400 0 0 {name=MSP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 430 0 0 {name=l29 sig_type=std_logic lab=VX}
C {lab_pin.sym} 800 370 0 0 {name=l30 sig_type=std_logic lab=SN}
C {lab_pin.sym} 760 400 0 0 {name=l31 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 800 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l33 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 20 570 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l35 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l37 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 280 630 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 600 0 0 {name=l39 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 280 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CI model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l41 sig_type=std_logic lab=SN}
C {lab_pin.sym} 0 830 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {integrating capacitor, about 32 fF} 20 750 0 0 0.2 0.2 {}
