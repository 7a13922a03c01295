.subckt pstage VAC GND SOX VOUTP1 VOUTP2 VOUTN1 VSTO PW GP1 GP2 GN1 GN2 GOX WP1

* positive switches
XMP1 VAC GP1 VOUTP1 WP1 sky130_fd_pr__pfet_g5v0d10v5 w=12000 l=0.5 nf=600 ad=3840 as=3852.8 pd=12384 ps=12425.3 ; 0.5 ohm at 4.4 V, conduction and gate charge near equal
XMP2 VAC GP2 VOUTP2 WP1 sky130_fd_pr__pfet_g5v0d10v5 w=24000 l=0.5 nf=1200 ad=7680 as=7692.8 pd=24768 ps=24809.3 ; 3.3 V of drive and the most charge, at the optimum of conduction and gate charge

* dynamic body bias
* MP2 shares MP1's well, max(VAC, VOUTP1). Its own well at max(VAC, VOUTP2) floated through every
* MP2 turn-on and stalled the simulator, and the shared well never forward-biases MP2's junctions.
XMW1A VAC VOUTP1 WP1 WP1 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=38.4 as=51.2 pd=124 ps=165 ; well follows VAC above VOUTP1
XMW1B VOUTP1 VAC WP1 WP1 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=38.4 as=51.2 pd=124 ps=165

* well reservoir for MP2's turn-off
* MP2's driver charges its gate from this well (about 130 pC) while VAC sits near VOUTP2, where XMW1B
* has about 1.1 V of drive and is no help at any width. 300 pF holds the droop to 0.2 to 0.35 V. The
* two MIM layers are stacked over one footprint of about 75,000 um2.
XCW1 WP1 GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=83
XCW2 WP1 GND sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=82

* well junctions to the substrate
* The kit's ps2dn model stalled the simulator on this node, so the pw2nd junction stands for the n-well.
XJW1 GND WP1 sky130_fd_pr__diode_pw2nd_05v5 area=60000 perim=1300 ; n-well under MP1 and MP2

* negative switches and freewheel
* The p-well (PW) is tied to VOUTN1 at the top level and sits in a deep n-well tied to GND. With the
* deep n-well on VOUTP1 the parasitic NPN of the VAC drains (beta about 39) pulled VOUTP1 below GND
* while the NMOS bodies charged VOUTN1 at start-up.
XMN1 VAC GN1 VOUTN1 PW sky130_fd_pr__nfet_g5v0d10v5 w=5000 l=0.5 nf=250 ad=1600 as=1612.8 pd=5160 ps=5201.3 ; 0.4 ohm at 4.4 V
XMN2 VAC GN2 VSTO PW sky130_fd_pr__nfet_g5v0d10v5 w=4000 l=0.5 nf=200 ad=1280 as=1292.8 pd=4128 ps=4169.3 ; rare halves, same peak current as MN1
XMOX VAC GOX SOX PW sky130_fd_pr__nfet_g5v0d10v5 w=40000 l=0.5 nf=2000 ad=12800 as=12812.8 pd=41280 ps=41321.3 ; 0.08 to 0.13 ohm over corners, under the coil's 0.236 ohm

* off-level holders
* Each gate is pulled to its off level by a long device that is on as soon as the rails part, so every switch
* is a diode before the drivers have a supply. MP2 is held at MP1's well so that it stays off in the passive phase.
XHP1 GP1 GND VOUTP1 VOUTP1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28 ; about 1 uA against the driver
XHP2 GP2 GND WP1 WP1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
XHN1 GN1 GND VOUTN1 PW sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
XHN2 GN2 GND VOUTN1 PW sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28
XHOX GOX GND VOUTN1 PW sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28

* passive keepers of MN2 and MOX
* A gate held at VOUTN1 lets its switch conduct whenever VAC falls a threshold below VOUTN1, so in the
* passive phase MOX would short the negative halves to GND and MN2 would pull VSTO below VOUTN1. Each
* keeper pulls its gate down to VAC while VAC is below VOUTN1, and is off whenever VAC is above it, so it
* never meets a driver that turns its switch on. The keepers share the switches' p-well: their gate-side
* junctions clamp a gate about as far below VOUTN1 as the drains clamp VAC, which keeps MOX and MN2 off.
* A p-well of their own, switched to min(VAC, VOUTN1), floated at every crossing and more than doubled
* the simulator's time points.
XKOX GOX VOUTN1 VAC PW sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=128 as=140.8 pd=412.8 ps=454.1 ; 40 mm gate within 0.1 V of VAC at 0.13 V/ns
XKN2 GN2 VOUTN1 VAC PW sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=38.4 as=51.2 pd=124 ps=165
.ends pstage
