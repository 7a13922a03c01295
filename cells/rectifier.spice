.subckt rectifier VAC GND VOUTP1 VOUTP2 VOUTN1 VSTO VDRVP VDRVN VDD VREF IBIAS ATEST
+ EN_P1 EN_P2 EN_N1 EN_N2 BRP0 BRP1 BRP2 BRP3 BRN0 BRN1 BRN2 BRN3 OXP OXN
+ ZS BELOW_P1 BELOW_P2 BELOW_N1 BELOW_STO ABOVE_P1 ABOVE_P2 ABOVE_N1 ABOVE_STO

* power stage
Xpower VAC GND VOUTP1 VOUTP2 VOUTN1 VSTO GP1 GP2 GN1 GN2 GOX pstage

* active diodes
Xdp1 VAC VOUTP1 VDRVP VDRVN NB DEN_P1 DBRP0 DBRP1 DBRP2 DBRP3 GP1 adiode_p
Xdp2 VAC VOUTP2 VDRVP VDRVN NB DEN_P2 DBRP0 DBRP1 DBRP2 DBRP3 GP2 adiode_p
Xdn1 VAC VOUTN1 VDRVP VDRVN NB DEN_N1 DBRN0 DBRN1 DBRN2 DBRN3 GN1 adiode_n
Xdn2 VAC VSTO VDRVP VDRVN NB DEN_N2 DBRN0 DBRN1 DBRN2 DBRN3 GN2 adiode_n

* freewheel path
Xzcd VAC GND VDRVP VDRVN VDD NB ZP ZN ZS zcd
Xovp VDRVP VDRVN OV ovp
Xox ZP ZN DOXP DOXN OV VDRVP VDRVN GOX OVLP OVLN oxdrv

* sequencer outputs, buffered and shifted
* An overvoltage closes MOX at the next crossing; the same latched signal (OVLP for a positive half,
* OVLN for a negative one) disarms the active diodes of that half, never a diode that is conducting.
Xb1 EN_P1 GND GND VDD VDD BEN_P1 sky130_fd_sc_hd__buf_1
Xb2 EN_P2 GND GND VDD VDD BEN_P2 sky130_fd_sc_hd__buf_1
Xb3 EN_N1 GND GND VDD VDD BEN_N1 sky130_fd_sc_hd__buf_1
Xb4 EN_N2 GND GND VDD VDD BEN_N2 sky130_fd_sc_hd__buf_1
Xb5 BRP0 GND GND VDD VDD BBRP0 sky130_fd_sc_hd__buf_1
Xb6 BRP1 GND GND VDD VDD BBRP1 sky130_fd_sc_hd__buf_1
Xb7 BRP2 GND GND VDD VDD BBRP2 sky130_fd_sc_hd__buf_1
Xb8 BRP3 GND GND VDD VDD BBRP3 sky130_fd_sc_hd__buf_1
Xb9 BRN0 GND GND VDD VDD BBRN0 sky130_fd_sc_hd__buf_1
Xb10 BRN1 GND GND VDD VDD BBRN1 sky130_fd_sc_hd__buf_1
Xb11 BRN2 GND GND VDD VDD BBRN2 sky130_fd_sc_hd__buf_1
Xb12 BRN3 GND GND VDD VDD BBRN3 sky130_fd_sc_hd__buf_1
Xb13 OXP GND GND VDD VDD BOXP sky130_fd_sc_hd__buf_1
Xb14 OXN GND GND VDD VDD BOXN sky130_fd_sc_hd__buf_1
Xs1 BEN_P1 VDD VDRVP VDRVN GND OVLP DEN_P1 lshift
Xs2 BEN_P2 VDD VDRVP VDRVN GND OVLP DEN_P2 lshift
Xs3 BEN_N1 VDD VDRVP VDRVN GND OVLN DEN_N1 lshift
Xs4 BEN_N2 VDD VDRVP VDRVN GND OVLN DEN_N2 lshift
Xs5 BBRP0 VDD VDRVP VDRVN GND VDRVN DBRP0 lshift
Xs6 BBRP1 VDD VDRVP VDRVN GND VDRVN DBRP1 lshift
Xs7 BBRP2 VDD VDRVP VDRVN GND VDRVN DBRP2 lshift
Xs8 BBRP3 VDD VDRVP VDRVN GND VDRVN DBRP3 lshift
Xs9 BBRN0 VDD VDRVP VDRVN GND VDRVN DBRN0 lshift
Xs10 BBRN1 VDD VDRVP VDRVN GND VDRVN DBRN1 lshift
Xs11 BBRN2 VDD VDRVP VDRVN GND VDRVN DBRN2 lshift
Xs12 BBRN3 VDD VDRVP VDRVN GND VDRVN DBRN3 lshift
Xs13 BOXP VDD VDRVP VDRVN GND VDRVN DOXP lshift
Xs14 BOXN VDD VDRVP VDRVN GND VDRVN DOXN lshift

* output sensing
Xhalf VREF GND VHALF odiv_half
Xvp1 VOUTP1 GND TP1L TP1H odiv_p1
Xvp2 VOUTP2 GND TP2L TP2H odiv_p2
Xvn1 VOUTN1 VREF TN1L TN1H odiv_n1
Xvst VSTO VREF TSTL TSTH odiv_sto
Xc1 VREF TP1L VDD VDRVN NB BELOW_P1 ocmp
Xc2 TP1H VREF VDD VDRVN NB ABOVE_P1 ocmp
Xc3 VHALF TP2L VDD VDRVN NB BELOW_P2 ocmp
Xc4 TP2H VHALF VDD VDRVN NB ABOVE_P2 ocmp
Xc5 TN1L GND VDD VDRVN NB BELOW_N1 ocmp
Xc6 GND TN1H VDD VDRVN NB ABOVE_N1 ocmp
Xc7 TSTL GND VDD VDRVN NB BELOW_STO ocmp
Xc8 GND TSTH VDD VDRVN NB ABOVE_STO ocmp

* bias and test access
Xbias IBIAS VDRVN NB bias
Xtest TP1L TP1H TP2L TP2H TN1L TN1H TSTL TSTH VDRVP VDRVP VDRVP VDRVP VDRVP VDRVP VDRVP VDRVP VDRVP VDRVN ATEST atest
.ends rectifier
