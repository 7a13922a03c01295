* active-diode comparator and gate driver for a pmos switch
.subckt adiode_p VAC VOUT VDRVP VDRVN NB EN BR0 BR1 BR2 BR3 GATE VGH

* enable
XENP ENB EN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XENN ENB EN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XFOOT TAIL EN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=6.4 as=9.6 pd=22.56 ps=33.84 ; reference sinks off while disarmed

* common-gate pair
XREF G G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=6.4 as=9.6 pd=22.56 ps=33.84 ; gm/id near 10 at 20 ua
XSEN X G VAC VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=6.4 as=9.6 pd=22.56 ps=33.84 ; matched to XREF
XBR1 G NB TAIL VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XBR2 G NB TAIL VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XGCLR G EN VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XPRE X G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=3.2 as=6.4 pd=11.28 ps=22.56 ; keeps the x diode on, so x moves little
XBSET XB EN VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XXCLR X ENB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* current comparator
XDX X X VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28 ; clamps x about 1 v above vdrvn so the turn-off swing is small
XI1N XB X VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=2 ad=1.28 as=2.56 pd=5.28 ps=10.56 ; mirrors twice the excess sense current
XI1P XB G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=19.2 as=22.4 pd=67.68 ps=78.96 ; 60 ua, with xkon sets the turn-on threshold
XI2P C XB VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28 ; source on vout, trips about 1 v below the xb rest level
XI2N C XB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* compensation branches
XSWB XB GL KB VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XKB KB G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=9.6 as=12.8 pd=33.84 ps=45.12 ; 30 ua, the common part of the early offset
XGLP GL GATE VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XGLN GL GATE VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XSW0 KB BR0 K0 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XK0A K0 G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=3.2 as=3.2 pd=11.28 ps=11.28 ; 20 ma/ns after the -2.2 v clamp, 15 ua
XK0B K0 G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=3.2 as=3.2 pd=11.28 ps=11.28
XK0C K0 G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=3.2 as=3.2 pd=11.28 ps=11.28
XSW1 KB BR1 K1 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XK1A K1 G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=3.2 as=3.2 pd=11.28 ps=11.28 ; 17 ma/ns after the -1.8 v clamp, 10 ua
XK1B K1 G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=3.2 as=3.2 pd=11.28 ps=11.28
XSW2 KB BR2 K2 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XK2A K2 G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=3.2 as=3.2 pd=11.28 ps=11.28 ; 23 ma/ns after a free half, 20 ua
XK2B K2 G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=3.2 as=3.2 pd=11.28 ps=11.28
XK2C K2 G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=3.2 as=3.2 pd=11.28 ps=11.28
XK2D K2 G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=3.2 as=3.2 pd=11.28 ps=11.28
XSW3 KB BR3 K3 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XK3A K3 G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=3.2 as=3.2 pd=11.28 ps=11.28 ; 14 ma/ns after a freewheel, 5 ua

* turn-on threshold
XSWON XB GATE KON VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XKON KON G VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=12.8 as=16 pd=45.12 ps=56.4 ; 40 ua, minimum overdrive while the switch is off

* polarity detector
XLSW LS ENB VOUT VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XLOW L VAC LS VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XLB L NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28 ; kept off the footer, which would leak g into l while disarmed
XL1P VLB L VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28 ; weak, l is at most vout high
XL1N VLB L VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* one turn-on per half
XS1P S1 GATE VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XS2P SOFF C S1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XS1N SOFF GATE VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XS2N SOFF C VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XR1P R1 VLB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.92 as=1.92 pd=7.28 ps=7.28
XR2P R2 C R1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.92 as=1.92 pd=7.28 ps=7.28
XR3P SETA ENB R2 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.92 as=1.92 pd=7.28 ps=7.28
XR1N SETA VLB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XR2N SETA C VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XR3N SETA ENB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XD1P D1 ENB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.92 as=1.92 pd=7.28 ps=7.28
XD2P D2 SOFF D1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.92 as=1.92 pd=7.28 ps=7.28
XD3P ARM ARMB D2 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.92 as=1.92 pd=7.28 ps=7.28
XD1N ARM ENB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XD2N ARM SOFF VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XD3N ARM ARMB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XE1P E1 SETA VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XE2P ARMB ARM E1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XE1N ARMB SETA VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XE2N ARMB ARM VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* arm
XA1N ONB C A1 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XA2N A1 EN A2 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XA3N A2 ARM VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XA1P ONB C VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XA2P ONB EN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XA3P ONB ARM VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28

* gate driver
* last pull-up in its own n-well on VGH, which is MP1's well in MP2's driver
XG1P DR1 ONB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=2 ad=1.92 as=3.84 pd=7.28 ps=14.56
XG1N DR1 ONB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.92 as=1.92 pd=7.28 ps=7.28
XG2P DR2 DR1 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=7.68 as=11.52 pd=26.56 ps=39.84
XG2N DR2 DR1 VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.84 as=7.68 pd=13.28 ps=26.56
XG3P DR3 DR2 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=38.4 as=44.8 pd=127.7 ps=149
XG3N DR3 DR2 VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=19.2 as=25.6 pd=63.84 ps=85.12
XG4P GATE DR3 VGH VGH sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=60 ad=192 as=198.4 pd=638.4 ps=659.7 ; 20 pf switch gate in about 1 ns
XG4N GATE DR3 VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=128 as=134.4 pd=425.6 ps=446.9 ; turn-on edge, 0.2 a

.ends adiode_p
