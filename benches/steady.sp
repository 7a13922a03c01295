* steady: whole rectifier regulating its four outputs from precharge
.include rectifier_bench.inc
.options klu reltol=2e-3 vntol=1e-5 abstol=1e-10
.param vdd=1.8

* Each output starts where the fill rule holds it on the behavioural model at tt (0.4 to 0.8 % over its
* target, near its high tap), so that the window measures the steady state and not a recovery.
.ic v(voutp1)=2.2088 v(voutp2)=1.1076 v(voutn1)=-2.2110 v(vsto)=-1.8139

.control
set stop = 9u
set data = steady.dat
.endc
.include steady.inc
.end
