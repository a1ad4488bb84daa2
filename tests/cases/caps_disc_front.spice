* The cells of bench caps
* preamp, extracted by Magic
.subckt preamp IN PA_OUT VBP_PA VBPB_PA VBN_PA VCAS VDDA VSSA
X0 x IN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt ad=1.36 pd=9.98 as=1.36 ps=9.98 w=9.4 l=0.15
Cw0 x xp 9e-15
Cw1 INP VSSA 9e-15
.ends preamp

* disc_front, extracted by Magic
.subckt disc_front INP INN OUTP OUTN VBP_DISC VDDA VSSA
X0 tail INP xn tail sky130_fd_pr__pfet_01v8_lvt ad=1.03675 pd=7.44 as=1.03675 ps=7.44 w=7.15 l=0.35
X1 tail INN xp tail sky130_fd_pr__pfet_01v8_lvt ad=1.03675 pd=7.44 as=1.03675 ps=7.44 w=7.15 l=0.35
X2 xp nb VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
Cw0 INN INP 1e-15
Cw1 INN xp 2e-15
Cw2 INP xn 3e-15
Cw3 xn xp 5e-16
Cw4 xp VSSA 4.25e-15
Cw5 xn VSSA 5.125e-15
Cw6 INP tail 6f
Cw7 INN tail
+ 7.5e-15
Cw8 OUTP xp 1.25e-15
Cw9 xn xn 3e-15
.ends disc_front
