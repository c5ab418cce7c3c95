v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=SN}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=SRN}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=SRV}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VMID}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=RANGE}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=SETTLE}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDN L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {normal diode, 25 um2 a unit for matching} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MON L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=XN}
C {lab_pin.sym} 280 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {normal output, one unit} 300 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MDV L=5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 sig_type=std_logic lab=SRV}
C {lab_pin.sym} 20 170 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=SRV}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {verify diode, ten units at ten times the current, so SRV sits near SRN} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MOV L=5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l13 sig_type=std_logic lab=XV}
C {lab_pin.sym} 280 170 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 200 0 0 {name=l15 sig_type=std_logic lab=SRV}
C {lab_pin.sym} 280 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {verify output, ten units} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 430 0 0 {name=l18 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {normal output to the sense node} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=MNP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l21 sig_type=std_logic lab=XN}
C {lab_pin.sym} 280 370 0 0 {name=l22 sig_type=std_logic lab=SN}
C {lab_pin.sym} 240 400 0 0 {name=l23 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 280 400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MVN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l25 sig_type=std_logic lab=XV}
C {lab_pin.sym} 540 430 0 0 {name=l26 sig_type=std_logic lab=SN}
C {lab_pin.sym} 500 400 0 0 {name=l27 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 540 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {verify output to the sense node} 560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 400 0 0 {name=MVP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 430 0 0 {name=l29 sig_type=std_logic lab=XV}
C {lab_pin.sym} 800 370 0 0 {name=l30 sig_type=std_logic lab=SN}
C {lab_pin.sym} 760 400 0 0 {name=l31 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 800 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 570 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l35 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {idle output parked at VDD, not left floating} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MHV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l37 sig_type=std_logic lab=XV}
C {lab_pin.sym} 280 570 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 600 0 0 {name=l39 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 280 600 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l41 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 20 770 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l43 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 20 800 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l45 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 280 830 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 800 0 0 {name=l47 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 280 800 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MWN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l49 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 20 1030 0 0 {name=l50 sig_type=std_logic lab=VMID}
C {lab_pin.sym} -20 1000 0 0 {name=l51 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 20 1000 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {both diodes start at VMID after wake: alone they need 0.2 to 0.5 us to fall from VDD} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1000 0 0 {name=MWP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1030 0 0 {name=l53 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 280 970 0 0 {name=l54 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 240 1000 0 0 {name=l55 sig_type=std_logic lab=SETTLEB}
C {lab_pin.sym} 280 1000 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MWVN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l57 sig_type=std_logic lab=SRV}
C {lab_pin.sym} 540 1030 0 0 {name=l58 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 500 1000 0 0 {name=l59 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 540 1000 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1000 0 0 {name=MWVP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1030 0 0 {name=l61 sig_type=std_logic lab=SRV}
C {lab_pin.sym} 800 970 0 0 {name=l62 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 760 1000 0 0 {name=l63 sig_type=std_logic lab=SETTLEB}
C {lab_pin.sym} 800 1000 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MWIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 0 {name=l65 sig_type=std_logic lab=SETTLEB}
C {lab_pin.sym} 1060 970 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1000 0 0 {name=l67 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 1060 1000 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=MWIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l69 sig_type=std_logic lab=SETTLEB}
C {lab_pin.sym} 1320 1030 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=l71 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 1320 1000 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CI model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l73 sig_type=std_logic lab=SN}
C {lab_pin.sym} 0 1230 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {integrating capacitor, about 32 fF} 20 1150 0 0 0.2 0.2 {}
