.subckt rectifier VAC GND VOUTP1 VOUTP2 VOUTN1 VSTO VDRVP VDRVN VDD VREF IBIAS ATEST
+ EN_P1 EN_P2 EN_N1 EN_N2 BRP0 BRP1 BRP2 BRP3 BRN0 BRN1 BRN2 BRN3 OXP OXN
+ ZS BELOW_P1 BELOW_P2 BELOW_N1 BELOW_STO ABOVE_P1 ABOVE_P2 ABOVE_N1 ABOVE_STO POR_N
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 ATDRIVE ATLEVEL

* power stage
Xpower VACI GND SOX SP1 SP2 SN1 SN2 PW GP1 GP2 GN1 GN2 GOX WP1 pstage

* power straps, met4 and met5 (floorplan sketch)
RVAC VAC VACI 0.025
RSP1 SP1 VOUTP1 0.025
RSP2 SP2 VOUTP2 0.025
RSN1 SN1 VOUTN1 0.025
RSN2 SN2 VSTO 0.025
RSOX SOX GND 0.00625
RPW PW VOUTN1 0.05 ; p-well taps around the NMOS
CVAC VACI GND 430f

* active diodes, each sensing across its own switch
* MP2's driver pulls its gate up to MP1's well, so that MP2 stays off with VAC above VOUTP1
Xdp1 KAP1 KOP1 VDRVP VDRVN NB DEN_P1 DBRP0 DBRP1 DBRP2 DBRP3 GDP1 VDRVP adiode_p
Xdp2 KAP2 KOP2 VDRVP VDRVN NB DEN_P2 DBRP0 DBRP1 DBRP2 DBRP3 GDP2 WGP2 adiode_p
Xdn1 KAN1 KON1 VDRVP VDRVN NB DEN_N1 DBRN0 DBRN1 DBRN2 DBRN3 GDN1 VDRVN adiode_n
Xdn2 KAN2 KON2 VDRVP VDRVN NB DEN_N2 DBRN0 DBRN1 DBRN2 DBRN3 GDN2 HOLD adiode_n

* sense lines, met1 4 um wide, 150 um
RKAP1 VACI KAP1 4.7
RKOP1 SP1 KOP1 4.7
RKAP2 VACI KAP2 4.7
RKOP2 SP2 KOP2 4.7
RKAN1 VACI KAN1 4.7
RKON1 SN1 KON1 4.7
RKAN2 VACI KAN2 4.7
RKON2 SN2 KON2 4.7
CKAP1 KAP1 GND 28f
CKOP1 KOP1 GND 28f
CKAP2 KAP2 GND 28f
CKOP2 KOP2 GND 28f
CKAN1 KAN1 GND 28f
CKON1 KON1 GND 28f
CKAN2 KAN2 GND 28f
CKON2 KON2 GND 28f

* gate buses, met3 10 um wide
* Each bus feeds its fingers along its length, so half its resistance is in series with the gate.
RGP1 GDP1 GP1 0.6
RGP2 GDP2 GP2 0.95
RGN1 GDN1 GN1 0.5
RGN2 GDN2 GN2 0.45
RGOX GDOX GOX 0.47
CGP1 GP1 GND 51f
CGP2 GP2 GND 82f
CGN1 GN1 GND 41f
CGN2 GN2 GND 37f
CGOX GOX GND 461f

* feed of MP2's driver from MP1's well, met3 10 um wide beside MP2's gate bus
RWGP2 WP1 WGP2 0.95
CWGP2 WGP2 GND 82f

* freewheel path
Xzcd VACI GND VDRVP VDRVN VDD NB ZP ZN ZS zcd
Xovp VDRVP VDRVN OV ovp
Xox ZP ZN DOXP DOXN OV VDRVP VDRVN GDOX OVLP OVLN HOLD oxdrv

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
Xs1 BEN_P1 VDD VDRVP VDRVN GND OVLP HOLD DEN_P1 lshift
Xs2 BEN_P2 VDD VDRVP VDRVN GND OVLP HOLD DEN_P2 lshift
Xs3 BEN_N1 VDD VDRVP VDRVN GND OVLN HOLD DEN_N1 lshift
Xs4 BEN_N2 VDD VDRVP VDRVN GND OVLN HOLD DEN_N2 lshift
Xs5 BBRP0 VDD VDRVP VDRVN GND VDRVN HOLD DBRP0 lshift
Xs6 BBRP1 VDD VDRVP VDRVN GND VDRVN HOLD DBRP1 lshift
Xs7 BBRP2 VDD VDRVP VDRVN GND VDRVN HOLD DBRP2 lshift
Xs8 BBRP3 VDD VDRVP VDRVN GND VDRVN HOLD DBRP3 lshift
Xs9 BBRN0 VDD VDRVP VDRVN GND VDRVN HOLD DBRN0 lshift
Xs10 BBRN1 VDD VDRVP VDRVN GND VDRVN HOLD DBRN1 lshift
Xs11 BBRN2 VDD VDRVP VDRVN GND VDRVN HOLD DBRN2 lshift
Xs12 BBRN3 VDD VDRVP VDRVN GND VDRVN HOLD DBRN3 lshift
Xs13 BOXP VDD VDRVP VDRVN GND VDRVN HOLD DOXP lshift
Xs14 BOXN VDD VDRVP VDRVN GND VDRVN HOLD DOXN lshift

* output sensing
Xhalf VREF GND VHALF odiv_half
Xvp1 DVP1 GND TP1L TP1H odiv_p1
Xvp2 DVP2 GND TP2L TP2H odiv_p2
Xvn1 DVN1 VREF TN1L TN1H odiv_n1
Xvst DVST VREF TSTL TSTH odiv_sto
RDVP1 VOUTP1 DVP1 37.5
RDVP2 VOUTP2 DVP2 37.5
RDVN1 VOUTN1 DVN1 37.5
RDVST VSTO DVST 37.5
Xc1 VREF TP1L VDD VDRVN NB BELOW_P1 ocmp
Xc2 TP1H VREF VDD VDRVN NB ABOVE_P1 ocmp
Xc3 VHALF TP2L VDD VDRVN NB BELOW_P2 ocmp
Xc4 TP2H VHALF VDD VDRVN NB ABOVE_P2 ocmp
Xc5 TN1L GND VDD VDRVN NB BELOW_N1 ocmp
Xc6 GND TN1H VDD VDRVN NB ABOVE_N1 ocmp
Xc7 TSTL GND VDD VDRVN NB BELOW_STO ocmp
Xc8 GND TSTH VDD VDRVN NB ABOVE_STO ocmp

* power-on reset
* HOLD keeps every shifter output low until the rails span enough for the drivers, and POR_N keeps the
* sequencer in reset until VDD is valid too.
Xpor VDRVP VDRVN VDD GND HOLD POR_N por

* bias and test access
Xbias IBIAS VDRVN NB bias
Xtest TP1L TP1H TP2L TP2H TN1L TN1H TSTL TSTH TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7
+ ATDRIVE ATLEVEL VDD GND ATEST atest

* signal wires between blocks, metal capacitance from the floorplan sketch
CNB NB GND 214f
CZP ZP GND 48f
CZN ZN GND 48f
CZS ZS GND 32f
COV OV GND 64f
COVLP OVLP GND 75f
COVLN OVLN GND 75f
CDENP1 DEN_P1 GND 16f
CDENP2 DEN_P2 GND 16f
CDENN1 DEN_N1 GND 16f
CDENN2 DEN_N2 GND 16f
CDBRP0 DBRP0 GND 48f
CDBRP1 DBRP1 GND 48f
CDBRP2 DBRP2 GND 48f
CDBRP3 DBRP3 GND 48f
CDBRN0 DBRN0 GND 32f
CDBRN1 DBRN1 GND 32f
CDBRN2 DBRN2 GND 32f
CDBRN3 DBRN3 GND 32f
CDOXP DOXP GND 21f
CDOXN DOXN GND 21f
CTP1L TP1L GND 37f
CTP1H TP1H GND 37f
CTP2L TP2L GND 37f
CTP2H TP2H GND 37f
CTN1L TN1L GND 37f
CTN1H TN1H GND 37f
CTSTL TSTL GND 37f
CTSTH TSTH GND 37f
CVHALF VHALF GND 21f
CBP1 BELOW_P1 GND 32f
CBP2 BELOW_P2 GND 32f
CBN1 BELOW_N1 GND 32f
CBST BELOW_STO GND 32f
CAP1 ABOVE_P1 GND 32f
CAP2 ABOVE_P2 GND 32f
CAN1 ABOVE_N1 GND 32f
CAST ABOVE_STO GND 32f
CENP1 EN_P1 GND 23f
CENP2 EN_P2 GND 23f
CENN1 EN_N1 GND 23f
CENN2 EN_N2 GND 23f
CBRP0 BRP0 GND 23f
CBRP1 BRP1 GND 23f
CBRP2 BRP2 GND 23f
CBRP3 BRP3 GND 23f
CBRN0 BRN0 GND 23f
CBRN1 BRN1 GND 23f
CBRN2 BRN2 GND 23f
CBRN3 BRN3 GND 23f
COXP OXP GND 23f
COXN OXN GND 23f
CHOLD HOLD GND 96f
CPORN POR_N GND 32f
CTSEL0 TSEL0 GND 23f
CTSEL1 TSEL1 GND 23f
CTSEL2 TSEL2 GND 23f
CTSEL3 TSEL3 GND 23f
CTSEL4 TSEL4 GND 23f
CTSEL5 TSEL5 GND 23f
CTSEL6 TSEL6 GND 23f
CTSEL7 TSEL7 GND 23f
CATDRIVE ATDRIVE GND 23f
CATLEVEL ATLEVEL GND 23f
CATEST ATEST GND 120f
.ends rectifier
