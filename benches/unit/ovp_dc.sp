* ovp trip point against the rail difference
.include ../../cells/ovp.spice
Vp vp 0 2.2
Vn vn 0 -2.2
Xdut vp vn ov ovp
.control
dc vp 1.5 4 0.005
meas dc trip_v when v(ov)=0 rise=1
let spread = trip_v + 2.2
print spread
meas dc idle_current find i(vp) at=2.2
.endc
.end
