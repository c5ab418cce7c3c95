* four-row column, flat as an extraction writes it
.subckt col FG3 FG2 FG1 FG0 WS3 WS2 WS1 WS0 FN3 FN2 FN1 FN0
+ BL VSS
X0 FN0 FG0 FN0 VSS fuse w=0.42 l=0.15
X1 FN0 WS0 bl VSS cascode w=3.73 l=0.5
X2 FN1 FG1 FN1 VSS fuse w=0.42 l=0.15
X3 bl WS1 FN1 VSS cascode w=3.73 l=0.5
X4 FN2 FG2 FN2 VSS fuse w=0.42 l=0.15
X5 FN2 WS2 bl VSS cascode w=3.73 l=0.5
X6 FN3 FG3 FN3 VSS fuse w=0.42 l=0.15
X7 bl WS3 FN3 VSS cascode w=3.73 l=0.5
X8 bl sel VSS VSS switch w=1 l=0.15
C0 FG1 FG2 1e-16
C1 FG2 FG3 2e-16
C2 FG3 bl 3e-16
C3 FN0 VSS 4e-16
.ends col
