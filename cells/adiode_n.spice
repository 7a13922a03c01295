* active-diode comparator and gate driver for an nmos switch
.subckt adiode_n VAC VOUT VDRVP VDRVN NB EN BR0 BR1 BR2 BR3 GATE HOLD

* enable
XENP ENB EN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XENN ENB EN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* pmos bias
XRB RB NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XRSW PG EN RB VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XRD PG PG VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56 ; pmos unit, 10 ua at about 1.2 v
XRCLR PG EN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* common-gate pair
XREF G G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=3.2 as=6.4 pd=11.28 ps=22.56 ; gm/id near 12 at 20 ua
XSEN X G VAC VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=3.2 as=6.4 pd=11.28 ps=22.56 ; matched to xref
XBR1 G PG VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
XBR2 G PG VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
XGCLR G ENB VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XPRE X G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=3.2 as=3.2 pd=11.28 ps=11.28 ; 10 ua keeps the x diode on, so x moves little
XBSET XB ENB VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XXCLR X EN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* current comparator
XDX X X VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56 ; clamps x about 1.2 v below vdrvp so the turn-off swing is small
XI1P XB X VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=4 ad=5.12 as=7.68 pd=18.56 ps=27.84 ; mirrors twice the excess sense current
XI1N XB G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=9.6 as=12.8 pd=33.84 ps=45.12 ; 60 ua, with xkon sets the turn-on threshold
XI2N CN XB VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28 ; source on vout, trips about 1 v above the xb rest level
XI2P CN XB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XI3P C CN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XI3N C CN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28

* compensation branches
* After a VOUTP2 half a VOUTN1 half may pass its clamp by only tens of millivolts. MN1 then turns on near
* the half's peak, and the current, mostly the tank capacitor's discharge, reverses within about 3 ns, so
* branch 1 trips at about 36 mV across MN1 at tt (about 100 mA): a strong half opens early and returns the
* rest of its current to the tank.
XSWB XB GATE KB VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XKB KB G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=3 ad=6.4 as=6.4 pd=22.56 ps=22.56 ; 30 ua, the common part of the early offset
XSW0 KB BR0 K0 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XK0A K0 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28 ; 20 ma/ns after the +2.2 v clamp, 15 ua
XK0B K0 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28
XK0C K0 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28
XSW1 KB BR1 K1 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XK1A K1 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28 ; 25 ua after the +1.1 v clamp, see above
XK1B K1 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28
XK1C K1 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28
XK1D K1 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28
XK1E K1 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28
XSW2 KB BR2 K2 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XK2A K2 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28 ; 23 ma/ns after a free half, 20 ua
XK2B K2 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28
XK2C K2 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28
XK2D K2 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28
XSW3 KB BR3 K3 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XK3A K3 G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.6 as=1.6 pd=6.28 ps=6.28 ; 14 ma/ns after a freewheel, 5 ua

* turn-on threshold
XGOP GOFF GATE VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XGON GOFF GATE VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XSWON XB GOFF KON VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XKON KON G VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=9.6 as=12.8 pd=33.84 ps=45.12 ; 60 ua, minimum overdrive while the switch is off

* polarity detector
XHSW HS EN VOUT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XHIGH H VAC HS VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XHB H PG VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
XHSET H EN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XH1P HB H VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XH1N HB H VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28 ; weak, h is at least vout low
XH2P VHB HB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XH2N VHB HB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* one turn-on per half
XS1P S1 GOFF VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XS2P SOFF C S1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XS1N SOFF GOFF VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XS2N SOFF C VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XR1P R1 VHB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.92 as=1.92 pd=7.28 ps=7.28
XR2P R2 C R1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.92 as=1.92 pd=7.28 ps=7.28
XR3P SETA ENB R2 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.92 as=1.92 pd=7.28 ps=7.28
XR1N SETA VHB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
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
XG1P DR1 ONB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
XG1N DR1 ONB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XG2P DR2 DR1 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=19.2 as=25.6 pd=63.84 ps=85.12
XG2N DR2 DR1 VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=12.8 as=12.8 pd=42.56 ps=42.56
XG3P GATE DR2 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=360 l=0.5 nf=36 ad=115.2 as=121.6 pd=383 ps=404.3 ; turn-on edge, 10 pf switch gate in about 0.5 ns
XG3N GATE DR2 SG3 SG3 sky130_fd_pr__nfet_g5v0d10v5 w=280 l=0.5 nf=28 ad=89.6 as=96 pd=297.9 ps=319.2 ; with xg3s as strong as 180 um alone

* pull-down opened while the power-on reset holds
* MN2's driver has HOLD here, MN1's has VDRVN. At the passive plateau the rails already power this stage,
* and XG3N would hold the gate at VDRVN against the passive keeper in pstage, which takes MN2's gate down
* with VAC. While HOLD is high, XG3S's gate sits on SG3, so XG3S is off whenever the gate is below VDRVN.
* XG3N, XG3S and XGHN share a p-well tied to SG3, so that no junction clamps the gate below VDRVN.
XG3S SG3 HOLDB VDRVN SG3 sky130_fd_pr__nfet_g5v0d10v5 w=560 l=0.5 nf=56 ad=179.2 as=185.6 pd=595.8 ps=617.1
XGHP HOLDB HOLD VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XGHN HOLDB HOLD SG3 SG3 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

.ends adiode_n
