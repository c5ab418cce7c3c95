v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=FG}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=SEL}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=PGM}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VRL}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VPP}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPNA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {nand pull-up, loads only the MNLS1 gate} 70 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=hb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PGM}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=MPNB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {nand pull-up, loads only the MNLS1 gate} 490 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=hb}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=SEL}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MNNA L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {nand pull-down through foot} 70 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=hb}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=foot}
C {lab_pin.sym} 20 220 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 220 0 0 {name=MNFT L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {source on read: gate_hi cannot fall before read, so MRD is off before MHI turns on} 490 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 190 0 1 {name=l13 lab=foot}
C {lab_pin.sym} 400 220 0 0 {name=l14 lab=PGM}
C {lab_pin.sym} 440 250 0 1 {name=l15 lab=read}
C {lab_pin.sym} 440 220 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=MPRD L=0.5 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak: MRD turns on 2 to 12 ns after PGM falls, once MHI is off} 1330 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1280 30 0 1 {name=l18 lab=read}
C {lab_pin.sym} 1240 0 0 0 {name=l19 lab=PGM}
C {lab_pin.sym} 1280 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 220 0 0 {name=MNRD L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {sinks the shifter set current, and a slow release keeps the FG kick under 0.4 V} 1330 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 190 0 1 {name=l21 lab=read}
C {lab_pin.sym} 1240 220 0 0 {name=l22 lab=PGM}
C {lab_pin.sym} 1280 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1280 220 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MPLS1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak, so MNLS1 resets the shifter} 2170 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l25 lab=VPP}
C {lab_pin.sym} 2120 30 0 1 {name=l26 lab=shift}
C {lab_pin.sym} 2080 0 0 0 {name=l27 lab=gate_hi}
C {lab_pin.sym} 2120 0 0 1 {name=l28 lab=VPP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 0 0 0 {name=MPLS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {turns MHI off 1.4 to 3.6 ns after PGM or SEL falls} 2590 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 -30 0 1 {name=l29 lab=VPP}
C {lab_pin.sym} 2540 30 0 1 {name=l30 lab=gate_hi}
C {lab_pin.sym} 2500 0 0 0 {name=l31 lab=shift}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=VPP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 220 0 0 {name=MNLS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {reset, overpowers MPLS1 at VPP = 1.45 V} 2170 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 190 0 1 {name=l33 lab=shift}
C {lab_pin.sym} 2080 220 0 0 {name=l34 lab=hb}
C {lab_pin.sym} 2120 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2120 220 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 220 0 0 {name=MNLS2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {set, with MNFT and MNRD overpowers MPLS2 at VPP = 1.45 V} 2590 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 190 0 1 {name=l37 lab=gate_hi}
C {lab_pin.sym} 2500 220 0 0 {name=l38 lab=SEL}
C {lab_pin.sym} 2540 250 0 1 {name=l39 lab=foot}
C {lab_pin.sym} 2540 220 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 0 0 0 {name=MHI L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {0.21 to 0.32 V drop at 0.5 mA, within the 0.6 V budget} 3430 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 3380 -30 0 1 {name=l41 lab=VPP}
C {lab_pin.sym} 3380 30 0 1 {name=l42 lab=FG}
C {lab_pin.sym} 3340 0 0 0 {name=l43 lab=gate_hi}
C {lab_pin.sym} 3380 0 0 1 {name=l44 lab=VPP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 220 0 0 {name=MRD L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {41 to 68 Ohm over corners, leaving 30 Ohm of the 100 Ohm for the strap} 3430 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 3380 190 0 1 {name=l45 lab=FG}
C {lab_pin.sym} 3340 220 0 0 {name=l46 lab=read}
C {lab_pin.sym} 3380 250 0 1 {name=l47 lab=VRL}
C {lab_pin.sym} 3380 220 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 220 0 0 {name=MLO L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {narrow and long: holds leakage only and limits overlap current at mode changes} 4270 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 190 0 1 {name=l49 lab=FG}
C {lab_pin.sym} 4180 220 0 0 {name=l50 lab=gate_hi}
C {lab_pin.sym} 4220 250 0 1 {name=l51 lab=lx}
C {lab_pin.sym} 4220 220 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 440 0 0 {name=MLOP L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {keeps MLO off in read mode} 4270 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 410 0 1 {name=l53 lab=lx}
C {lab_pin.sym} 4180 440 0 0 {name=l54 lab=PGM}
C {lab_pin.sym} 4220 470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 4220 440 0 1 {name=l56 lab=VSS}
