* ocmp_step: output comparator delay for 10 mV of overdrive, at the common modes of VREF and GND
.include ../cells/ocmp.spice
.include ../cells/bias.spice
.options klu

Vdd vdd 0 {vdd}
Vn vn 0 -2.2
Ib 0 ib 10u
Xbias ib vn nb bias

* taps behind the dividers' 100 kohm, stepping 10 mV past the other input
Vrefa refa 0 1.2
Vsiga siga 0 pwl(0 1.19 5u 1.19 5.001u 1.21 10u 1.21 10.001u 1.19)
Rsiga siga inpa 100k
Rrefa refa inna 100k
Vsigb sigb 0 pwl(0 -0.01 5u -0.01 5.001u 0.01 10u 0.01 10.001u -0.01)
Rsigb sigb inpb 100k
Rrefb 0 innb 100k
Xa inpa inna vdd vn nb ya ocmp
Xb inpb innb vdd vn nb yb ocmp
* the sequencer's input and its wire
Cya ya 0 40f
Cyb yb 0 40f

.control
tran 2n 15u
let half = v(vdd)[0]/2
meas tran ra when v(ya)=half rise=1 td=5u
meas tran fa when v(ya)=half fall=1 td=10u
meas tran rb when v(yb)=half rise=1 td=5u
meas tran fb when v(yb)=half fall=1 td=10u
meas tran idd avg i(vdd) from=4u to=5u
let ocmp_ref_rise_ns = (ra-5.001e-6)*1e9
let ocmp_ref_fall_ns = (fa-10.001e-6)*1e9
let ocmp_gnd_rise_ns = (rb-5.001e-6)*1e9
let ocmp_gnd_fall_ns = (fb-10.001e-6)*1e9
let delays = vector(4)
let delays[0] = ocmp_ref_rise_ns
let delays[1] = ocmp_ref_fall_ns
let delays[2] = ocmp_gnd_rise_ns
let delays[3] = ocmp_gnd_fall_ns
let ocmp_delay_ns = maximum(delays)
let ocmp_vdd_ua = abs(idd)*1e6/2
echo "ocmp_ref_rise_ns = $&ocmp_ref_rise_ns"
echo "ocmp_ref_fall_ns = $&ocmp_ref_fall_ns"
echo "ocmp_gnd_rise_ns = $&ocmp_gnd_rise_ns"
echo "ocmp_gnd_fall_ns = $&ocmp_gnd_fall_ns"
echo "ocmp_delay_ns = $&ocmp_delay_ns"
echo "ocmp_vdd_ua = $&ocmp_vdd_ua"
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
