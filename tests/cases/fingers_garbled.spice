.subckt cell A B G VP
X0 A G B VP sky130_fd_pr__pfet_g5v0d10v5 ad=3.2 pd=10.64 as=1.6 ps=5.64 w=10 l=0.5
X1 A G sky130_fd_pr__pfet_g5v0d10v5 ad=3.2 pd=10.64 w=ten l=0.5
.ends cell
