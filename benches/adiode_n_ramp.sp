* adiode_n: turn-on and turn-off of MN1 and MN2 on tank ramps at each branch's slope
.include ../cells/adiode_n.spice
.include ../cells/lshift.spice
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

* rails and bias
VDRVP VDRVP 0 2.2
VDRVN VDRVN 0 -2.2
VSTO VSTO 0 -1.8
IBIAS VDRVP NB 10u
XBIAS NB NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28

* enable from the logic through its level shifter, branch selects as shifter outputs
VDD VDD 0 {vdd}
VENS ENS 0 pwl(0 0 4n 0 4.3n {vdd})
REN ENS ENL 2k
XLS ENL VDD VDRVP VDRVN 0 VDRVN VDRVN EN lshift
VBR0S BR0S 0 dc 2.2
VBR1S BR1S 0 dc -2.2
VBR2S BR2S 0 dc -2.2
VBR3S BR3S 0 dc -2.2
RBR0 BR0S BR0 3k
RBR1 BR1S BR1 3k
RBR2 BR2S BR2 3k
RBR3 BR3S BR3 3k

* mn1 tank, switch and comparator
ICOIL1 VAC1 0 pwl(0 0 20n 0 21n 0.465 45n 0.465 73.25n -0.1)
CTANK1 VAC1 0 3.32n
RBLEED1 VAC1 VREST 10k
VREST VREST 0 1
VSW1 VDRVN SRC1 0
XMN1 VAC1 GATE1 SRC1 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=5000 l=0.5 nf=250 ad=1773 as=1786 pd=5954 ps=5978
VQP1 VDRVP QP1 0
VQN1 QN1 VDRVN 0
XADN1 VAC1 QN1 QP1 QN1 NB EN BR0 BR1 BR2 BR3 GATE1 QN1 adiode_n

* mn1 reference with its gate held on
ICOILR1 VACR1 0 pwl(0 0 20n 0 21n 0.465 45n 0.465 73.25n -0.1)
CTANKR1 VACR1 0 3.32n
VSWR1 VDRVN SRCR1 0
XMNR1 VACR1 VDRVP SRCR1 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=5000 l=0.5 nf=250 ad=1773 as=1786 pd=5954 ps=5978

* mn2 tank, switch and comparator
ICOIL2 VAC2 0 pwl(0 0 20n 0 21n 0.465 45n 0.465 73.25n -0.1)
CTANK2 VAC2 0 3.32n
RBLEED2 VAC2 VREST 10k
VSW2 VSTO SRC2 0
XMN2 VAC2 GATE2 SRC2 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4000 l=0.5 nf=200 ad=1421 as=1428 pd=4810 ps=4829
VQP2 VDRVP QP2 0
VQN2 QN2 VDRVN 0
XADN2 VAC2 VSTO QP2 QN2 NB EN BR0 BR1 BR2 BR3 GATE2 QN2 adiode_n

* mn2 reference
ICOILR2 VACR2 0 pwl(0 0 20n 0 21n 0.465 45n 0.465 73.25n -0.1)
CTANKR2 VACR2 0 3.32n
VSWR2 VSTO SRCR2 0
XMNR2 VACR2 VDRVP SRCR2 VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=4000 l=0.5 nf=200 ad=1421 as=1428 pd=4810 ps=4829

.control
let worst_on = 0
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
  let d1 = v(VAC1) - v(VDRVN)
  let d2 = v(VAC2) - v(VSTO)
  meas tran tc1 when d1=0 fall=1
  meas tran tg1 when v(GATE1)=0 rise=1
  meas tran tz1 when i(VSWR1)=0 cross=1 td=30n
  meas tran tf1 when v(GATE1)=0 fall=1
  meas tran tc2 when d2=0 fall=1
  meas tran tg2 when v(GATE2)=0 rise=1
  meas tran tz2 when i(VSWR2)=0 cross=1 td=30n
  meas tran tf2 when v(GATE2)=0 fall=1
  meas tran vpk1 min d1 from=40n to=50n
  meas tran vpk2 min d2 from=30n to=45n
  let ton1 = (tg1 - tc1) * 1e9
  let toff1 = (tf1 - tz1) * 1e9
  let ton2 = (tg2 - tc2) * 1e9
  let toff2 = (tf2 - tz2) * 1e9
  let over1 = -vpk1 * 1e3
  let over2 = -vpk2 * 1e3

* reverse charge and turn-on count
  let rev1 = -i(VSW1) * (i(VSW1) lt 0)
  let rev2 = -i(VSW2) * (i(VSW2) lt 0)
  meas tran qr1 integ rev1 from=40n to=160n
  meas tran qr2 integ rev2 from=30n to=160n
  let qrev1 = qr1 * 1e12
  let qrev2 = qr2 * 1e12
  let n = length(time)
  let on1 = v(GATE1) gt 0
  let on2 = v(GATE2) gt 0
  let e1 = on1[1,n-1] - on1[0,n-2]
  let e2 = on2[1,n-1] - on2[0,n-2]
  let count1 = mean(e1 gt 0.5) * (n - 1)
  let count2 = mean(e2 gt 0.5) * (n - 1)

  let worst_on = worst_on*(worst_on ge ton1) + ton1*(worst_on lt ton1)
  let worst_on = worst_on*(worst_on ge ton2) + ton2*(worst_on lt ton2)
  echo "mn1_turn_on_ns_br$&k = $&ton1"
  echo "mn1_overshoot_mv_br$&k = $&over1"
  echo "mn1_turn_off_ns_br$&k = $&toff1"
  echo "mn1_reverse_pc_br$&k = $&qrev1"
  echo "mn1_turn_ons_br$&k = $&count1"
  echo "mn2_turn_on_ns_br$&k = $&ton2"
  echo "mn2_overshoot_mv_br$&k = $&over2"
  echo "mn2_turn_off_ns_br$&k = $&toff2"
  echo "mn2_reverse_pc_br$&k = $&qrev2"
  echo "mn2_turn_ons_br$&k = $&count2"

* quiescent current, en low then armed with vac low
  if k = 0
    meas tran iqlo1 avg i(VQP1) from=1n to=4n
    meas tran iqhi1 avg i(VQP1) from=14n to=19n
    meas tran iqlo2 avg i(VQP2) from=1n to=4n
    meas tran iqhi2 avg i(VQP2) from=14n to=19n
    let a = iqlo1 * 1e6
    let b = iqhi1 * 1e6
    let c = iqlo2 * 1e6
    let d = iqhi2 * 1e6
    echo "mn1_quiescent_ua_en_low = $&a"
    echo "mn1_quiescent_ua_en_high = $&b"
    echo "mn2_quiescent_ua_en_low = $&c"
    echo "mn2_quiescent_ua_en_high = $&d"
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
  let d1 = v(VAC1) - v(VDRVN)
  meas tran vpk min d1 from=20n to=90n
  meas tran gmax max v(GATE1) from=20n to=90n
  let pk = -vpk * 1e3
  let conducted = gmax gt 0
  echo "mn1_marginal_peak_mv_$&step = $&pk"
  echo "mn1_marginal_turned_on_$&step = $&conducted"
  let step = step + 1
end
echo "turn_on_ns = $&worst_on"
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
