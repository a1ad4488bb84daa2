* Discriminator stages 2 and 3 with output logic
.subckt disc_back INP INN HIT EN_DISC HIT_EN VBP_DISC VBN_DISC VDDA VSSA
* VBN_DISC is left unconnected. Every stage here has a PMOS input, because the
* stage-1 outputs sit too low for an NMOS pair and its tail at fast_hot.

* enable complement
XE0N ENB EN_DISC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE0P ENB EN_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* stage 2, lvt pmos pair, 0.10 mA
XT2 TAIL2 VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=47 L=1 ad=13.63 as=13.63 pd=94.58 ps=94.58
X2A S2N INP TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
X2B S2P INN TAIL2 TAIL2 sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XR2P S2P VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=18
XR2N S2N VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=18

* stage 3, lvt pmos pair with nmos mirror, 80 uA
XT3 TAIL3 VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=38 L=1 ad=11.02 as=11.02 pd=76.58 ps=76.58
X3A D3 S2P TAIL3 TAIL3 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
X3B O S2N TAIL3 TAIL3 sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
X3C D3 D3 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
X3D O D3 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gain stage to full swing, C low on a hit
* XCN is half of the mirror device and XCP two reference units, so C trips with
* O at the mirror level and stage 3 adds no systematic offset.
XCN C O VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCP C VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* power-down clamps
* A floating inverter input draws tens of uA at fast_hot, so every node that
* drives a gate is tied to a rail while EN_DISC is low.
XKD D3 ENB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKO O ENB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKC C EN_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decision buffers
XI1N K C VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P K C VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2N KB K VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P KB K VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* hysteresis
* Three stacked reference units give about 3 uA, steered into the stage-1 load
* on the winning side. The hysteresis is 2 x Ih / gm1 referred to PA_OUT, about
* 3 mV or 0.4 fC, which stops chatter on slow edges.
XH1 H1 VBP_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2 H2 VBP_DISC H1 VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH3 H VBP_DISC H2 VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP INP K H VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN INN KB H VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HIT gate
XG1N N K G1 VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG2N G1 HIT_EN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG1P N K VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG2P N HIT_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XONN HIT N VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP HIT N VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends disc_back
