* steady_targets: whole rectifier regulating its four outputs from precharge on their targets
.include rectifier_bench.inc
.options klu reltol=2e-3 vntol=1e-5 abstol=1e-10
.param vdd=1.8

.ic v(voutp1)=2.2 v(voutp2)=1.1 v(voutn1)=-2.2 v(vsto)=-1.8

.control
set stop = 12u
set data = steady_targets.dat
.endc
.include steady.inc
.end
