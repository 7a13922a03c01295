* lshift step response and leakage
.include ../../cells/lshift.spice
.param vddl=1.62
Vdd vdd 0 {vddl}
Vp vp 0 2.2
Vn vn 0 -2.2
Vin src 0 pwl(0 0 20n 0 20.3n {vddl} 80n {vddl} 80.3n 0)
Rsrc src in 2k
Xdut in vdd vp vn 0 vn out lshift
Cload out vn 50f
.control
tran 20p 140n
meas tran rise_delay trig v(in) val=0.81 rise=1 targ v(out) val=0 rise=1
meas tran fall_delay trig v(in) val=0.81 fall=1 targ v(out) val=0 fall=1
meas tran idle_current avg i(vp) from=60n to=78n
.endc
.end
