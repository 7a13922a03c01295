* startup: outputs from 0 V into 10 nF through passive conduction
.include rectifier_bench.inc
.options klu reltol=2e-3 vntol=1e-5 abstol=1e-10 num_threads=1
.param vdd=1.8

Rp1 voutp1 0 100
Rp2 voutp2 0 50
Rn1 voutn1 0 100
Rsto vsto 0 1k
Cp1 voutp1 0 10n
Cp2 voutp2 0 10n
Cn1 voutn1 0 10n
Csto vsto 0 10n
.ic v(voutp1)=0 v(voutp2)=0 v(voutn1)=0 v(vsto)=0

.control
save v(voutp1) v(voutp2) v(voutn1) v(vsto) v(vdd) v(por_n) v(below_p1) v(below_p2) v(below_n1) v(below_sto)
+ v(xdut.gp1) v(xdut.gp2) v(xdut.gn1) v(xdut.gn2) v(xdut.gox)
+ v(xdut.sp1) v(xdut.sp2) v(xdut.sn1) v(xdut.sn2) v(xdut.sox) v(xdut.vaci) @r.xdut.rsox[i]
tran 0.2n 10u 0 2n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(voutp1) v(voutp2) v(voutn1) v(vsto) v(vdd) v(por_n) v(below_p1) v(below_p2) v(below_n1) v(below_sto)
+ v(xdut.gp1) v(xdut.gp2) v(xdut.gn1) v(xdut.gn2) v(xdut.gox)
+ v(xdut.sp1) v(xdut.sp2) v(xdut.sn1) v(xdut.sn2) v(xdut.sox) v(xdut.vaci) @r.xdut.rsox[i]
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
