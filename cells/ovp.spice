.subckt ovp VDRVP VDRVN OV

* threshold stack, three PMOS diodes and a sense resistor
XD1 K1 K1 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28 ; three diodes and one NMOS threshold, 4.9 to 5.5 V over corners
XD2 K2 K2 K1 K1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XD3 X X K2 K2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XRS X VDRVN VDRVN sky130_fd_pr__res_high_po_0p35 l=350 ; about 1 Mohm, trips near 1 uA

* trip inverter and output
XPT Y VDRVN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28 ; weak load, trips with X one threshold up
XNT Y X VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XPO OV Y VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XNO OV Y VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
.ends ovp
