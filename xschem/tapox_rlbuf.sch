v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VREAD}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=VRL}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {regular Vt: 16 uA from the bias block, little leakage with EN low} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=MPBE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 460 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {EN low: PMOS sources off} 480 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MPT L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 900 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {tail, 32 uA: the Miller node slews 18 V/us at wake} 920 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=MP1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l13 sig_type=std_logic lab=FL}
C {lab_pin.sym} 1300 0 0 0 {name=l14 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1340 -30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1340 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {regular-Vt pair: drains may rise to 0.1 V + |Vtp|, 32 um2 a side} 1360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MP2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 1740 0 0 0 {name=l18 sig_type=std_logic lab=VREAD}
C {lab_pin.sym} 1780 -30 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1780 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {regular-Vt pair, 16 uA each} 1800 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=RF W=0.69 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l21 sig_type=std_logic lab=VRL}
C {lab_pin.sym} 2200 30 0 0 {name=l22 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2180 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {10k like the VREAD source, also the loop probe point} 2240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN3 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l24 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 240 0 0 {name=l25 sig_type=std_logic lab=FL}
C {lab_pin.sym} 20 270 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {mirror, regular Vt} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 240 0 0 {name=MNC3 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 210 0 1 {name=l28 sig_type=std_logic lab=FL}
C {lab_pin.sym} 420 240 0 0 {name=l29 sig_type=std_logic lab=FL}
C {lab_pin.sym} 460 270 0 1 {name=l30 sig_type=std_logic lab=Y}
C {lab_pin.sym} 460 240 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {lvt on its own gate: MN3 and MN4 drains near 0.1 V} 480 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 240 0 0 {name=MN4 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 210 0 1 {name=l32 sig_type=std_logic lab=X}
C {lab_pin.sym} 860 240 0 0 {name=l33 sig_type=std_logic lab=FL}
C {lab_pin.sym} 900 270 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 240 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {mirror, regular Vt} 920 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 240 0 0 {name=MNC4 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 210 0 1 {name=l36 sig_type=std_logic lab=A}
C {lab_pin.sym} 1300 240 0 0 {name=l37 sig_type=std_logic lab=FL}
C {lab_pin.sym} 1340 270 0 1 {name=l38 sig_type=std_logic lab=X}
C {lab_pin.sym} 1340 240 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {cascode: the follower level does not reach MN4, loop gain 49 dB at 440 uA} 1360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 240 0 0 {name=MPF L=0.5 W=480 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 270 0 1 {name=l40 sig_type=std_logic lab=VRL}
C {lab_pin.sym} 1740 240 0 0 {name=l41 sig_type=std_logic lab=A}
C {lab_pin.sym} 1780 210 0 1 {name=l42 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1780 240 0 1 {name=l43 sig_type=std_logic lab=OUT}
T {lvt follower in its own well, 0.4 V up; its drain current is the VRL ballast} 1800 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 240 0 0 {name=MPS L=1 W=160 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l44 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2180 240 0 0 {name=l45 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2220 210 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 240 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {follower source and ballast, 80 uA: sink gm at light load} 2240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=MS L=0.5 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l48 sig_type=std_logic lab=VRL}
C {lab_pin.sym} -20 480 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 510 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {sink: 1.13 V gate for 630 uA at 0.1 V drain, fs and -40 C} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 480 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l52 sig_type=std_logic lab=A}
C {lab_pin.sym} 440 510 0 0 {name=l53 sig_type=std_logic lab=VRL}
T {Miller, 1.8 pF: 54 degrees at light load, ss and fs cold} 480 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 480 0 0 {name=CR model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {lab_pin.sym} 880 450 0 0 {name=l54 sig_type=std_logic lab=VRL}
C {lab_pin.sym} 880 510 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {rail, 40 pF in 19800 um2: a word's 0.64 pC precharge lifts VRL 16 mV} 920 430 0 0 0.2 0.2 {}
