.subckt por VDRVP VDRVN VDD GND HOLD PORN

* rail span detector
* The span trips the detector at one PMOS diode and one NMOS threshold, 1.9 to 2.4 V over corners, under the
* passive plateau, which is 2.65 V at slow_cold. Released, the lower resistor opens and the level falls 0.1 V.
XD1 X X VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
XR1 X R VDRVN sky130_fd_pr__res_high_po_0p35 l=2100 ; 6 Mohm, 0.5 uA at 4.4 V
XR2 R VDRVN VDRVN sky130_fd_pr__res_high_po_0p35 l=900
XRS R HOLD VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28 ; shorts XR2 while holding
XLY Y X VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28 ; mirrors the string current as the load
XNY Y X VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28

* hold, high while the span is short
XP1 YB Y VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XN1 YB Y VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XP2 HOLD YB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28 ; fourteen shifter inputs
XN2 HOLD YB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28

* logic rail detector, one NMOS threshold on 0.74 of VDD, 1.24 to 1.44 V over corners
* The load is a copy of the span string's current from VDRVP, so the level does not move with VDD itself.
XRV1 VDD V GND sky130_fd_pr__res_high_po_0p35 l=260
XRV2 V GND GND sky130_fd_pr__res_high_po_0p35 l=740 ; 2.9 Mohm in all, 0.6 uA from VDD
XLD D X VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
XND D V GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28 ; p-well on GND

* release on the logic rail, both detectors valid
* YB is a driver-domain level that the NMOS reads against GND, against a weak load, so a span too short
* to lift VDRVP a threshold above GND never reads as valid.
XPN NA GND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28 ; weak, so a short span never reads as valid
XNN NA YB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XPA A NA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XNA A NA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XPB B D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XNB B D GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XPC1 C A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XPC2 C B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XNC1 C A M GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XNC2 M B GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XPO PORN C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XNO PORN C GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
.ends por
