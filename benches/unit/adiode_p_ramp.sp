adiode_p turn-on ramp and turn-off slope testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/adiode_p.spice
.temp 27
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

* rails and bias
VDRVP VDRVP 0 2.2
VDRVN VDRVN 0 -2.2
VOUTP2 VOUTP2 0 1.1
IBIAS VDRVP NB 10u
XBIAS NB NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28

* level-shifter outputs
VENS ENS 0 pwl(0 -2.2 5n -2.2 7n 2.2)
REN ENS EN 3k
VBR0S BR0S 0 dc 2.2
VBR1S BR1S 0 dc -2.2
VBR2S BR2S 0 dc -2.2
VBR3S BR3S 0 dc -2.2
RBR0 BR0S BR0 3k
RBR1 BR1S BR1 3k
RBR2 BR2S BR2 3k
RBR3 BR3S BR3 3k

* mp1 tank, switch and comparator
ICOIL1 0 VAC1 pwl(0 0 20n 0 21n 0.465 45n 0.465 73.25n -0.1)
CTANK1 VAC1 0 3.32n
RBLEED1 VAC1 VREST 10k
VREST VREST 0 -1
VSW1 VDRVP SRC1 0
XMP1 VAC1 GATE1 SRC1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=12000 l=0.5 nf=600 ad=4262 as=4288 pd=14290 ps=14314
VQP1 VDRVP QP1 0
VQN1 QN1 VDRVN 0
XADP1 VAC1 QP1 QP1 QN1 NB EN BR0 BR1 BR2 BR3 GATE1 QP1 adiode_p

* mp1 reference with its gate held on
ICOILR1 0 VACR1 pwl(0 0 20n 0 21n 0.465 45n 0.465 73.25n -0.1)
CTANKR1 VACR1 0 3.32n
VSWR1 VDRVP SRCR1 0
XMPR1 VACR1 VDRVN SRCR1 VDRVP sky130_fd_pr__pfet_g5v0d10v5 w=12000 l=0.5 nf=600 ad=4262 as=4288 pd=14290 ps=14314

* mp2 tank, switch and comparator
ICOIL2 0 VAC2 pwl(0 0 20n 0 21n 0.465 45n 0.465 73.25n -0.1)
CTANK2 VAC2 0 3.32n
RBLEED2 VAC2 VREST 10k
VSW2 VOUTP2 SRC2 0
XMP2 VAC2 GATE2 SRC2 VOUTP2 sky130_fd_pr__pfet_g5v0d10v5 w=8000 l=0.5 nf=400 ad=2847 as=2858 pd=9587 ps=9599
VQP2 VDRVP QP2 0
VQN2 QN2 VDRVN 0
XADP2 VAC2 VOUTP2 QP2 QN2 NB EN BR0 BR1 BR2 BR3 GATE2 QP2 adiode_p

* mp2 reference
ICOILR2 0 VACR2 pwl(0 0 20n 0 21n 0.465 45n 0.465 73.25n -0.1)
CTANKR2 VACR2 0 3.32n
VSWR2 VOUTP2 SRCR2 0
XMPR2 VACR2 VDRVN SRCR2 VOUTP2 sky130_fd_pr__pfet_g5v0d10v5 w=8000 l=0.5 nf=400 ad=2847 as=2858 pd=9587 ps=9599

.control
let peaks = vector(3)
let peaks[0] = 0.04
let peaks[1] = 0.06
let peaks[2] = 0.1
let step = 0
let slopes = vector(4)
let slopes[0] = 20e6
let slopes[1] = 17e6
let slopes[2] = 23e6
let slopes[3] = 14e6
let k = 0
while k < 4
  alter VBR0S dc = -2.2
  alter VBR1S dc = -2.2
  alter VBR2S dc = -2.2
  alter VBR3S dc = -2.2
  if k = 0
    alter VBR0S dc = 2.2
  end
  if k = 1
    alter VBR1S dc = 2.2
  end
  if k = 2
    alter VBR2S dc = 2.2
  end
  if k = 3
    alter VBR3S dc = 2.2
  end
  let s = slopes[k]
  let tend = 45e-9 + 0.565 / s
  alter @ICOIL1[pwl] = [ 0 0 20e-9 0 21e-9 0.465 45e-9 0.465 $&tend -0.1 ]
  alter @ICOILR1[pwl] = [ 0 0 20e-9 0 21e-9 0.465 45e-9 0.465 $&tend -0.1 ]
  alter @ICOIL2[pwl] = [ 0 0 20e-9 0 21e-9 0.465 45e-9 0.465 $&tend -0.1 ]
  alter @ICOILR2[pwl] = [ 0 0 20e-9 0 21e-9 0.465 45e-9 0.465 $&tend -0.1 ]
  tran 20p 160n

* crossings and edges
  let d1 = v(VAC1) - v(VDRVP)
  let d2 = v(VAC2) - v(VOUTP2)
  meas tran tc1 when d1=0 rise=1
  meas tran tg1 when v(GATE1)=0 fall=1
  meas tran tz1 when i(VSWR1)=0 cross=1 td=30n
  meas tran tf1 when v(GATE1)=0 rise=1
  meas tran tc2 when d2=0 rise=1
  meas tran tg2 when v(GATE2)=0 fall=1
  meas tran tz2 when i(VSWR2)=0 cross=1 td=30n
  meas tran tf2 when v(GATE2)=0 rise=1
  meas tran vpk1 max d1 from=40n to=50n
  meas tran vpk2 max d2 from=30n to=45n
  let ton1 = (tg1 - tc1) * 1e9
  let toff1 = (tf1 - tz1) * 1e9
  let ton2 = (tg2 - tc2) * 1e9
  let toff2 = (tf2 - tz2) * 1e9
  let over1 = vpk1 * 1e3
  let over2 = vpk2 * 1e3

* reverse charge and turn-on count
  let rev1 = i(VSW1) * (i(VSW1) gt 0)
  let rev2 = i(VSW2) * (i(VSW2) gt 0)
  meas tran qr1 integ rev1 from=40n to=160n
  meas tran qr2 integ rev2 from=30n to=160n
  let qrev1 = qr1 * 1e12
  let qrev2 = qr2 * 1e12
  let n = length(time)
  let on1 = v(GATE1) lt 0
  let on2 = v(GATE2) lt 0
  let e1 = on1[1,n-1] - on1[0,n-2]
  let e2 = on2[1,n-1] - on2[0,n-2]
  let count1 = mean(e1 gt 0.5) * (n - 1)
  let count2 = mean(e2 gt 0.5) * (n - 1)

  echo "mp1_turn_on_ns_br$&k = $&ton1"
  echo "mp1_overshoot_mv_br$&k = $&over1"
  echo "mp1_turn_off_ns_br$&k = $&toff1"
  echo "mp1_reverse_pc_br$&k = $&qrev1"
  echo "mp1_turn_ons_br$&k = $&count1"
  echo "mp2_turn_on_ns_br$&k = $&ton2"
  echo "mp2_overshoot_mv_br$&k = $&over2"
  echo "mp2_turn_off_ns_br$&k = $&toff2"
  echo "mp2_reverse_pc_br$&k = $&qrev2"
  echo "mp2_turn_ons_br$&k = $&count2"

* quiescent current, en low then armed with vac low
  if k = 0
    meas tran iqlo1 avg i(VQN1) from=1n to=4n
    meas tran iqhi1 avg i(VQN1) from=14n to=19n
    meas tran iqlo2 avg i(VQN2) from=1n to=4n
    meas tran iqhi2 avg i(VQN2) from=14n to=19n
    let a = iqlo1 * 1e6
    let b = iqhi1 * 1e6
    let c = iqlo2 * 1e6
    let d = iqhi2 * 1e6
    echo "mp1_quiescent_ua_en_low = $&a"
    echo "mp1_quiescent_ua_en_high = $&b"
    echo "mp2_quiescent_ua_en_low = $&c"
    echo "mp2_quiescent_ua_en_high = $&d"
  end
  let k = k + 1
end

* halves that peak just past the clamp must not conduct
alter VBR0S dc = 2.2
alter VBR1S dc = -2.2
alter VBR2S dc = -2.2
alter VBR3S dc = -2.2
while step < 3
  let tdec = 20.5e-9 + (2.2 + peaks[step] - 1.628 + 1) * 3.32e-9 / 0.465
  let tend = tdec + 0.565 / 20e6
  alter @ICOIL1[pwl] = [ 0 0 20e-9 0 21e-9 0.465 $&tdec 0.465 $&tend -0.1 ]
  tran 20p 90n
  let d1 = v(VAC1) - v(VDRVP)
  meas tran vpk max d1 from=20n to=90n
  meas tran gmin min v(GATE1) from=20n to=90n
  let pk = vpk * 1e3
  let conducted = gmin lt 0
  echo "mp1_marginal_peak_mv_$&step = $&pk"
  echo "mp1_marginal_turned_on_$&step = $&conducted"
  let step = step + 1
end
.endc
.end
