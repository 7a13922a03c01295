* ovp_dc: overvoltage trip on the rail span, rising slowly from the regulated span
.include ../cells/ovp.spice
.options klu

* a logic rail for the record; the detector is powered from the rails alone
Vdd vdd 0 {vdd}
Rdd vdd 0 1meg
Vp vp 0 pwl(0 2.2 10u 2.2 60u 3.8)
Vn vn 0 -2.2
Xdut vp vn ov ovp
Cov ov vn 64f

.control
tran 10n 60u
let span = v(vp)-v(vn)
let mid = (v(vp)+v(vn))/2
let above = v(ov)-mid
meas tran t_trip when above=0 rise=1
meas tran span_trip_v find span at=t_trip
meas tran idle avg i(vp) from=5u to=10u
let ovp_idle_ua = abs(idle)*1e6
echo "span_trip_v = $&span_trip_v"
echo "ovp_idle_ua = $&ovp_idle_ua"
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
