* Discriminator first stage
.subckt disc_front INP INN OUTP OUTN VBP_DISC VDDA VSSA

* tail, 0.40 mA
* Sized at 47 reference units, because the tail runs at 0.4 to 1.0 V of Vsd,
* well below the reference diode, and loses about 20 % of its current there.
XT1 TAIL VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=47 L=1 ad=13.63 as=13.63 pd=94.58 ps=94.58
XT2 TAIL VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=47 L=1 ad=13.63 as=13.63 pd=94.58 ps=94.58
XT3 TAIL VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=47 L=1 ad=13.63 as=13.63 pd=94.58 ps=94.58
XT4 TAIL VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=47 L=1 ad=13.63 as=13.63 pd=94.58 ps=94.58

* input quad, common centroid A B / B A, 40.6 um2 per side
* Minimum L and a wide pair keep Vsg near 0.62 V at slow_cold, so the
* tail keeps its Vsd above Vdsat with the inputs at 0.71 V and VDDA at 1.71 V.
* The n-well is tied to the tail to remove the body effect.
XA1 OUTN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=58 L=0.35 ad=16.82 as=16.82 pd=116.58 ps=116.58
XB1 OUTP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=58 L=0.35 ad=16.82 as=16.82 pd=116.58 ps=116.58
XB2 OUTP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=58 L=0.35 ad=16.82 as=16.82 pd=116.58 ps=116.58
XA2 OUTN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=58 L=0.35 ad=16.82 as=16.82 pd=116.58 ps=116.58

* loads, 3.2 kOhm
* The output level (0.64 V typical) is a compromise. A lower level starves the
* pair's Vsd at fast_hot, and a higher one leaves the stage-2 tail no headroom
* at slow_cold.
XRP OUTP VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=12.7
XRN OUTN VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=12.7
.ends disc_front
