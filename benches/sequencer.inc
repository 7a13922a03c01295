* sequencer, Icarus through d_cosim, with its reset and TM pins (rst_n, tm4 to tm0) from the deck
abridge [por_n tm4 tm3 tm2 tm1 tm0 above_sto above_n1 above_p2 above_p1 below_sto below_n1 below_p2 below_p1 zs rst_n]
+ [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tologic
* thresholds apart, so that a logic input held near mid-rail cannot toggle the event loop forever
.model tologic adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=50p fall_delay=50p)
acore [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"] delay=300p
aout [q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [s_atlevel s_atdrive s_tsel7 s_tsel6 s_tsel5 s_tsel4 s_tsel3 s_tsel2 s_tsel1 s_tsel0
+ s_oxn s_oxp s_brn3 s_brn2 s_brn1 s_brn0 s_brp3 s_brp2 s_brp1 s_brp0 s_en_n2 s_en_n1 s_en_p2 s_en_p1] tovolts
.model tovolts dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p)

* flop output resistance into the buffers
Rq0 s_en_p1 en_p1 1k
Rq1 s_en_p2 en_p2 1k
Rq2 s_en_n1 en_n1 1k
Rq3 s_en_n2 en_n2 1k
Rq4 s_brp0 brp0 1k
Rq5 s_brp1 brp1 1k
Rq6 s_brp2 brp2 1k
Rq7 s_brp3 brp3 1k
Rq8 s_brn0 brn0 1k
Rq9 s_brn1 brn1 1k
Rq10 s_brn2 brn2 1k
Rq11 s_brn3 brn3 1k
Rq12 s_oxp oxp 1k
Rq13 s_oxn oxn 1k
Rq14 s_tsel0 tsel0 1k
Rq15 s_tsel1 tsel1 1k
Rq16 s_tsel2 tsel2 1k
Rq17 s_tsel3 tsel3 1k
Rq18 s_tsel4 tsel4 1k
Rq19 s_tsel5 tsel5 1k
Rq20 s_tsel6 tsel6 1k
Rq21 s_tsel7 tsel7 1k
Rq22 s_atdrive atdrive 1k
Rq23 s_atlevel atlevel 1k
