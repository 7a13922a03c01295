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
+ zs below_p1 below_p2 below_n1 below_sto above_p1 above_p2 above_n1 above_sto por_n
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 atdrive atlevel rectifier
Ratest atest 0 1meg

* sequencer
.param rst_time=100n
Vrst rstsrc 0 pwl(0 0 {rst_time} 0 {rst_time+2n} {vdd})
Rrst rstsrc rst_n 1k
* tm_code drives the TM pins; the sequencer ignores it while RST_N is high
.param tm_code=0
Vtm0 tm0 0 {vdd*(floor(tm_code/1)-2*floor(tm_code/2))}
Vtm1 tm1 0 {vdd*(floor(tm_code/2)-2*floor(tm_code/4))}
Vtm2 tm2 0 {vdd*(floor(tm_code/4)-2*floor(tm_code/8))}
Vtm3 tm3 0 {vdd*(floor(tm_code/8)-2*floor(tm_code/16))}
Vtm4 tm4 0 {vdd*(floor(tm_code/16)-2*floor(tm_code/32))}
.include sequencer.inc

* parasitic NPN of the VAC n+ diffusions (MN1, MN2 and MOX drains, 15680 um2), p-well base, deep n-well on GND
Vnpnc 0 npnc 0
Vnpnb voutn1 npnb 0
Xnpn npnc npnb vac 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=15680
