* mox_on: on-resistance of MOX with its gate at VOUTP1 and its p-well on VOUTN1

* no logic rail in this deck; a source for the record
Vdd vdd 0 {vdd}
Rdd vdd 0 1meg
.options num_threads=1

Vp1 vp1 0 2.2
Vp2 vp2 0 1.1
Vn1 vn1 0 -2.2
Vsto vsto 0 -1.8

* VAC 50 mV either side of GND, about the drop at the coil's peak current
Vpos pos 0 0.05
Vneg neg 0 -0.05
Xpos pos 0 0 vp1 vp2 vn1 vsto vn1 vp1 vp1 vn1 vn1 vp1 wpos pstage
Xneg neg 0 0 vp1 vp2 vn1 vsto vn1 vp1 vp1 vn1 vn1 vp1 wneg pstage

.control
op
let ohm_pos = 0.05/abs(i(vpos))
let ohm_neg = 0.05/abs(i(vneg))
let mox_on_ohm = ohm_pos*(ohm_pos ge ohm_neg) + ohm_neg*(ohm_pos lt ohm_neg)
echo "mox_on_ohm_pos = $&ohm_pos"
echo "mox_on_ohm_neg = $&ohm_neg"
echo "mox_on_ohm = $&mox_on_ohm"
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
