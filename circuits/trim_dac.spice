* dobtoa threshold DAC

.subckt trim_dac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VBP_PA VBPB_PA VBN_PA VCAS VDDA VSSA

* trim buffers and complements
XI4b_n T4B TRIM4 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4b_p T4B TRIM4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4_n T4 T4B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4_p T4 T4B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3b_n T3B TRIM3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3b_p T3B TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3_n T3 T3B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3_p T3 T3B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2b_n T2B TRIM2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2b_p T2B TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2_n T2 T2B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2_p T2 T2B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1b_n T1B TRIM1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1b_p T1B TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1_n T1 T1B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1_p T1 T1B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0b_n T0B TRIM0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0b_p T0B TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0_n T0 T0B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0_p T0 T0B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* replica of the preamp at 3/8, in the preamp's finger widths
* The follower closes the diode loop, so the cascode drain sits at the preamp's
* cascode node and both input devices see the same Vds and current density.
* The replica's input is the largest term of the threshold spread, so it is
* 3/8 of the preamp (6 of its 16 fingers) and not smaller. The load and bleed
* gates are the preamp's own lines, so the mismatch of the bias mirrors is
* common to both branches. The follower body is tied to VBASE in its own
* isolated p-well, as in the preamp.
XMrep XR VBASE VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=56.25 L=0.15 nf=6 ad=8.156 as=10.88 pd=57.99 ps=77.32
XMrcas RD VCAS XR VSSA sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.15 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16
XMrbleed XR VBPB_PA VDDA VDDA sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMrload RD VBP_PA VDDA VDDA sky130_fd_pr__pfet_01v8 W=52.5 L=0.25 nf=6 ad=7.613 as=10.15 pd=54.24 ps=72.32
XMrsf VDDA RD VBASE VBASE sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* follower sink, 20 uA of follower plus the 25.5 units that land on VBASE
XMrsink VBASE VBN_PA VSSA VSSA sky130_fd_pr__nfet_01v8 W=7.5 L=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* unit gate, 12 units from one VBN_PA unit
* The units and the offset sink both come from the NMOS line, so the offset
* in LSB holds at every corner.
XMun PU VBN_PA VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMup0 PU PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup1 PU PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup2 PU PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup3 PU PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup4 PU PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup5 PU PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup6 PU PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup7 PU PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup8 PU PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup9 PU PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup10 PU PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMup11 PU PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold resistor and filter
* Rth x Iunit is about 1.10 mV, a step of 0.197 fC in charge at which HIT
* fires at typical, where the effective gain at the crossing is 5.6 mV/fC with
* every drawn cell extracted. It is set last, after every change that moves the
* gain or the discriminator's speed.
* The filter capacitor goes to VDDA, not VSSA. PA_OUT carries about 80 % of a
* fast VDDA step, because Y couples to VDDA through the load and the follower,
* and VREF must carry the same share, which 1.46 pF to VDDA gives in the supply
* bench. Rth x C lets VREF recover with the preamp.
XRth VREF VBASE VSSA sky130_fd_pr__res_high_po w=1.41 l=4.73
XCref VREF VDDA sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* offset sink, 6 LSB
* Two NMOS devices of W=2.2 in series carry 0.5 of a VBN_PA unit, which is 6.0
* DAC units, so code 16 sits 10 LSB above VBASE. With the 0.1 fC of overdrive
* that a pulse needs at that threshold, code 16 fires at 2 fC at typical.
XMsink1 VREF VBN_PA NS VSSA sky130_fd_pr__nfet_01v8 W=2.2 L=1 ad=0.638 as=0.638 pd=4.78 ps=4.78
XMsink2 NS VBN_PA VSSA VSSA sky130_fd_pr__nfet_01v8 W=2.2 L=1 ad=0.638 as=0.638 pd=4.78 ps=4.78

* binary-weighted unit sources, steered to VREF or to VBASE
* Units of W=1 L=4 run at 0.8 uA in strong inversion for matching. lvt
* switches keep the VREF side conducting at slow_cold.
XU0_0 D0 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr0 D0 T0 VREF VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb0 D0 T0B VBASE VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XU1_0 D1 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_1 D1 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr1 D1 T1 VREF VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb1 D1 T1B VBASE VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XU2_0 D2 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_1 D2 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_2 D2 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_3 D2 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr2 D2 T2 VREF VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb2 D2 T2B VBASE VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XU3_0 D3 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_1 D3 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_2 D3 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_3 D3 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_4 D3 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_5 D3 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_6 D3 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_7 D3 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr3 D3 T3 VREF VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb3 D3 T3B VBASE VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XU4_0 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_1 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_2 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_3 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_4 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_5 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_6 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_7 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_8 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_9 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_10 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_11 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_12 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_13 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_14 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4_15 D4 PU VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr4 D4 T4 VREF VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb4 D4 T4B VBASE VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends trim_dac
