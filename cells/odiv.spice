.subckt odiv_p1 OUT REF LOW HIGH

* upper string
XRupper1 OUT upper1 0 sky130_fd_pr__res_high_po w=1.41 l=170.11
XRupper2 upper1 upper2 0 sky130_fd_pr__res_high_po w=1.41 l=170.11
XRupper3 upper2 upper3 0 sky130_fd_pr__res_high_po w=1.41 l=170.11
XRupper4 upper3 upper4 0 sky130_fd_pr__res_high_po w=1.41 l=170.11
XRupper5 upper4 LOW 0 sky130_fd_pr__res_high_po w=1.41 l=170.11

* window, 1.4 % of the target wide (0.7 % each side), centred by the trim
XRwindow LOW HIGH 0 sky130_fd_pr__res_high_po w=1.41 l=13.31

* lower string
XRlower1 HIGH lower1 0 sky130_fd_pr__res_high_po w=1.41 l=170.11
XRlower2 lower1 lower2 0 sky130_fd_pr__res_high_po w=1.41 l=170.11
XRlower3 lower2 lower3 0 sky130_fd_pr__res_high_po w=1.41 l=170.11
XRlower4 lower3 lower4 0 sky130_fd_pr__res_high_po w=1.41 l=170.11
XRlower5 lower4 lower5 0 sky130_fd_pr__res_high_po w=1.41 l=170.11
XRtrim lower5 REF 0 sky130_fd_pr__res_high_po w=1.41 l=171.67 ; one unit plus the centring trim

.ends odiv_p1

.subckt odiv_p2 OUT REF LOW HIGH

* upper string
XRupper1 OUT upper1 0 sky130_fd_pr__res_high_po w=1.41 l=84.45
XRupper2 upper1 upper2 0 sky130_fd_pr__res_high_po w=1.41 l=84.45
XRupper3 upper2 upper3 0 sky130_fd_pr__res_high_po w=1.41 l=84.45
XRupper4 upper3 upper4 0 sky130_fd_pr__res_high_po w=1.41 l=84.45
XRupper5 upper4 LOW 0 sky130_fd_pr__res_high_po w=1.41 l=84.45

* window, 1.4 % of the target wide (0.7 % each side), centred by the trim
XRwindow LOW HIGH 0 sky130_fd_pr__res_high_po w=1.41 l=6.05

* lower string
XRlower1 HIGH lower1 0 sky130_fd_pr__res_high_po w=1.41 l=84.45
XRlower2 lower1 lower2 0 sky130_fd_pr__res_high_po w=1.41 l=84.45
XRlower3 lower2 lower3 0 sky130_fd_pr__res_high_po w=1.41 l=84.45
XRlower4 lower3 lower4 0 sky130_fd_pr__res_high_po w=1.41 l=84.45
XRlower5 lower4 lower5 0 sky130_fd_pr__res_high_po w=1.41 l=84.45
XRtrim lower5 REF 0 sky130_fd_pr__res_high_po w=1.41 l=85.23 ; one unit plus the centring trim

.ends odiv_p2

.subckt odiv_n1 OUT REF LOW HIGH

* upper string
XRupper1 REF upper1 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRupper2 upper1 upper2 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRupper3 upper2 upper3 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRupper4 upper3 upper4 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRupper5 upper4 upper5 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRupper6 upper5 HIGH 0 sky130_fd_pr__res_high_po w=1.41 l=171.10

* window, 1.4 % of the target wide (0.7 % each side), centred by the trim
XRwindow HIGH LOW 0 sky130_fd_pr__res_high_po w=1.41 l=8.21

* lower string
XRlower1 LOW lower1 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRlower2 lower1 lower2 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRlower3 lower2 lower3 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRlower4 lower3 lower4 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRlower5 lower4 lower5 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRlower6 lower5 lower6 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRlower7 lower6 lower7 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRlower8 lower7 lower8 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRlower9 lower8 lower9 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRlower10 lower9 lower10 0 sky130_fd_pr__res_high_po w=1.41 l=171.10
XRtrim lower10 OUT 0 sky130_fd_pr__res_high_po w=1.41 l=174.96 ; one unit plus the centring trim

.ends odiv_n1

.subckt odiv_sto OUT REF LOW HIGH

* upper string
XRupper1 REF upper1 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRupper2 upper1 upper2 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRupper3 upper2 upper3 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRupper4 upper3 upper4 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRupper5 upper4 upper5 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRupper6 upper5 HIGH 0 sky130_fd_pr__res_high_po w=1.41 l=171.18

* window, 1.4 % of the target wide (0.7 % each side), centred by the trim
XRwindow HIGH LOW 0 sky130_fd_pr__res_high_po w=1.41 l=7.52

* lower string
XRlower1 LOW lower1 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRlower2 lower1 lower2 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRlower3 lower2 lower3 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRlower4 lower3 lower4 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRlower5 lower4 lower5 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRlower6 lower5 lower6 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRlower7 lower6 lower7 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRlower8 lower7 lower8 0 sky130_fd_pr__res_high_po w=1.41 l=171.18
XRtrim lower8 OUT 0 sky130_fd_pr__res_high_po w=1.41 l=173.32 ; one unit plus the centring trim

.ends odiv_sto

.subckt odiv_half VREF RETURN MID

XRupper1 VREF upper 0 sky130_fd_pr__res_high_po w=1.41 l=258.92
XRupper2 upper MID 0 sky130_fd_pr__res_high_po w=1.41 l=258.92
XRlower1 MID lower 0 sky130_fd_pr__res_high_po w=1.41 l=258.92
XRlower2 lower RETURN 0 sky130_fd_pr__res_high_po w=1.41 l=258.92

.ends odiv_half
