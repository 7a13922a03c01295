* xreg: VOUTP1 load steps from 1 kohm to 300 ohm
.include rectifier_bench.inc
.options klu reltol=2e-3 vntol=1e-5 abstol=1e-10
.param vdd=1.8

* VOUTP1 load as a conductance stepped at 3 us
Vstep gload 0 pwl(0 1m 3u 1m 3.01u 3.333m)
Bp1 voutp1 0 i=v(voutp1)*v(gload)
Rp2 voutp2 0 50
Rn1 voutn1 0 100
Rsto vsto 0 1k
Cp1 voutp1 0 1u
Cp2 voutp2 0 1u
Cn1 voutn1 0 1u
Csto vsto 0 1u

* VSTO starts near the edge of its window, so a starved VSTO fails inside the run
.ic v(voutp1)=2.2 v(voutp2)=1.1 v(voutn1)=-2.2 v(vsto)=-1.76

.control
save v(voutp1) v(voutp2) v(voutn1) v(vsto)
tran 0.2n 8u 0 2n
meas tran p1_min min v(voutp1) from=3u to=8u
set wr_singlescale
set wr_vecnames
wrdata xreg.dat v(voutp1) v(voutp2) v(voutn1) v(vsto)
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
