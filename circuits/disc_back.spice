* Discriminator stages 2 and 3 with output logic
.subckt disc_back INP INN HIT EN_DISC HIT_EN VBP_DISC VDDA VSSA
* The stage-1 outputs sit near VDDA, so every stage here has an NMOS input,
* with its sinks mirrored from a local diode.

* enable complement
XE0N ENB EN_DISC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE0P ENB EN_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* sink bias, 10 uA
* The sinks carry 0.5 pF of gate. Charging it from the shared reference diode at
* EN_DISC pulls that diode down and upsets the preamp and DAC lines for
* about 0.3 us, so the sinks get a diode of their own fed from VBP_DISC.
XBP NBK VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN NBK NBK VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The drawn diode shares its row with the stage-3 tail, which leaves one
* finger spare. It is held off with its source and drain on VSSA.
XBD VSSA NBK VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 2, nmos pair with resistor loads, 0.17 mA
* Low loads (5 kOhm) keep the pole above 5 GHz and limit the swing, so the
* stage comes out of saturation quickly when a pulse crosses the threshold.
XT2 TAIL2 NBK VSSA VSSA sky130_fd_pr__nfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
X2A S2N INP TAIL2 VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
X2B S2P INN TAIL2 VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Each load is two series units of the drawn array. The extra head of the
* second unit is paid for in length, so each load stays within 0.1 % of one
* l = 9.5 um body at every corner.
XR2P1 S2P R2P VSSA sky130_fd_pr__res_high_po w=0.69 l=4.19
XR2P2 R2P VDDA VSSA sky130_fd_pr__res_high_po w=0.69 l=4.19
XR2N1 S2N R2N VSSA sky130_fd_pr__res_high_po w=0.69 l=4.19
XR2N2 R2N VDDA VSSA sky130_fd_pr__res_high_po w=0.69 l=4.19

* stage 3, nmos pair with pmos mirror, 80 uA, O low on a hit
XT3 TAIL3 NBK VSSA VSSA sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
X3A O S2P TAIL3 VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X3B D3 S2N TAIL3 VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X3C D3 D3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
X3D O D3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The drawn pair has a dummy finger at each end of its two islands, held off
* between a drain and TAIL3.
X3E O VSSA TAIL3 VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0 as=0.58 pd=0 ps=4.58
X3F D3 VSSA TAIL3 VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0 as=0.58 pd=0 ps=4.58

* gain stage to full swing, C high on a hit
* XCP is half of the mirror device and XCN two reference units, so C trips with
* O at the mirror level and stage 3 adds no systematic offset.
XCP C O VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN C NBK VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamps
* A floating inverter input draws tens of uA at fast_hot, so every node that
* drives a gate is tied to a rail while EN_DISC is low.
XKD D3 EN_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKO O EN_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKC C ENB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hysteresis, about 5 uA pulled from INN while C is high
* The current flows only during a hit, so the rising threshold stays at VREF
* and the falling one lies about 3 mV (0.45 fC) below it. C drives the switch
* directly to keep the feedback loop short.
XSH INN C H VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH1 H NBK VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HIT gate
XG1N N C G1 VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG2N G1 HIT_EN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG1P N C VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG2P N HIT_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XONN HIT N VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP HIT N VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends disc_back
