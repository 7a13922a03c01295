.subckt ocmp INP INN VDD VDRVN NB Y

* input pair
XMtail tail NB VDRVN VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=2 nf=1 ad=0.512 as=0.512 pd=2.88 ps=2.88 ; 2 uA, a fifth of the bias unit
XMinp a INP tail VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=3.2 as=6.4 pd=11.28 ps=22.56 ; weak inversion, 20 um2, area traded for a 60 ns response
XMinn b INN tail VDRVN sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=2 ad=3.2 as=6.4 pd=11.28 ps=22.56 ; weak inversion, 20 um2, area traded for a 60 ns response

* diode loads
XMloada a a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28 ; low gm/id against offset, short for speed
XMloadb b b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28 ; low gm/id against offset, short for speed

* current comparison referred to ground
XMup z a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28 ; matched copy of the load
XMref m b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=1.28 as=1.28 pd=5.28 ps=5.28 ; matched copy of the load
XMmirror m m 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.58 as=0.58 pd=3.16 ps=3.16 ; long against offset
XMdown z m 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.58 as=0.58 pd=3.16 ps=3.16 ; long against offset

* output buffer
XMinvp zb z VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=2.84 ps=2.84 ; long, slow input edge
XMinvn zb z 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2 ps=2 ; long, slow input edge
XMbufp Y zb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=2.84 ps=2.84
XMbufn Y zb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2 ps=2

.ends ocmp
