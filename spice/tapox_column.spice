* tapox column: 16 cells on one bitline with its own sense path
.subckt tapox_column FG15 FG14 FG13 FG12 FG11 FG10 FG9 FG8 FG7 FG6 FG5 FG4 FG3 FG2 FG1 FG0
+ WS15 WS14 WS13 WS12 WS11 WS10 WS9 WS8 WS7 WS6 WS5 WS4 WS3 WS2 WS1 WS0
+ FN15 FN14 FN13 FN12 FN11 FN10 FN9 FN8 FN7 FN6 FN5 FN4 FN3 FN2 FN1 FN0
+ VRL VCLN VMID RANGE PRE CLE STB SETTLE PD INHB DOUT VDD VSS

* cells
xcell0 FG0 WS0 BL FN0 VSS tapox_bitcell
xcell1 FG1 WS1 BL FN1 VSS tapox_bitcell
xcell2 FG2 WS2 BL FN2 VSS tapox_bitcell
xcell3 FG3 WS3 BL FN3 VSS tapox_bitcell
xcell4 FG4 WS4 BL FN4 VSS tapox_bitcell
xcell5 FG5 WS5 BL FN5 VSS tapox_bitcell
xcell6 FG6 WS6 BL FN6 VSS tapox_bitcell
xcell7 FG7 WS7 BL FN7 VSS tapox_bitcell
xcell8 FG8 WS8 BL FN8 VSS tapox_bitcell
xcell9 FG9 WS9 BL FN9 VSS tapox_bitcell
xcell10 FG10 WS10 BL FN10 VSS tapox_bitcell
xcell11 FG11 WS11 BL FN11 VSS tapox_bitcell
xcell12 FG12 WS12 BL FN12 VSS tapox_bitcell
xcell13 FG13 WS13 BL FN13 VSS tapox_bitcell
xcell14 FG14 WS14 BL FN14 VSS tapox_bitcell
xcell15 FG15 WS15 BL FN15 VSS tapox_bitcell

* bitline side
xprog BL PD INHB VDD VSS tapox_prog
xprecharge X SN SH VMID PRE CLE AZ VDD VSS tapox_precharge
xclamp BL X SN VCLN CLE VDD VSS tapox_clamp

* reference and sense
xref SRN SRV VCLN VRL VDD VSS tapox_refbranch
xpreamp SN SRN SRV VMID RANGE CLE SETTLE VDD VSS tapox_preamp
xlatch SN SH SRN STB AZ VMID DOUT VDD VSS tapox_latch
.ends tapox_column
