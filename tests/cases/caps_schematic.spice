* The cells of bench caps
* disc_front, from its schematic
.subckt disc_front INP INN OUTP OUTN VBP_DISC VDDA VSSA
XA1 XN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XB1 XP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XRP OUTP VDDA VSSA sky130_fd_pr__res_high_po w=0.69 l=11
.ends disc_front
