* sequencer through d_cosim and Icarus, zcd at 6.78 MHz

* node lists on the cosim instance run from the top bit down (din[15] first)

vrst rst_n 0 pwl(0 0 400n 0 401n 1.8)
vzcd zcd 0 pwl(0 0 36.62n 0 37.12n 1.8 110.37n 1.8 110.87n 0 147.49n 0) r=0

* requests: all low, then VOUTN1 satisfied, then nothing wanted, then VOUTP2 low again
vb0 below0 0 pwl(0 1.8 2000n 1.8 2001n 0)
vb1 below1 0 pwl(0 1.8 2000n 1.8 2001n 0 3000n 0 3001n 1.8)
vb2 below2 0 pwl(0 1.8 1200n 1.8 1201n 0)
vb3 below3 0 pwl(0 1.8 2000n 1.8 2001n 0)
va0 above0 0 pwl(0 0 2000n 0 2001n 1.8)
va1 above1 0 pwl(0 0 2000n 0 2001n 1.8 3000n 1.8 3001n 0)
va2 above2 0 pwl(0 0 1200n 0 1201n 1.8)
va3 above3 0 pwl(0 0 2000n 0 2001n 1.8)
vtm tm 0 dc 0
vpor por_n 0 dc 1.8

abridge [por_n tm tm tm tm tm above3 above2 above1 above0 below3 below2 below1 below0 zcd rst_n]
+ [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tologic
.model tologic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)

acore [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [atlevel atdrive tsel7 tsel6 tsel5 tsel4 tsel3 tsel2 tsel1 tsel0
+ oxn oxp brn3 brn2 brn1 brn0 brp3 brp2 brp1 brp0 en_n2 en_n1 en_p2 en_p1] null core
.model core d_cosim simulation="ivlng" sim_args=["sequencer_cosim.vvp"] delay=100p

aout [oxn oxp en_n2 en_n1 en_p2 en_p1] [v_oxn v_oxp v_en_n2 v_en_n1 v_en_p2 v_en_p1] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1p t_rise=200p t_fall=200p)

.control
tran 0.5n 4u
eprint en_p1 en_p2 en_n1 en_n2 oxp oxn
eprint brp3 brp2 brp1 brp0 brn3 brn2 brn1 brn0
meas tran p1_at_800n find v(v_en_p1) at=800n
meas tran p2_at_800n find v(v_en_p2) at=800n
meas tran oxp_at_2500n find v(v_oxp) at=2500n
meas tran oxn_at_2500n find v(v_oxn) at=2500n
meas tran p2_at_3500n find v(v_en_p2) at=3500n
.endc
.end
