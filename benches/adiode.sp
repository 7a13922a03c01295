* adiode: adiode_p driving MP1 and MP2 from tank-like current ramps, one run a branch
.include ../cells/adiode_p.spice
.include ../cells/lshift.spice
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6

* current slope at turn-off after each branch's state, A/s
.param slope0=20e6 slope1=17e6 slope2=23e6 slope3=14e6

* power switches
.param mp1_w=12000 mp1_nf=600 mp2_w=24000 mp2_nf=1200 switch_l=0.5

* tank current: rise, plateau, fall through zero at the selected branch's slope to the opposite peak
.param ipeak=0.465 tfall=45n
.param branch=0
.param slope={branch == 0 ? slope0 : branch == 1 ? slope1 : branch == 2 ? slope2 : slope3}
.param tstop={tfall + ipeak / min(min(slope0, slope1), min(slope2, slope3)) + 20n}
.csparam tstop={tstop}

* rails for a run by hand; each corner sets its own
.param vrail=2.2 vdd=1.8

* a pmos switch with even nf: every diffusion strip 0.64 um wide, sources at both ends
.subckt pswitch D G S B w=12000 nf=600
XM D G S B sky130_fd_pr__pfet_g5v0d10v5 w={w} l={switch_l} nf={nf}
+ ad={nf / 2 * w / nf * 0.64} as={(nf / 2 + 1) * w / nf * 0.64}
+ pd={nf / 2 * 2 * (w / nf + 0.64)} ps={(nf / 2 + 1) * 2 * (w / nf + 0.64)}
.ends pswitch

* tank of 3.32 nF charged by the coil current, resting at -1 V before the half
.subckt tank VAC
ICOIL 0 VAC pwl(0 0 20n 0 21n {ipeak} {tfall} {ipeak} {tfall + 2 * ipeak / slope} {-ipeak})
CTANK VAC 0 3.32n
RBLEED VAC REST 10k
VREST REST 0 -1
.ends tank

* rails and bias
VDRVP VDRVP 0 {vrail}
VDRVN VDRVN 0 {-vrail}
VOUTP2 VOUTP2 0 {vrail / 2}
IBIAS VDRVP NB 10u
XBIAS NB NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28

* enable from the logic through its level shifter, and the selected branch set before it
VDD VDD 0 {vdd}
VEN ENS 0 pwl(0 0 1n 0 1.3n {vdd})
REN ENS ENL 2k
XLS ENL VDD VDRVP VDRVN 0 VDRVN VDRVN EN lshift
VBR0 BR0S 0 pwl(0 {-vrail} 2n {-vrail} 4n {(2 * (branch == 0) - 1) * vrail})
RBR0 BR0S BR0 3k
VBR1 BR1S 0 pwl(0 {-vrail} 2n {-vrail} 4n {(2 * (branch == 1) - 1) * vrail})
RBR1 BR1S BR1 3k
VBR2 BR2S 0 pwl(0 {-vrail} 2n {-vrail} 4n {(2 * (branch == 2) - 1) * vrail})
RBR2 BR2S BR2 3k
VBR3 BR3S 0 pwl(0 {-vrail} 2n {-vrail} 4n {(2 * (branch == 3) - 1) * vrail})
RBR3 BR3S BR3 3k

* mp1 on VOUTP1, which is VDRVP here
XT1 VAC1 tank
XM1 VAC1 GATE1 SRC1 VDRVP pswitch w={mp1_w} nf={mp1_nf}
VSW1 VDRVP SRC1 0
XA1 VAC1 VDRVP VDRVP VDRVN NB EN BR0 BR1 BR2 BR3 GATE1 VDRVP adiode_p

* mp2 on VOUTP2
XT2 VAC2 tank
XM2 VAC2 GATE2 SRC2 WP1 pswitch w={mp2_w} nf={mp2_nf}
VSW2 VOUTP2 SRC2 0
RWG2 WP1 VGH2 0.95
XA2 VAC2 VOUTP2 VDRVP VDRVN NB EN BR0 BR1 BR2 BR3 GATE2 VGH2 adiode_p

* MP1's well as in the power stage, with MP2's holder
* MP1 is left out, because the tank capacitor stands for every drain on VAC and MP1's junctions would
* only add to the well's capacitance.
XMW1A VAC2 VDRVP WP1 WP1 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=38.4 as=51.2 pd=124 ps=165
XMW1B VDRVP VAC2 WP1 WP1 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=38.4 as=51.2 pd=124 ps=165
XCW1 WP1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=83
XCW2 WP1 0 sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=82
XJW1 0 WP1 sky130_fd_pr__diode_pw2nd_05v5 area=60000 perim=1300
XHP2 GATE2 0 WP1 WP1 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1 ad=0.32 as=0.32 pd=2.28 ps=2.28

.control
save v(vdrvp) v(vdrvn) v(voutp2) v(vac1) v(gate1) i(vsw1) v(vac2) v(gate2) i(vsw2) v(wp1)
set wr_singlescale
set wr_vecnames
foreach run 0 1 2 3
  alterparam branch = $run
  reset
  tran 0.1n $&tstop 0 0.5n
  wrdata adiode_br$run v(vdrvp) v(vdrvn) v(voutp2) v(vac1) v(gate1) i(vsw1) v(vac2) v(gate2) i(vsw2) v(wp1)
  destroy all
end
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
