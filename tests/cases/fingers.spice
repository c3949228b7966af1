* three fingers of one device, one drawn source for drain, and one of another width
.subckt cell VDD VSS A B G
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58
+ as=0.29 ps=2.29 w=2 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X4 VDD G A VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X5 A B VSS sky130_fd_pr__res_high_po_1p41 l=7.41
C0 A VSS 1.5e-15
.ends
