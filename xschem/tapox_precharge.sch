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
C {iopin.sym} -400 -235 0 0 {name=p9 lab=CLE}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=AZ}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {follower precharge of the clamp drain: X starts a threshold below VDD, near VMID} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MRN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=SN}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=RST}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {sense node reset, lvt and wide for VMID at 0.83 V at ss and -40 C} 300 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MRP L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=SN}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MHN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=SH}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=SN}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=RST}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {SH samples SN at the end of the reset} 820 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MHP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CH model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1300 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {hold, about 18 fF} 1340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MD1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 230 0 0 {name=l32 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 200 0 0 {name=l33 sig_type=std_logic lab=CLE}
C {lab_pin.sym} 540 200 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {reset and auto-zero follow CLE: held whenever CLE is low, so SN and the gain stage wait balanced between reads} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MD1N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l35 sig_type=std_logic lab=D1}
C {lab_pin.sym} 800 230 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 200 0 0 {name=l37 sig_type=std_logic lab=CLE}
C {lab_pin.sym} 800 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MD2P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 230 0 0 {name=l40 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1020 200 0 0 {name=l41 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1060 200 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MD2N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l43 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1320 230 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l45 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1320 200 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MD3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l48 sig_type=std_logic lab=AZ}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 20 400 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MD3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l51 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 280 430 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 400 0 0 {name=l53 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 280 400 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MD4P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 430 0 0 {name=l56 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 500 400 0 0 {name=l57 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 540 400 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {reset ends one and two slow stages after auto-zero, so the gain stage starts balanced and the E1 charge goes to VMID} 560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MD4N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l59 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 800 430 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 400 0 0 {name=l61 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 800 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MD5P L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 430 0 0 {name=l64 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1020 400 0 0 {name=l65 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1060 400 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MD5N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l67 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1320 430 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l69 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1320 400 0 0 {name=l70 sig_type=std_logic lab=VSS}
