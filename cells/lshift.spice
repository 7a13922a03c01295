.subckt lshift IN VDD VDRVP VDRVN GND OFF HOLD OUT

* input complement on the logic rail
XPI INB IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XNI INB IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28 ; p-well on GND, threshold 0.84 V

* pull-ups from the logic rail
XPA A IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28 ; overpowers the latch NMOS 4 to 1
XPB B INB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28

* latch toward VDRVN
XNA A B VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28 ; weak, VDD must win at 1.62 V
XNB B A VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
* Without VDD neither pull-up conducts, so a long device tips the latch to B low (output low).
XNK B GND VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28

* driver-domain output
XPO1 C B VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28 ; off with B at VDD, VDRVP stays 0.2 V above VDD at most
XNO1 C B VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
* OFF (overvoltage) or HOLD (power-on reset) high forces the output low whatever VDD and IN do
XPO2 OUT C P2 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.84 as=7.68 pd=12.64 ps=25.28 ; three in series, each three times the width
XPO3 P2 OFF P3 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.84 as=7.68 pd=12.64 ps=25.28
XPO4 P3 HOLD VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.84 as=7.68 pd=12.64 ps=25.28
XNO2 OUT C VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XNO3 OUT OFF VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XNO4 OUT HOLD VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
.ends lshift
