.subckt oxdrv ZP ZN OXP OXN OV VDRVP VDRVN GOX QP QN HOLD

* overvoltage taken at a crossing
* Closing MOX at once would short the tank capacitor from up to 2.8 V. Each latch passes OV during the
* half before the crossing it acts at, so MOX closes at the next zero crossing. Each latch output is
* also gated by OV, so an undecided latch at low rails never closes MOX, and each latch holds
* through its gated output, so an overvoltage that ends clears it: one that returns later in
* the same half waits for the next crossing too.
* QP and QN also disarm the active diodes of the half in which MOX closes (level shifters' OFF),
* so no switch is turned off while it conducts and MOX never closes beside a conducting diode.
XPV OVB OV VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XNV OVB OV VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XTP1 MP ZP OV VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XTP2 MP ZN OV VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XPIP BP MP VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XNIP BP MP VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XTP3 MP ZN QP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28 ; held through QP = MP and OV, so the latch clears when OV falls
XTP4 MP ZP QP VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
XPOP QP BP R3 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XPOQ R3 OVB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNOP QP BP VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XNOQ QP OVB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XTN1 MN ZN OV VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XTN2 MN ZP OV VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XPIN BN MN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XNIN BN MN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XTN3 MN ZP QN VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28 ; held through QN, cleared when OV falls
XTN4 MN ZN QN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
XPON QN BN R4 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XPOR R4 OVB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNON QN BN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XNOR QN OVB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* armed by the sequencer or by overvoltage
XPO1 R1 OXP VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XPO2 RP QP R1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNO1 RP OXP VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XNO2 RP QP VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XPSP OP RP VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XNSP OP RP VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XPO3 R2 OXN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XPO4 RN QN R2 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNO3 RN OXN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XNO4 RN QN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XPSN ON RN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XNSN ON RN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* armed crossing, AOI22 low when MOX must close
XPA1 M1 OP VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
XPA2 M1 ZP VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
XPA3 N1 ON M1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
XPA4 N1 ZN M1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
XNA1 N1 OP S1 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNA2 S1 ZP VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNA3 N1 ON S2 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNA4 S2 ZN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28

* taper into the 40 mm gate of MOX, about 50 pF
XPG G N1 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=9.28 ps=18.56
XNG G N1 VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XP1 B1 G VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=5.12 as=10.24 pd=17.28 ps=34.56
XN1 B1 G VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XP2 B2 B1 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=25.6 as=38.4 pd=82.56 ps=123.84
XN2 B2 B1 VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=12.8 as=25.6 pd=41.28 ps=82.56
XP3 B3 B2 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1600 l=0.5 nf=80 ad=512 as=524.8 pd=1651.2 ps=1692.5
XN3 B3 B2 VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=256 as=268.8 pd=825.6 ps=866.9
XP4 GOX B3 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8000 l=0.5 nf=400 ad=2560 as=2572.8 pd=8256 ps=8297.3
XN4 GOX B3 SN4 SN4 sky130_fd_pr__nfet_g5v0d10v5 w=4000 l=0.5 nf=200 ad=1280 as=1292.8 pd=4128 ps=4169.3

* pull-down opened while the power-on reset holds
* At the passive plateau the rails already power this stage, and XN4 would hold GOX at VDRVN against
* the passive keeper in pstage, which takes GOX down with VAC. While HOLD is high, XNS's gate sits on
* SN4, so XNS is off while GOX is below VDRVN and only keeps GOX within a threshold above it. XN4, XNS
* and XNH share a p-well tied to SN4, so that no junction clamps GOX below VDRVN.
XNS SN4 HOLDB VDRVN SN4 sky130_fd_pr__nfet_g5v0d10v5 w=8000 l=0.5 nf=400 ad=2560 as=2572.8 pd=8256 ps=8297.3 ; twice XN4, in series
XPH HOLDB HOLD VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=12.8 as=19.2 pd=42.56 ps=63.84
XNH HOLDB HOLD SN4 SN4 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
.ends oxdrv
