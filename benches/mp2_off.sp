* mp2_off: MP2 held off with VAC above VOUTP1, both positive diodes disarmed, DC

* no logic rail in this deck; a source for the record
Vdd vdd 0 {vdd}
Rdd vdd 0 1meg
.include ../cells/pstage.spice
.include ../cells/adiode_p.spice
* KLU failed to converge on this sweep, so the deck keeps the default solver
.options num_threads=1

* outputs, which are also the driver rails
Vp1 voutp1 0 2.2
Vp2 voutp2 0 1.1
Vn1 voutn1 0 -2.2
Vsto vsto 0 -1.8
Vac vac 0 2.2
Ibias voutp1 nb 10u
Xbias nb nb voutn1 voutn1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28

* power stage, MP2's source through its ammeter, the negative switches and MOX held off
Vmp2 voutp2 p2 0
Xpower vac 0 0 voutp1 p2 voutn1 vsto voutn1 gp1 gp2 voutn1 voutn1 voutn1 wp1 pstage

* both comparators disarmed, every branch off, MP2's driver fed from MP1's well as in the rectifier
Xdp1 vac voutp1 voutp1 voutn1 nb voutn1 voutn1 voutn1 voutn1 voutn1 gp1 voutp1 adiode_p
Xdp2 vac voutp2 voutp1 voutn1 nb voutn1 voutn1 voutn1 voutn1 voutn1 gp2 wgp2 adiode_p
Rwgp2 wp1 wgp2 0.95

.control
dc Vac 2.7 3.8 0.05
let above = v(vac) - v(voutp1)
let mp2_ua = abs(i(vmp2)) * 1e6
let stress = v(wgp2) - v(xdp2.dr3)
meas dc mp2_current_1v0_ua find mp2_ua when above=1.0
meas dc mp2_current_1v1_ua find mp2_ua when above=1.1
meas dc mp2_current_1v3_ua find mp2_ua when above=1.3
meas dc mp2_off_current_ua find mp2_ua when above=1.5
meas dc xg4p_gate_stress_v find stress when above=1.5
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
