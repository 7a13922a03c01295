* zcd_blank: a crossing, a second one 20 ns later that must be ignored, and the next genuine crossing
.include ../cells/zcd.spice
.include ../cells/bias.spice
.options klu

Vdd vdd 0 {vdd}
Vp vp 0 2.2
Vn vn 0 -2.2
Ib 0 ib 10u
Xbias ib vn nb bias

* 0.1 V/ns edges; each genuine crossing is followed by a 6 ns excursion back through zero, 20 ns later
Vac src 0 pwl(0 -0.5 100n -0.5 110n 0.5 128n 0.5 131n -0.1 134n -0.1 137n 0.5
+ 180n 0.5 190n -0.5 208n -0.5 211n 0.1 214n 0.1 217n -0.5 260n -0.5 270n 0.5)
Rsrc src vac 50
Xdut vac 0 vp vn vdd nb zp zn zs zcd
Cp zp vn 48f
Cn zn vn 48f
Cs zs 0 32f

.control
tran 20p 300n
let level = 0
meas tran t_up when v(vac)=0 rise=1
meas tran t_down when v(vac)=0 fall=2
meas tran zp_up when v(zp)=level rise=1
meas tran zp_down when v(zp)=level fall=1 td=150n
meas tran open_up when v(xdut.en)=level rise=1 td=zp_up
meas tran open_down when v(xdut.en)=level rise=1 td=zp_down
* zp must hold through each excursion and follow the next genuine crossing
meas tran zp_in_first find v(zp) at=135n
meas tran zp_in_second find v(zp) at=215n
meas tran zp_last find v(zp) at=290n
let blank_up_ns = (open_up - zp_up)*1e9
let blank_down_ns = (open_down - zp_down)*1e9
let blank_ns = blank_up_ns*(blank_up_ns le blank_down_ns) + blank_down_ns*(blank_up_ns gt blank_down_ns)
let blank_max_ns = blank_up_ns*(blank_up_ns gt blank_down_ns) + blank_down_ns*(blank_up_ns le blank_down_ns)
let delay_up_ns = (zp_up - t_up)*1e9
let extra_edges = (zp_in_first lt 0) + (zp_in_second gt 0) + (zp_last lt 0)
echo "blank_up_ns = $&blank_up_ns"
echo "blank_down_ns = $&blank_down_ns"
echo "blank_ns = $&blank_ns"
echo "blank_max_ns = $&blank_max_ns"
echo "zcd_delay_ns = $&delay_up_ns"
echo "blank_errors = $&extra_edges"
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
