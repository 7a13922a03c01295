* default loads
* load_scale above 1 takes that much more power, for the amplitude rule
.param load_scale=1
Rp1 voutp1 0 {100/load_scale}
Rp2 voutp2 0 {50/load_scale}
Rn1 voutn1 0 {100/load_scale}
Rsto vsto 0 {1k/load_scale}
Cp1 voutp1 0 1u
Cp2 voutp2 0 1u
Cn1 voutn1 0 1u
Csto vsto 0 1u

* stop and data are set by the deck
.control
save v(tank) i(vsense) i(vcoil) v(voutp1) v(voutp2) v(voutn1) v(vsto)
+ v(xdut.gp1) v(xdut.gp2) v(xdut.gn1) v(xdut.gn2) v(xdut.gox)
+ v(xdut.sp1) v(xdut.sp2) v(xdut.sn1) v(xdut.sn2) v(xdut.sox) v(xdut.vaci)
+ @r.xdut.rsp1[i] @r.xdut.rsp2[i] @r.xdut.rsn1[i] @r.xdut.rsn2[i] @r.xdut.rsox[i] @r.xdut.rpw[i]
+ @r.xdut.rkop1[i] @r.xdut.rkop2[i] @r.xdut.rkon1[i] @r.xdut.rkon2[i]
+ @r.xdut.rkap1[i] @r.xdut.rkap2[i] @r.xdut.rkan1[i] @r.xdut.rkan2[i]
+ @r.xdut.rdvp1[i] @r.xdut.rdvp2[i] @r.xdut.rdvn1[i] @r.xdut.rdvst[i] i(vnpnc) i(vnpnb)
+ v(vdd) i(vvdd) v(ref) i(vref) v(bias) i(vbias) i(vdrvp) i(vdrvn) v(zs)
+ v(below_p1) v(below_p2) v(below_n1) v(below_sto) v(above_p1) v(above_p2) v(above_n1) v(above_sto)
tran 0.2n $stop 0 2n
set wr_singlescale
set wr_vecnames
wrdata $data v(tank) i(vsense) i(vcoil) v(voutp1) v(voutp2) v(voutn1) v(vsto)
+ v(xdut.gp1) v(xdut.gp2) v(xdut.gn1) v(xdut.gn2) v(xdut.gox)
+ v(xdut.sp1) v(xdut.sp2) v(xdut.sn1) v(xdut.sn2) v(xdut.sox) v(xdut.vaci)
+ @r.xdut.rsp1[i] @r.xdut.rsp2[i] @r.xdut.rsn1[i] @r.xdut.rsn2[i] @r.xdut.rsox[i] @r.xdut.rpw[i]
+ @r.xdut.rkop1[i] @r.xdut.rkop2[i] @r.xdut.rkon1[i] @r.xdut.rkon2[i]
+ @r.xdut.rkap1[i] @r.xdut.rkap2[i] @r.xdut.rkan1[i] @r.xdut.rkan2[i]
+ @r.xdut.rdvp1[i] @r.xdut.rdvp2[i] @r.xdut.rdvn1[i] @r.xdut.rdvst[i] i(vnpnc) i(vnpnb)
+ v(vdd) i(vvdd) v(ref) i(vref) v(bias) i(vbias) i(vdrvp) i(vdrvn) v(zs)
+ v(below_p1) v(below_p2) v(below_n1) v(below_sto) v(above_p1) v(above_p2) v(above_n1) v(above_sto)
* process cpu time
shell python3 $ROOT/benches/cpu_time.py
.endc
