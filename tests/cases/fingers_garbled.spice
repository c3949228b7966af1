* a finger whose width is cut off
.subckt cell VSS A B G
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w= l=0.5
.ends
