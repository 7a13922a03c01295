* testmode_driven: TM=3 on the pins while the tank is driven and RST_N is high
.include rectifier_bench.inc
.options klu reltol=2e-3 vntol=1e-5 abstol=1e-10
.param vdd=1.8

* The sequencer must ignore TM once RST_N is high. Taken, TM=3 would hold en_n1 high and arm MN1
* in every negative half.
.param tm_code=3

* default loads
Rp1 voutp1 0 100
Rp2 voutp2 0 50
Rn1 voutn1 0 100
Rsto vsto 0 1k
Cp1 voutp1 0 1u
Cp2 voutp2 0 1u
Cn1 voutn1 0 1u
Csto vsto 0 1u

* VOUTN1 starts 1.6 % over its target, so that its request clears early in the run
.ic v(voutp1)=2.2 v(voutp2)=1.1 v(voutn1)=-2.235 v(vsto)=-1.8

.control
save v(zs) v(en_n1) v(voutp1) v(voutn1) v(above_n1) v(vdd)
tran 0.2n 3u 0 2n
set wr_singlescale
set wr_vecnames
wrdata testmode_driven.dat v(zs) v(en_n1) v(voutp1) v(voutn1) v(above_n1) v(vdd)
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
