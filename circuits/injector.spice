* dobtoa calibration injector

.subckt injector CAL CAL_EN VCAL OUT VDDA VSSA

* select: plate at VCAL only while CAL_EN is high and CAL low
* The gates use L=0.25, because at L=0.15 they leak about 40 nA at fast_hot.
XMenb_n ENB CAL_EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMenb_p ENB CAL_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsel_na SEL CAL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsel_nb SEL ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsel_pa SELM CAL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMsel_pb SEL ENB SELM VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMselb_n SELB SEL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMselb_p SELB SEL VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94

* switches
* A transmission gate passes VCAL over its whole 0 to VDDA range. The
* pull-down is about 0.5 kohm, so the edge resistor sets the rise.
XMtg_n SW SEL VCAL VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtg_p SW SELB VCAL VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdown SW SELB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* edge resistor, about 4.3 kohm
* With the switch it gives R x C near 0.35 ns. Its length centres the 10-90 %
* rise in the 0.5 to 1.5 ns window, from 0.69 ns (ss, 1.89 V, low R and C) to
* 1.30 ns (ff, 1.71 V, high R and C).
XRedge SW BOT VSSA sky130_fd_pr__res_high_po w=0.69 l=8.2

* MIM, 5.9 x 5.9 um
* Sized for 100 fC at VCAL = VDDA = 1.71 V with low capacitance, where it is
* 63 fF (108 fC). C_drawn = 73.5 fF at typical and 84 fF at the high corner,
* so the 1 fC level is VCAL = 1 fC / 73.5 fF = 13.6 mV (0.86 to 1.15 fC).
XCmim OUT BOT sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9

* wire load estimates
* The kit's MIM model has no bottom-plate parasitic, so the met3 plate's
* share to substrate is added here with the switch node's wiring.
Cw_bot BOT VSSA 4.5f
Cw_sw SW VSSA 2f

.ends injector
