.subckt bias IBIAS VDRVN NB

* unit reference, 10 uA
XMD IBIAS IBIAS VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28 ; gm/id 9, 1.4 V of headroom to GND

* filtered copy for the blocks
XRF IBIAS NB VDRVN sky130_fd_pr__res_high_po_0p35 l=35 ; 100 kohm
XMC VDRVN NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 nf=1 ad=12.8 as=12.8 pd=41.28 ps=41.28 ; 2 pF, corner near 1 MHz against switching kicks on NB
.ends bias
