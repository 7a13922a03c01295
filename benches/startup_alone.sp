* startup_alone: outputs from 0 V into 10 nF alone, no load
.include rectifier_bench.inc
.options klu reltol=2e-3 vntol=1e-5 abstol=1e-10
.param vdd=1.8

* without loads nothing drains an output that overshoots, so the overvoltage path must hold the rails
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
wrdata startup_alone.dat v(voutp1) v(voutp2) v(voutn1) v(vsto) v(vdd) v(por_n) v(below_p1) v(below_p2) v(below_n1) v(below_sto)
+ v(xdut.gp1) v(xdut.gp2) v(xdut.gn1) v(xdut.gn2) v(xdut.gox)
+ v(xdut.sp1) v(xdut.sp2) v(xdut.sn1) v(xdut.sn2) v(xdut.sox) v(xdut.vaci) @r.xdut.rsox[i]
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
