* steady: whole rectifier regulating its four outputs from precharge
.include rectifier_bench.inc
.options klu reltol=2e-3 vntol=1e-5 abstol=1e-10
.param vdd=1.8

* default loads
Rp1 voutp1 0 100
Rp2 voutp2 0 50
Rn1 voutn1 0 100
Rsto vsto 0 1k
Cp1 voutp1 0 1u
Cp2 voutp2 0 1u
Cn1 voutn1 0 1u
Csto vsto 0 1u

* every output starts just short of its low tap, so its comparators must set and clear its request in the run
.ic v(voutp1)=2.175 v(voutp2)=1.087 v(voutn1)=-2.175 v(vsto)=-1.779

.control
save v(tank) i(vsense) i(vcoil) v(voutp1) v(voutp2) v(voutn1) v(vsto) i(vpinp1) i(vpinp2) i(vpinn1) i(vpinsto)
+ v(below_p1) v(below_p2) v(below_n1) v(below_sto) v(above_p1) v(above_p2) v(above_n1) v(above_sto)
+ v(xdut.gp1) v(xdut.gp2) v(xdut.gn1) v(xdut.gn2) v(xdut.gox) v(vdd) i(vvdd) v(ref) i(vref) v(bias) i(vbias) i(vdrvp) i(vdrvn) v(zs)
tran 0.2n 12u 0 2n
set wr_singlescale
set wr_vecnames
wrdata steady.dat v(tank) i(vsense) i(vcoil) v(voutp1) v(voutp2) v(voutn1) v(vsto) i(vpinp1) i(vpinp2) i(vpinn1) i(vpinsto)
+ v(below_p1) v(below_p2) v(below_n1) v(below_sto) v(above_p1) v(above_p2) v(above_n1) v(above_sto)
+ v(xdut.gp1) v(xdut.gp2) v(xdut.gn1) v(xdut.gn2) v(xdut.gox) v(vdd) i(vvdd) v(ref) i(vref) v(bias) i(vbias) i(vdrvp) i(vdrvn) v(zs)
rusage all
.endc
.end
