v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=X}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=SN}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=SH}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VMID}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=PRE}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {clamp drain to VDD, so the clamp itself settles the bitline} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=VMID}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {sense node reset} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MRP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l9 sig_type=std_logic lab=SN}
C {lab_pin.sym} 280 170 0 0 {name=l10 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 240 200 0 0 {name=l11 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 280 200 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {lvt half passes VMID near 1.2 V at ss and -40 C} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 sig_type=std_logic lab=SH}
C {lab_pin.sym} 20 430 0 0 {name=l14 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 400 0 0 {name=l15 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {start level of the sense node, held from the end of reset} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=MHP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l17 sig_type=std_logic lab=SH}
C {lab_pin.sym} 280 370 0 0 {name=l18 sig_type=std_logic lab=SN}
C {lab_pin.sym} 240 400 0 0 {name=l19 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 280 400 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 400 0 0 {name=CH model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l21 sig_type=std_logic lab=SH}
C {lab_pin.sym} 520 430 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {about 40 fF, matches the sense node so the strobe kickback is common mode} 540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l23 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 20 570 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l25 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 600 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l27 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 280 630 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 600 0 0 {name=l29 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 280 600 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MD1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l31 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 770 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l33 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 20 800 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {slow inverters hold the reset about 1 ns past E1, so the clamp drain charge goes to VMID} 40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MD1N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l35 sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 830 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 800 0 0 {name=l37 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 280 800 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MD2P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l39 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 540 770 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 800 0 0 {name=l41 sig_type=std_logic lab=D1}
C {lab_pin.sym} 540 800 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MD2N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l43 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 800 830 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 800 0 0 {name=l45 sig_type=std_logic lab=D1}
C {lab_pin.sym} 800 800 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MD3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l47 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 970 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l49 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 20 1000 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MD3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l51 sig_type=std_logic lab=RST}
C {lab_pin.sym} 280 1030 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1000 0 0 {name=l53 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 280 1000 0 0 {name=l54 sig_type=std_logic lab=VSS}
