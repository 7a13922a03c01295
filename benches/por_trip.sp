* por_trip: release and hold levels of the power-on reset on the rail span and on VDD
.include ../cells/por.spice
.options klu

* the rails part and close again with VDD present, then VDD comes and goes on rails at 4.4 V
Vp vp 0 pwl(0 0 100u 2 200u 0 210u 2.2)
Vn vn 0 pwl(0 0 100u -2 200u 0 210u -2.2)
Vdd vdd 0 pwl(0 {vdd} 210u {vdd} 210.1u 0 300u 2 390u 0)
Xdut vp vn vdd 0 hold porn por
* fourteen shifter inputs and their wire, the sequencer's reset input
Chold hold vn 300f
Cporn porn 0 40f

.control
tran 50n 390u
let span = v(vp)-v(vn)
let h = v(hold)-(v(vp)+v(vn))/2
meas tran t_release when h=0 fall=1 td=2u
meas tran t_hold when h=0 rise=1 td=t_release
meas tran release_span_v find span at=t_release
meas tran hold_span_v find span at=t_hold
meas tran t_vdd when v(porn)=1.0 rise=1 td=212u
meas tran release_vdd_v find v(vdd) at=t_vdd
meas tran t_vdd_off when v(porn)=1.0 fall=1 td=t_vdd
meas tran hold_vdd_v find v(vdd) at=t_vdd_off
meas tran rail_current avg i(vp) from=240u to=250u
let por_rail_ua = abs(rail_current)*1e6
echo "release_span_v = $&release_span_v"
echo "hold_span_v = $&hold_span_v"
echo "release_vdd_v = $&release_vdd_v"
echo "hold_vdd_v = $&hold_vdd_v"
echo "por_rail_ua = $&por_rail_ua"
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
