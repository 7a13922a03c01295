* zcd on a 0.1 V/ns ramp through both crossings
.include ../../cells/zcd.spice
.include ../../cells/bias.spice
Vdd vdd 0 1.62
Vp vp 0 2.2
Vn vn 0 -2.2
Ib 0 ib 10u
Xbias ib vn nb bias
Vac src 0 pwl(0 -1 20n -1 40n 1 80n 1 100n -1)
Rsrc src vac 50
Xdut vac 0 vp vn vdd nb zp zn zs zcd
Cp zp vn 100f
Cn zn vn 100f
Cs zs 0 10f
.control
tran 20p 130n
meas tran rise_delay trig v(vac) val=0 rise=1 targ v(zp) val=0 rise=1
meas tran fall_delay trig v(vac) val=0 fall=1 targ v(zp) val=0 fall=1
meas tran shift_rise trig v(vac) val=0 rise=1 targ v(zs) val=0.81 rise=1
meas tran supply_current avg i(vp) from=60n to=78n
meas tran rnb avg v(nb) from=60n to=78n
.endc
.end
