* lshift_step: logic-to-driver level shifter, both edges, from a sky130_fd_sc_hd buffer
.include ../cells/lshift.spice
.options klu

Vdd vdd 0 {vdd}
Vp vp 0 2.2
Vn vn 0 -2.2

* sequencer output through its buffer, as in the rectifier
Vin src 0 pwl(0 0 20n 0 20.3n {vdd} 80n {vdd} 80.3n 0)
Rsrc src a 1k
Xbuf a 0 0 vdd vdd in sky130_fd_sc_hd__buf_1
Xdut in vdd vp vn 0 vn vn out lshift
* an active diode's enable input and its wire
Cload out vn 70f

.control
tran 20p 140n
let half = v(vdd)[0]/2
meas tran in_rise when v(in)=half rise=1
meas tran in_fall when v(in)=half fall=1
meas tran out_rise when v(out)=0 rise=1
meas tran out_fall when v(out)=0 fall=1
meas tran idle avg i(vp) from=60n to=78n
let shift_rise_ns = (out_rise-in_rise)*1e9
let shift_fall_ns = (out_fall-in_fall)*1e9
let shift_delay_ns = shift_rise_ns*(shift_rise_ns ge shift_fall_ns) + shift_fall_ns*(shift_rise_ns lt shift_fall_ns)
let shift_idle_ua = abs(idle)*1e6
echo "shift_rise_ns = $&shift_rise_ns"
echo "shift_fall_ns = $&shift_fall_ns"
echo "shift_delay_ns = $&shift_delay_ns"
echo "shift_idle_ua = $&shift_idle_ua"
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
