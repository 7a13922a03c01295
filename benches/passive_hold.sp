* passive_hold: MOX and MN2 held off in the passive phase, drivers on the partial rails under HOLD
.options num_threads=1

* no logic rail in the passive phase; a source for the record
Vdd vdd 0 {vdd}
Rdd vdd 0 1meg

* outputs at partial levels of the passive phase, through ammeters
Vp1 vp1 0 1
Vp2 vp2 0 0.5
Vn1 n1 0 -0.8
Vsto sto 0 -0.8
Vmn1 n1 n1pin 0
Vbody n1 pw 0
Vmn2 sto stopin 0
Vmox sox 0 0

* tank swing through its source resistance
Vtank src 0 sin(0 3 6.78meg)
Rtank src vac 5

* power stage with the drivers of MN1, MN2 and MOX on the outputs, the power-on reset holding
Xdut vac 0 sox vp1 vp2 n1pin stopin pw gp1 gp2 gn1 gn2 gox wp1 pstage
Rhold vp1 hold 1k
Xdn1 vac n1 vp1 n1 n1 n1 n1 n1 n1 n1 dn1 n1 adiode_n
Xdn2 vac sto vp1 n1 n1 n1 n1 n1 n1 n1 dn2 hold adiode_n
Xox n1 n1 n1 n1 n1 vp1 n1 dox qp qn hold oxdrv
Rgn1 dn1 gn1 0.5
Rgn2 dn2 gn2 0.45
Rgox dox gox 0.47
Cgp1 gp1 0 51f
Cgp2 gp2 0 82f
Cgn1 gn1 0 41f
Cgn2 gn2 0 37f
Cgox gox 0 461f
Cqp qp n1 40f
Cqn qn n1 40f

.control
save v(vac) v(gox) v(gn2) i(vmn1) i(vbody) i(vmn2) i(vmox)
tran 0.1n 600n 0 0.1n

* two periods after two of settling
meas tran mox_avg avg i(vmox) from=300n to=594.99n
meas tran mn2_avg avg i(vmn2) from=300n to=594.99n
meas tran mn1_avg avg i(vmn1) from=300n to=594.99n
meas tran body_avg avg i(vbody) from=300n to=594.99n
meas tran vac_min min v(vac) from=300n to=594.99n
let mox_lag = v(gox) - v(vac)
let mn2_lag = v(gn2) - v(vac)
let below = v(vac) lt -0.8
let mox_lag_below = mox_lag*below - 5*(1 - below)
let mn2_lag_below = mn2_lag*below - 5*(1 - below)
meas tran mox_gate_lag max mox_lag_below from=300n to=594.99n
meas tran mn2_gate_lag max mn2_lag_below from=300n to=594.99n
let mox_passive_ma = abs(mox_avg)*1e3
let mn2_passive_ma = abs(mn2_avg)*1e3
let mn1_passive_ma = mn1_avg*1e3
let body_passive_ma = body_avg*1e3
let vac_below_voutn1_v = -0.8 - vac_min
let mox_gate_lag_v = mox_gate_lag
let mn2_gate_lag_v = mn2_gate_lag
echo "mox_passive_ma = $&mox_passive_ma"
echo "mn2_passive_ma = $&mn2_passive_ma"
echo "mn1_passive_ma = $&mn1_passive_ma"
echo "body_passive_ma = $&body_passive_ma"
echo "vac_below_voutn1_v = $&vac_below_voutn1_v"
echo "mox_gate_lag_v = $&mox_gate_lag_v"
echo "mn2_gate_lag_v = $&mn2_gate_lag_v"
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
