v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=SRN}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=SRV}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=VCLN}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VRL}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCN L=1 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=BN}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VCLN}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {normal replica clamp, as the column clamp} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MKN L=0.5 W=3.73 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=BN}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=FN}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {replica cascode, as the cell} 300 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RN W=0.69 L=268.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=FN}
C {lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=VRL}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {127 kOhm: the column trips near 1.2 times its reference, which centres the trip on 155 kOhm} 540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MCV L=1 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l12 sig_type=std_logic lab=SRV}
C {lab_pin.sym} 20 230 0 0 {name=l13 sig_type=std_logic lab=BV}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=VCLN}
C {lab_pin.sym} 20 200 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {verify replica clamp, as the column clamp} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 200 0 0 {name=MKV L=0.5 W=3.73 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l16 sig_type=std_logic lab=BV}
C {lab_pin.sym} 280 230 0 0 {name=l17 sig_type=std_logic lab=FV}
C {lab_pin.sym} 240 200 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {verify replica cascode, as the cell} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 200 0 0 {name=RV W=1.41 L=65.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 170 0 0 {name=l20 sig_type=std_logic lab=FV}
C {lab_pin.sym} 520 230 0 0 {name=l21 sig_type=std_logic lab=VRL}
C {lab_pin.sym} 500 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {15.5 kOhm, the verify window centre} 540 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MY L=0.5 W=56 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=BN}
C {lab_pin.sym} 20 430 0 0 {name=l24 sig_type=std_logic lab=VRL}
C {lab_pin.sym} -20 400 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {off cascodes of the fifteen unselected cells, for leakage} 40 350 0 0 0.2 0.2 {}
