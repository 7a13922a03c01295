* oxdrv closes MOX at the crossing after an overvoltage, not at once, and opens it when the overvoltage ends
.include ../../cells/oxdrv.spice
Vp vp 0 2.2
Vn vn 0 -2.2
* zero crossings every 73.7 ns, the first positive half from 10 ns
Vzp zpsrc 0 pulse(-2.2 2.2 10n 0.3n 0.3n 73.4n 147.5n)
Vzn znsrc 0 pulse(2.2 -2.2 10n 0.3n 0.3n 73.4n 147.5n)
Rzp zpsrc zp 500
Rzn znsrc zn 500
* overvoltage rises in the middle of the second positive half, falls in a later negative half
* and returns later in that same half
Vov ovsrc 0 pwl(0 -2.2 190n -2.2 192n 2.2 420n 2.2 422n -2.2 439n -2.2 441n 2.2 600n 2.2 602n -2.2)
Rov ovsrc ov 2k
Xdut zp zn vn vn ov vp vn gox qp qn oxdrv
* the level shifters' OFF inputs of two active diodes on each latched output
Cqp qp vn 40f
Cqn qn vn 40f
Cmox gox vn 25p
.control
tran 50p 700n
meas tran close_at when v(gox)=0 rise=1
meas tran open_at when v(gox)=0 fall=1
* an overvoltage in a positive half disarms the negative diodes at once and the positive ones not before the crossing
meas tran qn_at when v(qn)=0 rise=1
meas tran qp_at when v(qp)=0 rise=1
* MOX must not close again before the crossing at 452.5 ns that follows the returning overvoltage
meas tran close_again_at when v(gox)=0 rise=2
let close_again_after_crossing_ns = (close_again_at - 452.5e-9)*1e9
let qn_after_ov_ns = (qn_at - 191e-9)*1e9
let qp_after_falling_ns = (qp_at - 231.5e-9)*1e9
let close_after_falling_ns = (close_at - 231.5e-9)*1e9
let open_after_ov_ns = (open_at - 421e-9)*1e9
print close_after_falling_ns open_after_ov_ns qn_after_ov_ns qp_after_falling_ns close_again_after_crossing_ns
.endc
.end
