* dobtoa bench reference

* kit PMOS mirror on its own supply
* The chip reference is not counted in VDDA, and its current stops when the
* channel opens its IREF diode in power-down.
Vref_sup vref_sup 0 {vdd}
Iref_set refd 0 10u
XPr1 refd refd vref_sup vref_sup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPr2 iref refd vref_sup vref_sup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
