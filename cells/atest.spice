.subckt atest T0 T1 T2 T3 T4 T5 T6 T7 S0 S1 S2 S3 S4 S5 S6 S7 VDRVP VDRVN ATEST

* one PMOS a tap, on with its select at VDRVN
* The taps lie between -0.1 and 1.3 V, so a PMOS alone passes them with 2 V of drive or more.
XP0 T0 S0 ATEST VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28 ; minimum width, off leakage well under 1 nA
XP1 T1 S1 ATEST VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XP2 T2 S2 ATEST VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XP3 T3 S3 ATEST VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XP4 T4 S4 ATEST VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XP5 T5 S5 ATEST VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XP6 T6 S6 ATEST VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XP7 T7 S7 ATEST VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
.ends atest
