* zcd_mox: zero crossing to MOX, through the zero-crossing detector and oxdrv, both halves armed
.include ../cells/zcd.spice
.include ../cells/bias.spice
.include ../cells/oxdrv.spice
.options klu num_threads=1

Vdd vdd 0 {vdd}
Vp vp 0 2.2
Vn vn 0 -2.2
Ib 0 ib 10u
Xbias ib vn nb bias

* tank voltage through the sense line, crossings every 73.7 ns
Vac src 0 sin(0 2.5 6.78meg)
Rsrc src vac 50
Xzcd vac 0 vp vn vdd nb zp zn zs zcd

* one driver armed for positive halves, one for negative halves, no overvoltage
Rarm vp arm 1k
Rdis vn dis 1k
Rov vn ov 1k
Xpos zp zn arm dis ov vp vn goxp qpp qnp vn oxdrv
Xneg zp zn dis arm ov vp vn goxn qpn qnn vn oxdrv
Cmoxp goxp vn 50p
Cmoxn goxn vn 50p

.control
tran 20p 400n
* the fourth and third crossings, after the bias has settled
meas tran t_rise when v(vac)=0 rise=2
meas tran t_fall when v(vac)=0 fall=2
let level = 0
meas tran zp_rise when v(zp)=level rise=1 td=t_rise
meas tran zn_rise when v(zn)=level rise=1 td=t_fall
meas tran on_rise when v(goxp)=level rise=1 td=zp_rise
meas tran on_fall when v(goxn)=level rise=1 td=zn_rise
let mox_after_rise_ns = (on_rise-t_rise)*1e9
let mox_after_fall_ns = (on_fall-t_fall)*1e9
let mox_delay_ns = mox_after_rise_ns*(mox_after_rise_ns ge mox_after_fall_ns) + mox_after_fall_ns*(mox_after_rise_ns lt mox_after_fall_ns)
echo "mox_after_rise_ns = $&mox_after_rise_ns"
echo "mox_after_fall_ns = $&mox_after_fall_ns"
echo "mox_delay_ns = $&mox_delay_ns"
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
