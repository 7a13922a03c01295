* three fingers of one switch, one of them drawn with drain and source exchanged, and two devices that differ
.subckt cell A B G VP VN
X0 A G B VP sky130_fd_pr__pfet_g5v0d10v5 ad=3.2 pd=10.64 as=1.6 ps=5.64 w=10 l=0.5
X1 B G A VP sky130_fd_pr__pfet_g5v0d10v5 ad=1.6 pd=5.64 as=3.2 ps=10.64 w=10 l=0.5
X2 A G B VP sky130_fd_pr__pfet_g5v0d10v5 ad=3.2 pd=10.64 as=1.6 ps=5.64 w=10 l=0.5
X3 A G B VP sky130_fd_pr__pfet_g5v0d10v5 ad=1.6 pd=5.64 as=3.2 ps=10.64 w=10 l=0.5
X4 A VN B VN sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4
+ as=1 ps=4 w=2 l=0.5 m=2
X5 B VN A VN sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
C0 A B 1e-15
.ends cell
