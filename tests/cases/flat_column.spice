* four-row column, flat as an extraction writes it
.subckt col FG3 FG2 FG1 FG0 WS3 WS2 WS1 WS0 FN3 FN2 FN1 FN0
+ BL VSS
X0 FN0 FG0 FN0 VSS fuse w=0.42 l=0.15
X1 FN0 WS0 bl VSS cascode w=3.73 l=0.5
X8 bl sel VSS VSS switch w=1 l=0.15
Cw0 FG1 FG2 1e-16
Cw1 FG2 FG3 2e-16
Cw2 FG3 bl 3e-16
Cw3 FN0 VSS 4e-16
Cw4 bl xlatch_la 5e-16
Cw5 xlatch_la xlatch_lb 6e-16
Cw6 VSS xlatch_la 7e-16
Cw7 sn BL 8e-16
Cw8 BL sn 1e-16
.ends col
