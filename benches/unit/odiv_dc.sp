* odiv output thresholds and divider currents
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/odiv.spice
.temp 27

* reference and outputs
Vref vref 0 1.2
Vp1 p1 0 2.2
Vp2 p2 0 1.1
Vn1 n1 0 -2.2
Vsto sto 0 -1.8

* dividers
Xhalf vref 0 mid odiv_half
Xp1 p1 0 p1_low p1_high odiv_p1
Xp2 p2 0 p2_low p2_high odiv_p2
Xn1 n1 vref n1_low n1_high odiv_n1
Xsto sto vref sto_low sto_high odiv_sto

.control
op
let idiv_p1_ua = -1e6*i(vp1)
let idiv_p2_ua = -1e6*i(vp2)
let idiv_n1_ua = 1e6*i(vn1)
let idiv_sto_ua = 1e6*i(vsto)
let idiv_half_ua = -1e6*i(vref)-idiv_n1_ua-idiv_sto_ua
let mid_ratio = v(mid)/v(vref)
set mid = "$&v(mid)"
print idiv_p1_ua idiv_p2_ua idiv_n1_ua idiv_sto_ua idiv_half_ua mid_ratio

* the tap currents are zero, so each threshold is linear in the output
dc vp1 2.1 2.3 0.2
let vout_p1_low_v = 2.1+0.2*(1.2-v(p1_low)[0])/(v(p1_low)[1]-v(p1_low)[0])
let vout_p1_high_v = 2.1+0.2*(1.2-v(p1_high)[0])/(v(p1_high)[1]-v(p1_high)[0])
print vout_p1_low_v vout_p1_high_v
dc vp2 1.0 1.2 0.2
let vout_p2_low_v = 1.0+0.2*($mid - v(p2_low)[0])/(v(p2_low)[1]-v(p2_low)[0])
let vout_p2_high_v = 1.0+0.2*($mid - v(p2_high)[0])/(v(p2_high)[1]-v(p2_high)[0])
print vout_p2_low_v vout_p2_high_v
dc vn1 -2.3 -2.1 0.2
let vout_n1_low_v = -2.3+0.2*(0-v(n1_low)[0])/(v(n1_low)[1]-v(n1_low)[0])
let vout_n1_high_v = -2.3+0.2*(0-v(n1_high)[0])/(v(n1_high)[1]-v(n1_high)[0])
print vout_n1_low_v vout_n1_high_v
dc vsto -1.9 -1.7 0.2
let vout_sto_low_v = -1.9+0.2*(0-v(sto_low)[0])/(v(sto_low)[1]-v(sto_low)[0])
let vout_sto_high_v = -1.9+0.2*(0-v(sto_high)[0])/(v(sto_high)[1]-v(sto_high)[0])
print vout_sto_low_v vout_sto_high_v
.endc

.end
