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
C {iopin.sym} -400 -220 0 0 {name=p6 lab=CLE}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=SETTLE}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MDN L=7 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=SRN}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {normal diode, 49 um2 a unit for the offset} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MON L=7 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=XN}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {normal output, one unit} 300 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MDV L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=SRV}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=SRV}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {verify diode, ten units of 2/2 so SRV follows VRL within a few ns} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MOV L=2 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=XV}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=SRV}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {verify output, ten units} 820 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MCN L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {catch at W/L 10: an unselected output stays in saturation near VDD - 0.1 V} 1080 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MCV L=0.5 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=XV}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {verify catch, W/L 30 for ten times the current} 1340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l29 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 280 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 200 0 0 {name=l31 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MSN1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 230 0 0 {name=l34 sig_type=std_logic lab=SELNB}
C {lab_pin.sym} 500 200 0 0 {name=l35 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {outputs reach SN only while CLE is high} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MSN2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 230 0 0 {name=l38 sig_type=std_logic lab=SELNB}
C {lab_pin.sym} 760 200 0 0 {name=l39 sig_type=std_logic lab=CLE}
C {lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MSN1N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l41 sig_type=std_logic lab=SELNB}
C {lab_pin.sym} 1060 230 0 0 {name=l42 sig_type=std_logic lab=SNA}
C {lab_pin.sym} 1020 200 0 0 {name=l43 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 1060 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MSN2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l45 sig_type=std_logic lab=SNA}
C {lab_pin.sym} 1320 230 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 200 0 0 {name=l47 sig_type=std_logic lab=CLE}
C {lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MSNIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l50 sig_type=std_logic lab=SELN}
C {lab_pin.sym} -20 400 0 0 {name=l51 sig_type=std_logic lab=SELNB}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MSNIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l53 sig_type=std_logic lab=SELN}
C {lab_pin.sym} 280 430 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 400 0 0 {name=l55 sig_type=std_logic lab=SELNB}
C {lab_pin.sym} 280 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MSV1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 430 0 0 {name=l58 sig_type=std_logic lab=SELVB}
C {lab_pin.sym} 500 400 0 0 {name=l59 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 540 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MSV2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 430 0 0 {name=l62 sig_type=std_logic lab=SELVB}
C {lab_pin.sym} 760 400 0 0 {name=l63 sig_type=std_logic lab=CLE}
C {lab_pin.sym} 800 400 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MSV1N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l65 sig_type=std_logic lab=SELVB}
C {lab_pin.sym} 1060 430 0 0 {name=l66 sig_type=std_logic lab=SVA}
C {lab_pin.sym} 1020 400 0 0 {name=l67 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1060 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MSV2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l69 sig_type=std_logic lab=SVA}
C {lab_pin.sym} 1320 430 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 400 0 0 {name=l71 sig_type=std_logic lab=CLE}
C {lab_pin.sym} 1320 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MSVIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l74 sig_type=std_logic lab=SELV}
C {lab_pin.sym} -20 600 0 0 {name=l75 sig_type=std_logic lab=SELVB}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MSVIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l77 sig_type=std_logic lab=SELV}
C {lab_pin.sym} 280 630 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 600 0 0 {name=l79 sig_type=std_logic lab=SELVB}
C {lab_pin.sym} 280 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l81 sig_type=std_logic lab=XN}
C {lab_pin.sym} 540 630 0 0 {name=l82 sig_type=std_logic lab=SN}
C {lab_pin.sym} 500 600 0 0 {name=l83 sig_type=std_logic lab=SELN}
C {lab_pin.sym} 540 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {normal output switch} 560 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 600 0 0 {name=MNP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l85 sig_type=std_logic lab=SN}
C {lab_pin.sym} 800 630 0 0 {name=l86 sig_type=std_logic lab=XN}
C {lab_pin.sym} 760 600 0 0 {name=l87 sig_type=std_logic lab=SELNB}
C {lab_pin.sym} 800 600 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MVN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l89 sig_type=std_logic lab=XV}
C {lab_pin.sym} 1060 630 0 0 {name=l90 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1020 600 0 0 {name=l91 sig_type=std_logic lab=SELV}
C {lab_pin.sym} 1060 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {verify output switch, in two halves} 1080 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 600 0 0 {name=MVP1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l93 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1320 630 0 0 {name=l94 sig_type=std_logic lab=XV}
C {lab_pin.sym} 1280 600 0 0 {name=l95 sig_type=std_logic lab=SELVB}
C {lab_pin.sym} 1320 600 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MVN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=VM}
C {lab_pin.sym} 20 830 0 0 {name=l98 sig_type=std_logic lab=SN}
C {lab_pin.sym} -20 800 0 0 {name=l99 sig_type=std_logic lab=SELV}
C {lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 800 0 0 {name=MVP2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l101 sig_type=std_logic lab=SN}
C {lab_pin.sym} 280 830 0 0 {name=l102 sig_type=std_logic lab=VM}
C {lab_pin.sym} 240 800 0 0 {name=l103 sig_type=std_logic lab=SELVB}
C {lab_pin.sym} 280 800 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 800 0 0 {name=MVG L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l105 sig_type=std_logic lab=VM}
C {lab_pin.sym} 540 830 0 0 {name=l106 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 500 800 0 0 {name=l107 sig_type=std_logic lab=SELVB}
C {lab_pin.sym} 540 800 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {middle node held at VMID: the idle verify output would leak into SN at 85 C} 560 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MWN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l109 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 800 830 0 0 {name=l110 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 760 800 0 0 {name=l111 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 800 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {both diodes start at VMID after wake} 820 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 800 0 0 {name=MWP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l113 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1060 830 0 0 {name=l114 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 1020 800 0 0 {name=l115 sig_type=std_logic lab=SETTLEB}
C {lab_pin.sym} 1060 800 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MWVN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l117 sig_type=std_logic lab=SRV}
C {lab_pin.sym} 1320 830 0 0 {name=l118 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1280 800 0 0 {name=l119 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 1320 800 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MWVP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l121 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 20 1030 0 0 {name=l122 sig_type=std_logic lab=SRV}
C {lab_pin.sym} -20 1000 0 0 {name=l123 sig_type=std_logic lab=SETTLEB}
C {lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1000 0 0 {name=MWIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1030 0 0 {name=l126 sig_type=std_logic lab=SETTLEB}
C {lab_pin.sym} 240 1000 0 0 {name=l127 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 280 1000 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MWIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l129 sig_type=std_logic lab=SETTLEB}
C {lab_pin.sym} 540 1030 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1000 0 0 {name=l131 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 540 1000 0 0 {name=l132 sig_type=std_logic lab=VSS}
