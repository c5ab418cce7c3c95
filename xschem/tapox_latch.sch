v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=SN}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=SH}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=SRN}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=STB}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=AZ}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VMID}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=DOUT}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MGA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=GT}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {gain stage, gain about 7; its offset is stored on CCA and CCB} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MGB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=GB}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=GT}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=SH}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RLA W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=GA}
C {lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {65 kOhm: 0.5 V drop, 2 ns with the coupling capacitor} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=RLB W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 0 {name=l12 sig_type=std_logic lab=GB}
C {lab_pin.sym} 780 30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MGT L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 sig_type=std_logic lab=GT}
C {lab_pin.sym} 1060 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {tail 15 times the normal reference, about 15 uA} 1080 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MGBN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1320 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1320 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MGBP L=7 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l24 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 20 200 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {one unit of the SRN diode, W 7 L 7: a short device drifted 2.7x over corners and put the pair in triode at ff, 85 C} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 200 0 0 {name=CCA model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l27 sig_type=std_logic lab=GA}
C {lab_pin.sym} 260 230 0 0 {name=l28 sig_type=std_logic lab=LA}
T {output offset storage, about 25 fF} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=CCB model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l29 sig_type=std_logic lab=GB}
C {lab_pin.sym} 520 230 0 0 {name=l30 sig_type=std_logic lab=LB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1600 0 0 {name=CLA model=cap_mim_m3_1 W=3.7 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1570 0 0 {name=l179 sig_type=std_logic lab=LA}
C {lab_pin.sym} 260 1630 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {about 35 fF: keeps the StrongARM's kick at the strobe off the gain stage and SN} 300 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1600 0 0 {name=CLB model=cap_mim_m3_1 W=3.7 L=4.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l181 sig_type=std_logic lab=LB}
C {lab_pin.sym} 520 1630 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=MZAN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l31 sig_type=std_logic lab=LA}
C {lab_pin.sym} 800 230 0 0 {name=l32 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 760 200 0 0 {name=l33 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 800 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {latch inputs held at VMID until AZ falls; W 0.84 settles the kick capacitors between reads at ss and -40 C} 820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=MZAP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 170 0 0 {name=l35 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1060 230 0 0 {name=l36 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1020 200 0 0 {name=l37 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 1060 200 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MZBN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l39 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1320 230 0 0 {name=l40 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1280 200 0 0 {name=l41 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 1320 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MZBP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l43 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 20 430 0 0 {name=l44 sig_type=std_logic lab=LB}
C {lab_pin.sym} -20 400 0 0 {name=l45 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 20 400 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MZIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 430 0 0 {name=l48 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 240 400 0 0 {name=l49 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 280 400 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MZIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l51 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 540 430 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 400 0 0 {name=l53 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 540 400 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l55 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 430 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 400 0 0 {name=l57 sig_type=std_logic lab=STB}
C {lab_pin.sym} 800 400 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {StrongARM} 820 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 400 0 0 {name=MA L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l59 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1060 430 0 0 {name=l60 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 400 0 0 {name=l61 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1060 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {StrongARM pair, 2 um2 each: its offset is divided by the gain stage} 1080 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l63 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1320 430 0 0 {name=l64 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1280 400 0 0 {name=l65 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1320 400 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l67 sig_type=std_logic lab=OA}
C {lab_pin.sym} 20 630 0 0 {name=l68 sig_type=std_logic lab=XA}
C {lab_pin.sym} -20 600 0 0 {name=l69 sig_type=std_logic lab=OB}
C {lab_pin.sym} 20 600 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l71 sig_type=std_logic lab=OB}
C {lab_pin.sym} 280 630 0 0 {name=l72 sig_type=std_logic lab=XB}
C {lab_pin.sym} 240 600 0 0 {name=l73 sig_type=std_logic lab=OA}
C {lab_pin.sym} 280 600 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MPA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 630 0 0 {name=l76 sig_type=std_logic lab=OA}
C {lab_pin.sym} 500 600 0 0 {name=l77 sig_type=std_logic lab=OB}
C {lab_pin.sym} 540 600 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 630 0 0 {name=l80 sig_type=std_logic lab=OB}
C {lab_pin.sym} 760 600 0 0 {name=l81 sig_type=std_logic lab=OA}
C {lab_pin.sym} 800 600 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MRA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 630 0 0 {name=l84 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1020 600 0 0 {name=l85 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1060 600 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MRB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 630 0 0 {name=l88 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1280 600 0 0 {name=l89 sig_type=std_logic lab=STB}
C {lab_pin.sym} 1320 600 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MRXA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l92 sig_type=std_logic lab=XA}
C {lab_pin.sym} -20 800 0 0 {name=l93 sig_type=std_logic lab=STB}
C {lab_pin.sym} 20 800 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MRXB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 830 0 0 {name=l96 sig_type=std_logic lab=XB}
C {lab_pin.sym} 240 800 0 0 {name=l97 sig_type=std_logic lab=STB}
C {lab_pin.sym} 280 800 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MIA1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 830 0 0 {name=l100 sig_type=std_logic lab=AB}
C {lab_pin.sym} 500 800 0 0 {name=l101 sig_type=std_logic lab=OA}
C {lab_pin.sym} 540 800 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MIA1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l103 sig_type=std_logic lab=AB}
C {lab_pin.sym} 800 830 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 800 0 0 {name=l105 sig_type=std_logic lab=OA}
C {lab_pin.sym} 800 800 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MIA2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 830 0 0 {name=l108 sig_type=std_logic lab=AS}
C {lab_pin.sym} 1020 800 0 0 {name=l109 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1060 800 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MIA2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l111 sig_type=std_logic lab=AS}
C {lab_pin.sym} 1320 830 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 800 0 0 {name=l113 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1320 800 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MIB1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l116 sig_type=std_logic lab=BB}
C {lab_pin.sym} -20 1000 0 0 {name=l117 sig_type=std_logic lab=OB}
C {lab_pin.sym} 20 1000 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=MIB1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l119 sig_type=std_logic lab=BB}
C {lab_pin.sym} 280 1030 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1000 0 0 {name=l121 sig_type=std_logic lab=OB}
C {lab_pin.sym} 280 1000 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MIB2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1030 0 0 {name=l124 sig_type=std_logic lab=BS}
C {lab_pin.sym} 500 1000 0 0 {name=l125 sig_type=std_logic lab=BB}
C {lab_pin.sym} 540 1000 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 1000 0 0 {name=MIB2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l127 sig_type=std_logic lab=BS}
C {lab_pin.sym} 800 1030 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 1000 0 0 {name=l129 sig_type=std_logic lab=BB}
C {lab_pin.sym} 800 1000 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MQP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1030 0 0 {name=l132 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 1000 0 0 {name=l133 sig_type=std_logic lab=BS}
C {lab_pin.sym} 1060 1000 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {set-reset output latch} 1080 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MQP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1030 0 0 {name=l136 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1280 1000 0 0 {name=l137 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1320 1000 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MQN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l139 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1230 0 0 {name=l140 sig_type=std_logic lab=QN}
C {lab_pin.sym} -20 1200 0 0 {name=l141 sig_type=std_logic lab=BS}
C {lab_pin.sym} 20 1200 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=MQN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l143 sig_type=std_logic lab=QN}
C {lab_pin.sym} 280 1230 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1200 0 0 {name=l145 sig_type=std_logic lab=QB}
C {lab_pin.sym} 280 1200 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1230 0 0 {name=l148 sig_type=std_logic lab=QB}
C {lab_pin.sym} 500 1200 0 0 {name=l149 sig_type=std_logic lab=AS}
C {lab_pin.sym} 540 1200 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1230 0 0 {name=l152 sig_type=std_logic lab=QB}
C {lab_pin.sym} 760 1200 0 0 {name=l153 sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 1200 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MBN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l155 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 1230 0 0 {name=l156 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1020 1200 0 0 {name=l157 sig_type=std_logic lab=AS}
C {lab_pin.sym} 1060 1200 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MBN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l159 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1320 1230 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1200 0 0 {name=l161 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1320 1200 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MOP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l164 sig_type=std_logic lab=QI}
C {lab_pin.sym} -20 1400 0 0 {name=l165 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1400 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1400 0 0 {name=MON1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l167 sig_type=std_logic lab=QI}
C {lab_pin.sym} 280 1430 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1400 0 0 {name=l169 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 1400 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MOP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1430 0 0 {name=l172 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 500 1400 0 0 {name=l173 sig_type=std_logic lab=QI}
C {lab_pin.sym} 540 1400 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=MON2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l175 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 800 1430 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 1400 0 0 {name=l177 sig_type=std_logic lab=QI}
C {lab_pin.sym} 800 1400 0 0 {name=l178 sig_type=std_logic lab=VSS}
