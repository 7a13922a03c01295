.subckt oxdrv ZP ZN OXP OXN OV VDRVP VDRVN GOX

* armed crossing, AOI22 low when MOX must close
XPA1 M1 OXP VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XPA2 M1 ZP VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XPA3 N1 OXN M1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XPA4 N1 ZN M1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XNA1 N1 OXP S1 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNA2 S1 ZP VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNA3 N1 OXN S2 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNA4 S2 ZN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28

* overvoltage overrides
XPV OVB OV VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XNV OVB OV VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XPG1 G N1 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XPG2 G OVB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XNG1 G N1 SG VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XNG2 SG OVB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28

* taper into 25 pF, ratio near 5
XP1 B1 G VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=5.12 as=10.24 pd=17.28 ps=34.56
XN1 B1 G VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XP2 B2 B1 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=25.6 as=38.4 pd=82.56 ps=123.84
XN2 B2 B1 VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=12.8 as=25.6 pd=41.28 ps=82.56
XP3 B3 B2 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=128 as=140.8 pd=266 ps=292.6
XN3 B3 B2 VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=64 as=76.8 pd=138 ps=165.6
XP4 GOX B3 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=0.5 nf=100 ad=640 as=652.8 pd=1330 ps=1356.6 ; 0.6 ns into MOX
XN4 GOX B3 VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=320 as=332.8 pd=690 ps=716.6
.ends oxdrv
