* mirror and switches, flat as an extraction writes it
.subckt mirror OUT IN EN VDD
+ VSS
X0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 VDD IN OUT VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0.58 ps=4.58 w=2 l=0.5
X2 IN IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.5
X3 IN IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X4 OUT EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.15
X5 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.15
X6 IN VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
X7 IN VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
C0 OUT VSS 1.5e-15
C1 IN OUT 2e-16
.ends mirror
