v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VCLN}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=VMID}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VRL}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=NG}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {core diode, 4 uA} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MN2 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=NG}
C {lab_pin.sym} 460 30 0 1 {name=l7 sig_type=std_logic lab=NS}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {eight units against MN1} 480 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 0 0 0 {name=RS W=0.69 L=49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 -30 0 0 {name=l9 sig_type=std_logic lab=NS}
C {lab_pin.sym} 880 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {23.6k: 4 uA, so VD = 0.15 V at tt} 920 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l12 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1300 0 0 0 {name=l13 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1340 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {core mirror, lvt for headroom at 1.62 V} 1360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l16 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1740 0 0 0 {name=l17 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1780 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {core diode} 1800 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l20 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2180 0 0 0 {name=l21 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2220 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {enable inverter} 2240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNI L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l24 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 240 0 0 {name=l25 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 270 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {enable inverter, wide: ENB stays low under the kicks} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 240 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 270 0 1 {name=l28 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 240 0 0 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 460 210 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 240 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {EN low: mirror off} 480 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 240 0 0 {name=MNE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 210 0 1 {name=l32 sig_type=std_logic lab=NG}
C {lab_pin.sym} 860 240 0 0 {name=l33 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 900 270 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 240 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {EN low: core off} 920 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 240 0 0 {name=MPSU L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 270 0 1 {name=l36 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1300 240 0 0 {name=l37 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1340 210 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 240 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {start-up pull-up, on only while EN is high} 1360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 240 0 0 {name=MNSU L=1 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 210 0 1 {name=l40 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1740 240 0 0 {name=l41 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1780 270 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 240 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {three core units: release SU once the core runs} 1800 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 240 0 0 {name=MST L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 210 0 1 {name=l44 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2180 240 0 0 {name=l45 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2220 270 0 1 {name=l46 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2220 240 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {kick on the mirror gates, source on ENB so nothing flows while EN is low} 2240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNO L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l48 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 480 0 0 {name=l49 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 510 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {IBIAS sink, four core units, 16 uA} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 480 0 0 {name=MPC L=1 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 510 0 1 {name=l52 sig_type=std_logic lab=VCLN}
C {lab_pin.sym} 420 480 0 0 {name=l53 sig_type=std_logic lab=PG}
C {lab_pin.sym} 460 450 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 480 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {twelve core units, 48 uA into the clamp replica} 480 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 480 0 0 {name=MRC L=1 W=201.6 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 450 0 1 {name=l56 sig_type=std_logic lab=VCLN}
C {lab_pin.sym} 860 480 0 0 {name=l57 sig_type=std_logic lab=VCLN}
C {lab_pin.sym} 900 510 0 1 {name=l58 sig_type=std_logic lab=CS}
C {lab_pin.sym} 900 480 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {48 column clamps (4.2/1) at the reference current} 920 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 480 0 0 {name=RC W=5.73 L=55.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 450 0 0 {name=l60 sig_type=std_logic lab=CS}
C {lab_pin.sym} 1320 510 0 0 {name=l61 sig_type=std_logic lab=VRL}
C {lab_pin.sym} 1300 480 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {155k/48 to VRL: VCLN sits a clamp VGS above VRL + VD} 1360 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 480 0 0 {name=CVC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 450 0 0 {name=l63 sig_type=std_logic lab=VCLN}
C {lab_pin.sym} 1760 510 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {1.8 pF: a read's clamp kick moves VCLN under 12 mV} 1800 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 480 0 0 {name=MNCE L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l65 sig_type=std_logic lab=VCLN}
C {lab_pin.sym} 2180 480 0 0 {name=l66 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2220 510 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 480 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {EN low: clamps off} 2240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MPM L=5 W=320 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l69 sig_type=std_logic lab=VMID}
C {lab_pin.sym} -20 720 0 0 {name=l70 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 20 690 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 720 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {64 preamp diodes of W/L 1 at the reference current} 40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 720 0 0 {name=MNM L=1 W=268.8 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 690 0 1 {name=l73 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 420 720 0 0 {name=l74 sig_type=std_logic lab=VCLN}
C {lab_pin.sym} 460 750 0 1 {name=l75 sig_type=std_logic lab=CM}
C {lab_pin.sym} 460 720 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {64 normal-reference clamps on VCLN} 480 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 720 0 0 {name=RM W=5.73 L=34.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 690 0 0 {name=l77 sig_type=std_logic lab=CM}
C {lab_pin.sym} 880 750 0 0 {name=l78 sig_type=std_logic lab=VRL}
C {lab_pin.sym} 860 720 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {127k/64 to VRL like the normal reference resistor} 920 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 720 0 0 {name=CVM model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1320 690 0 0 {name=l80 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1320 750 0 0 {name=l81 sig_type=std_logic lab=VDD}
T {3.6 pF to VDD like SR, 12 pF with the diode gates} 1360 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 720 0 0 {name=MPME L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 750 0 1 {name=l82 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1740 720 0 0 {name=l83 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1780 690 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 720 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {EN low: VMID to VDD} 1800 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=MNK L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 690 0 1 {name=l86 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 2180 720 0 0 {name=l87 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2220 750 0 1 {name=l88 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2220 720 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {start-up kick: VMID falls below its level, the diode settles it from below} 2240 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNKI L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l90 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 960 0 0 {name=l91 sig_type=std_logic lab=SU}
C {lab_pin.sym} 20 990 0 1 {name=l92 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 960 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {start-up kick on IBIAS: the buffer wakes with the core} 40 910 0 0 0.2 0.2 {}
