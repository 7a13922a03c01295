* oxdrv_dwell: zero crossing to MOX, and the dwell's length, with both halves armed
.include ../cells/zcd.spice
.include ../cells/bias.spice
.include ../cells/oxdrv.spice
.options klu

Vdd vdd 0 {vdd}
Vp vp 0 2.2
Vn vn 0 -2.2
Ib 0 ib 10u
Xbias ib vn nb bias

* tank voltage through the sense line, crossings every 73.7 ns
Vac src 0 sin(0 2.5 6.78meg)
Rsrc src vac 50
Xzcd vac 0 vp vn vdd nb zp zn zs zcd
Czp zp vn 48f
Czn zn vn 48f

* both halves armed by the level shifters, no overvoltage
Rarm vp arm 1k
Rov vn ov 1k
Xdut zp zn arm arm ov vp vn nb 0 gox qp qn oxdrv
Cmox gox vn 25p

.control
tran 20p 400n
* the third and fourth crossings, after the bias has settled
meas tran t_rise when v(vac)=0 rise=2
meas tran t_fall when v(vac)=0 fall=2
meas tran on_rise when v(gox)=0 rise=1 td=t_rise
meas tran off_rise when v(gox)=0 fall=1 td=on_rise
meas tran on_fall when v(gox)=0 rise=1 td=t_fall
meas tran off_fall when v(gox)=0 fall=1 td=on_fall
let mox_after_rise_ns = (on_rise-t_rise)*1e9
let mox_after_fall_ns = (on_fall-t_fall)*1e9
let dwell_rise_ns = (off_rise-on_rise)*1e9
let dwell_fall_ns = (off_fall-on_fall)*1e9
let mox_delay_ns = mox_after_rise_ns*(mox_after_rise_ns ge mox_after_fall_ns) + mox_after_fall_ns*(mox_after_rise_ns lt mox_after_fall_ns)
let dwell_min_ns = dwell_rise_ns*(dwell_rise_ns le dwell_fall_ns) + dwell_fall_ns*(dwell_rise_ns gt dwell_fall_ns)
let dwell_max_ns = dwell_rise_ns*(dwell_rise_ns ge dwell_fall_ns) + dwell_fall_ns*(dwell_rise_ns lt dwell_fall_ns)
echo "mox_after_rise_ns = $&mox_after_rise_ns"
echo "mox_after_fall_ns = $&mox_after_fall_ns"
echo "mox_delay_ns = $&mox_delay_ns"
echo "dwell_rise_ns = $&dwell_rise_ns"
echo "dwell_fall_ns = $&dwell_fall_ns"
echo "dwell_min_ns = $&dwell_min_ns"
echo "dwell_max_ns = $&dwell_max_ns"
.endc
.end
