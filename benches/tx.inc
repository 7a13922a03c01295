* transmitter, link and receive tank
* The receive coil and its tank capacitor are off-chip, between VAC and GND. COLD is the coil's cold end, brought
* out so that the bench can read the coil current through an ammeter to GND.
.param tx_amp=2.2 tx_gain=1.0 f0=6.78e6
.param w0={2*3.14159265358979*f0}
.param ltx=1.137e-6 lrx=166e-9
* the switches add about 62 pF at VAC, taken off the tank capacitor
* The 40 mm MOX and the passive keepers add 15 pF to the 10 mm MOX's figure (pstage alone, every switch
* off, VAC at 0 V, 14 to 16 pF over corners).
.param ctx={1/(w0*w0*ltx)} crx={1/(w0*w0*lrx)-62e-12}

.subckt txlink VAC GND COLD
Vtx drive GND sin(0 {tx_amp*tx_gain} {f0})
Rsource drive tune 2
Ctune tune coil {ctx}
Ltx coil txloss {ltx}
Rtx txloss GND {w0*ltx/100}
Lrx VAC rxloss {lrx}
Rrx rxloss COLD {w0*lrx/30}
Ktx Ltx Lrx 0.15
Ctank VAC GND {crx}
.ends txlink
