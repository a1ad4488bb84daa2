* dobtoa preamplifier

.subckt preamp IN PA_OUT VBP_PA VBPB_PA VBN_PA VCAS VDDA VSSA

* input device, 0.7 mA
* A .noise run of this device alone (0.7 mA, Vds 0.34 V, 27 C) gives gm 13.4 mS
* and gamma 1.78, so e_n = sqrt(4kT gamma / gm) is 1.48 nV/sqrt(Hz). Sixteen
* fingers, each contacted at both ends, keep the gate resistance a small part
* of that.
XMin X IN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=150 L=0.15 nf=16 ad=21.75 as=24.47 pd=154.6 ps=174.0

* cascode, 0.2 mA
XMcas Y VCAS X VSSA sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9

* bleed, 0.5 mA at 0.27 V of overdrive
XMbleed X VBPB_PA VDDA VDDA sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* load, 0.2 mA at 0.11 V of Vdsat
* L=0.25 keeps the drain capacitance on Y low for the Vdsat that the slow_cold
* swing needs. Fingers of 8.75 um let the trim DAC's 1/8 and 1/4 replicas
* use whole fingers of the same width.
XMload Y VBP_PA VDDA VDDA sky130_fd_pr__pfet_01v8 W=140 L=0.25 nf=16 ad=20.3 as=22.84 pd=144.6 ps=162.7

* follower, 0.15 mA
* The body is tied to the source in an isolated p-well (deep n-well at VDDA),
* because body effect would add 0.1 V to Y and leave no swing at slow_cold.
* L=1 lowers the lvt threshold further. The well junction to the deep n-well
* is entered in the channel netlist, beside the wire loads.
XMsf VDDA Y PA_OUT PA_OUT sky130_fd_pr__nfet_01v8_lvt W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMsink PA_OUT VBN_PA VSSA VSSA sky130_fd_pr__nfet_01v8 W=30 L=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* discharge diode, off at rest
* After the preamplifier saturates, Rf alone drains the input too slowly for
* the time over threshold at 100 fC. The diode conducts only once PA_OUT
* stands well above IN, and its Vgs is zero at rest.
XMdis IN IN PA_OUT PA_OUT sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* feedback, 20 kOhm and 80 fF
* Cf leaves 62 degrees of phase margin at slow_cold, the worst corner here.
XRf PA_OUT IN VSSA sky130_fd_pr__res_high_po w=0.35 l=20.5
XCf PA_OUT IN sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32

.ends preamp
