* Discriminator first stage
.subckt disc_front INP INN OUTP OUTN VBP_DISC VDDA VSSA

* tail, 0.35 mA
* The tail runs at 0.4 to 1.0 V of Vsd, well below the reference diode, and
* gives about 85 % of its unit ratio there.
XT1 TAIL VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=42 L=1 ad=12.18 as=12.18 pd=84.58 ps=84.58
XT2 TAIL VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=42 L=1 ad=12.18 as=12.18 pd=84.58 ps=84.58
XT3 TAIL VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=42 L=1 ad=12.18 as=12.18 pd=84.58 ps=84.58
XT4 TAIL VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=42 L=1 ad=12.18 as=12.18 pd=84.58 ps=84.58

* tail bypass, about 1 pF
* Holding the tail at AC ground stops a pulse on INP from lifting the tail and
* kicking VREF through the INN gates. It lowers the effective threshold by about
* 0.07 fC and costs the preamp about 5 degrees of phase margin.
XCT VSSA TAIL VSSA VSSA sky130_fd_pr__nfet_01v8 W=25 L=5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16

* input quad, common centroid, 40 um2 per side
* Two-finger units in one row, in the order below, between dummy fingers at
* both ends, so both sides share one centroid and see the same diffusion ends.
* The n-well is tied to the tail to remove the body effect.
XA1 XN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XB1 XP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XB2 XP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XA2 XN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XB3 XP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XA3 XN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XA4 XN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XB4 XP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XA5 XN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XB5 XP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XB6 XP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XA6 XN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XB7 XP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XA7 XN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XA8 XN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05
XB8 XP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35 nf=2 ad=2.0735 as=2.5925 pd=14.445 ps=18.05

* sink and cascode bias, 10 uA
* The cascode gate sits 0.2 V above the sink gate, so the folding node stays
* near 0.35 V and the sinks keep out of triode at slow_cold.
XBP VC VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC VC NB VSSA sky130_fd_pr__res_high_po w=0.35 l=21
XBN NB NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding sinks, 24 units of 2 um fingers
* Each sink carries half the tail plus about 55 uA for its cascode. Fingers as
* wide as the diode keep the ratio, and with it the output level, over corners.
XSP XP NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=48 L=1 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
XSN XN NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=48 L=1 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54

* cascodes
* A small lvt device keeps the output capacitance low.
XCP OUTP VC XP VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCN OUTN VC XN VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* loads, 9 kOhm to VDDA
* The DC gain refers the offset of stage 2 to the input, where it was the second
* largest term of the threshold spread at fast_hot. 9 kOhm gives a DC gain of
* about 9 there and still leaves stage 2's tail 0.2 V over Vdsat at slow_cold.
XRP OUTP VDDA VSSA sky130_fd_pr__res_high_po w=0.69 l=17
XRN OUTN VDDA VSSA sky130_fd_pr__res_high_po w=0.69 l=17
.ends disc_front
