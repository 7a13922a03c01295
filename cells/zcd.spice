.subckt zcd VAC GND VDRVP VDRVN VDD NB ZP ZN ZS

* tail, eight bias units
XMT1 TAIL NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XMT2 TAIL NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XMT3 TAIL NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XMT4 TAIL NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XMT5 TAIL NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XMT6 TAIL NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XMT7 TAIL NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XMT8 TAIL NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28

* input pair at GND common mode
XMI1 D1 VAC TAIL VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=5.12 as=10.24 pd=17.28 ps=34.56 ; gm/id 10 at 40 uA, small gate load for speed
XMI2 D2 GND TAIL VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=5.12 as=10.24 pd=17.28 ps=34.56

* mirror load
XML1 D1 D1 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=3.84 as=3.84 pd=13.28 ps=13.28 ; mirror pole above 300 MHz
XML2 D2 D1 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=3.84 as=3.84 pd=13.28 ps=13.28

* gain stage, high when VAC is negative
XMG1 G D2 VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=3.2 as=6.4 pd=11.28 ps=22.56
XMG2 G NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=4 ad=3.84 as=6.4 pd=13.28 ps=22.56 ; 40 uA sink

* driver-domain outputs
XPB1 H G VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNB1 H G VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XPB2 ZN H VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XNB2 ZN H VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XPB3 ZP ZN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XNB3 ZP ZN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28

* fallback without IBIAS
* With IBIAS absent NB rests at VDRVN and neither the tail nor the gain-stage sink conducts, so the
* overvoltage latches of oxdrv would never see a crossing. NBX rises when NB is absent and switches
* resistor loads in their place, which keeps the detector alive from the rails alone.
XFS NBX NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28 ; on from NB near 1.1 V
XFP1 NBX GND FP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28 ; two in series, about 0.3 uA with IBIAS present
XFP2 FP GND VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
XFT TAIL NBX FT VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XRFT FT VDRVN VDRVN sky130_fd_pr__res_high_po_0p35 l=25 ; near 40 uA with the inputs at GND
XFG G NBX FG VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XRFG FG VDRVN VDRVN sky130_fd_pr__res_high_po_0p35 l=50

* down-shifted copy for the sequencer
* The NMOS sits in a p-well on GND, so a driver-domain high of 2.2 V turns it fully on.
XPS ZS ZN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNS ZS ZN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
.ends zcd
