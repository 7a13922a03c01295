* oxdrv: an overvoltage closes MOX at the next crossing, with IBIAS and with neither IBIAS nor VDD
.include ../cells/zcd.spice
.include ../cells/bias.spice
.include ../cells/oxdrv.spice
.options num_threads=1

* driver rails and logic rail
Vp vp 0 2.2
Vn vn 0 -2.2
Vdd vdd 0 {vdd}

* tank voltage, crossings every 73.75 ns, positive halves from 0
Vac acsrc 0 sin(0 2.6 6.78meg)
Rac acsrc vac 50

* overvoltage from the detector, up in the middle of a positive half and down four halves later
Vov ovsrc 0 pwl(0 -2.2 330n -2.2 332n 2.2 630n 2.2 632n -2.2)
Rov ovsrc ov 2k

* with IBIAS
Ib1 0 ib1 10u
Xbias1 ib1 vn nb1 bias
Xzcd1 vac 0 vp vn vdd nb1 zp1 zn1 zs1 zcd
Xox1 zp1 zn1 vn vn ov vp vn gox1 qp1 qn1 vn oxdrv

* IBIAS and VDD absent
Rb2 ib2 vn 100meg
Rdd2 vdd2 0 100meg
Xbias2 ib2 vn nb2 bias
Xzcd2 vac 0 vp vn vdd2 nb2 zp2 zn2 zs2 zcd
Xox2 zp2 zn2 vn vn ov vp vn gox2 qp2 qn2 vn oxdrv

* loads: the level shifters' OFF inputs, the MOX gate and the sequencer's input
Cqp1 qp1 vn 40f
Cqn1 qn1 vn 40f
Cqp2 qp2 vn 40f
Cqn2 qn2 vn 40f
Cmox1 gox1 vn 50p
Cmox2 gox2 vn 50p
Cs1 zs1 0 10f
Cs2 zs2 0 10f

.control
save v(vac) v(ov) v(gox1) v(gox2) v(qp1) v(qn1) v(qp2) v(qn2)
tran 20p 800n

* The overvoltage rises at 331 ns in the positive half that ends at 368.7 ns, so MOX must stay open
* until that crossing and close just after it.
meas tran cross when v(vac)=0 fall=3
meas tran close1 when v(gox1)=0 rise=1
meas tran close2 when v(gox2)=0 rise=1
meas tran open1 when v(gox1)=0 fall=1
meas tran open2 when v(gox2)=0 fall=1
meas tran early1 max v(gox1) from=331n to=368n
meas tran early2 max v(gox2) from=331n to=368n
let close_after_crossing_ns = (close1 - cross)*1e9
let close_after_crossing_no_ibias_ns = (close2 - cross)*1e9
let open_after_overvoltage_ns = (open1 - 631n)*1e9
let open_after_overvoltage_no_ibias_ns = (open2 - 631n)*1e9
let gate_before_crossing_v = early1 + 2.2
let gate_before_crossing_no_ibias_v = early2 + 2.2
echo "close_after_crossing_ns = $&close_after_crossing_ns"
echo "close_after_crossing_no_ibias_ns = $&close_after_crossing_no_ibias_ns"
echo "open_after_overvoltage_ns = $&open_after_overvoltage_ns"
echo "open_after_overvoltage_no_ibias_ns = $&open_after_overvoltage_no_ibias_ns"
echo "gate_before_crossing_v = $&gate_before_crossing_v"
echo "gate_before_crossing_no_ibias_v = $&gate_before_crossing_no_ibias_v"
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
