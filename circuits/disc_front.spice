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

* input quad, common centroid A B B A, 40 um2 per side
* The n-well is tied to the tail to remove the body effect. Each device is
* eight fingers of 7.15 um in one row, with dummies at both ends.
XA1 XN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=57.2 L=0.35 nf=8 ad=8.294 as=10.37 pd=57.78 ps=72.2
XB1 XP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=57.2 L=0.35 nf=8 ad=8.294 as=10.37 pd=57.78 ps=72.2
XB2 XP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=57.2 L=0.35 nf=8 ad=8.294 as=10.37 pd=57.78 ps=72.2
XA2 XN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=57.2 L=0.35 nf=8 ad=8.294 as=10.37 pd=57.78 ps=72.2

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

* loads, 5.8 kOhm to VDDA
XRP OUTP VDDA VSSA sky130_fd_pr__res_high_po w=0.69 l=11
XRN OUTN VDDA VSSA sky130_fd_pr__res_high_po w=0.69 l=11
.ends disc_front
