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

* blanked first stage
* With MOX closed VAC is the coil current times MOX's resistance, and a current that touches zero gives
* a second crossing within tens of ns. The first stage is a clocked inverter that is shut for a blanking
* time after every edge of ZN, and a weak keeper holds H meanwhile.
XPB1 HP G VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XPE1 H ENB HP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XNE1 H EN HN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XNB1 HN G VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.56 as=2.56 pd=9.28 ps=9.28
XPK H ZN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28 ; keeper, overdriven by the stage
XNK H ZN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28

* blanking time
* Each edge of ZN fills a MIM capacitor to VDRVP through one of two PMOS stacks, for as long as ZN (or
* ZP) and its copy two slow inverters later disagree. One bias unit then empties it, and the stage opens again
* once it falls below the sense inverter's threshold, a little above VDRVN, so the time follows IBIAS
* and the capacitor rather than a poly resistor. The capacitor starts full after every edge, so the time
* does not depend on the previous half, and without edges the stage stays open.
XPQ1 QB ZN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28 ; about 2 ns a stage
XNQ1 QB ZN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
XPQ2 Q QB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XNQ2 Q QB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
XPQ3 QPB ZP VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XNQ3 QPB ZP VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
XPQ4 QP QPB VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28
XNQ4 QP QPB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
XPR1 RD ZP R1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28 ; zn rose, q still low
XPR2 R1 Q VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XPF1 RD ZN F1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28 ; zn fell, qp still low
XPF2 F1 QP VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.56 as=5.12 pd=8.64 ps=17.28
XCD RD VDRVN sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; about 75 fF, near 40 to 50 ns over the corners
XNSINK RD NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28 ; one bias unit, 5 ua
XNSINKX RD NBX VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28 ; without IBIAS, so the stage still opens
XPD1 EN RD VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28 ; weak, puts the threshold near an nmos threshold
XND1 EN RD VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XPD2 ENB EN VDRVP VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28
XND2 ENB EN VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.64 as=0.64 pd=3.28 ps=3.28

* driver-domain outputs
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
