* whole-rectifier bench around the IP: link, sources, ammeters, sequencer
.include ../cells/pstage.spice
.include ../cells/adiode_p.spice
.include ../cells/adiode_n.spice
.include ../cells/zcd.spice
.include ../cells/oxdrv.spice
.include ../cells/ovp.spice
.include ../cells/lshift.spice
.include ../cells/ocmp.spice
.include ../cells/odiv.spice
.include ../cells/bias.spice
.include ../cells/atest.spice
.include ../cells/por.spice
.include ../cells/rectifier.spice
.include tx.inc

* link and tank
Xtx tank 0 cold txlink
Vcoil cold 0 0
Vsense tank vac 0

* supplies and references from the bench
* early = 0 holds VDD and IBIAS off until t_supply, then ramps them in over 1 us
.param early=1 t_supply=0
Vvdd vdd 0 pwl(0 {vdd*early} {t_supply+1n} {vdd*early} {t_supply+1u} {vdd})
Vref ref 0 1.2
Ibias 0 biasin pwl(0 {10u*early} {t_supply+1n} {10u*early} {t_supply+1u} 10u)
Vbias biasin bias 0

* outputs through ammeters
Vpinp1 pinp1 voutp1 0
Vpinp2 pinp2 voutp2 0
Vpinn1 pinn1 voutn1 0
Vpinsto pinsto vsto 0
Vdrvp voutp1 drvp 0
Vdrvn voutn1 drvn 0

Xdut vac 0 pinp1 pinp2 pinn1 pinsto drvp drvn vdd ref bias atest
+ en_p1 en_p2 en_n1 en_n2 brp0 brp1 brp2 brp3 brn0 brn1 brn2 brn3 oxp oxn
+ zs below_p1 below_p2 below_n1 below_sto above_p1 above_p2 above_n1 above_sto por_n rectifier
Ratest atest 0 1meg

* sequencer, Icarus through d_cosim
.param rst_time=100n
Vrst rstsrc 0 pwl(0 0 {rst_time} 0 {rst_time+2n} {vdd})
Rrst rstsrc rst_n 1k
Vtm tm 0 0
abridge [por_n tm tm tm tm tm above_sto above_n1 above_p2 above_p1 below_sto below_n1 below_p2 below_p1 zs rst_n]
+ [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tologic
* thresholds apart, so that a logic input held near mid-rail cannot toggle the event loop forever
.model tologic adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=50p fall_delay=50p)
acore [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"] delay=300p
aout [q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [s_oxn s_oxp s_brn3 s_brn2 s_brn1 s_brn0 s_brp3 s_brp2 s_brp1 s_brp0 s_en_n2 s_en_n1 s_en_p2 s_en_p1] tovolts
.model tovolts dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p)

* flop output resistance into the buffers
Rq0 s_en_p1 en_p1 1k
Rq1 s_en_p2 en_p2 1k
Rq2 s_en_n1 en_n1 1k
Rq3 s_en_n2 en_n2 1k
Rq4 s_brp0 brp0 1k
Rq5 s_brp1 brp1 1k
Rq6 s_brp2 brp2 1k
Rq7 s_brp3 brp3 1k
Rq8 s_brn0 brn0 1k
Rq9 s_brn1 brn1 1k
Rq10 s_brn2 brn2 1k
Rq11 s_brn3 brn3 1k
Rq12 s_oxp oxp 1k
Rq13 s_oxn oxn 1k

* parasitic NPN of the VAC n+ diffusions (MN1, MN2 and MOX drains, 6080 um2), p-well base, deep n-well on GND
Vnpnc 0 npnc 0
Vnpnb voutn1 npnb 0
Xnpn npnc npnb vac 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=6080
