* dobtoa bias network

.subckt bias IREF EN_BIAS EN_PA EN_DISC VBP_PA VBPB_PA VBN_PA VCAS VBP_DISC VDDA VSSA

* bias enable, buffered
XIbias_n BIAS_OFF EN_BIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIbias_p BIAS_OFF EN_BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIbon_n BIAS_ON BIAS_OFF VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIbon_p BIAS_ON BIAS_OFF VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* preamp enable, EN_PA and EN_BIAS
XNpa_n1 PA_OFF EN_PA NPA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNpa_n2 NPA EN_BIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNpa_p1 PA_OFF EN_PA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNpa_p2 PA_OFF EN_BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIpa_n PA_ON PA_OFF VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIpa_p PA_ON PA_OFF VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* discriminator enable, EN_DISC and EN_BIAS
XNdisc_n1 DISC_OFF EN_DISC NDISC VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNdisc_n2 NDISC EN_BIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNdisc_p1 DISC_OFF EN_DISC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNdisc_p2 DISC_OFF EN_BIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIdisc_n DISC_ON DISC_OFF VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIdisc_p DISC_ON DISC_OFF VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference diode, also the VBN_PA unit (nfet W=2 L=1 at 10 uA)
* The series switch opens the pin in power-down, so the reference current stops
* there and is never drawn from a clamped node.
XSref IREF BIAS_ON NREF VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref NREF NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCref NREF BIAS_OFF VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirrors into the PMOS diodes, 10 uA each
XMn_bp PBP NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn_bb PBB NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn_bd PBD NREF VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS diodes, 10 uA each
* The VBP_PA unit (W=6.3 L=0.25) and the VBPB_PA unit (W=1.2 L=0.5) set 0.2 mA
* in the preamp load and 0.5 mA in the bleed. The VBP_DISC unit is W=4 L=1.
XMp_bp PBP PBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.3 L=0.25 ad=1.827 as=1.827 pd=13.18 ps=13.18
XMp_bb PBB PBB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMp_bd PBD PBD VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode clamps
XCp_bp PBP BIAS_ON VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCp_bb PBB BIAS_ON VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCp_bd PBD BIAS_ON VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode bias
* A diode at the cascode's current density sits on 30 kOhm, so it copies the
* cascode's Vgs and body effect and the input device gets about 0.3 V of Vds.
XMp_cas NCAS PBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.3 L=0.25 ad=1.827 as=1.827 pd=13.18 ps=13.18
XMn_cas NCAS NCAS NCS VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRcas NCS VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=31.5
XCn_cas NCAS BIAS_OFF VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamp line switches
* lvt transmission gates, because a regular pair barely conducts at mid-rail at
* slow_cold and would stretch the settling to microseconds.
XTbp_n PBP PA_ON PBP_S VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTbp_p PBP PA_OFF PBP_S VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTbb_n PBB PA_ON PBB_S VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTbb_p PBB PA_OFF PBB_S VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTbn_n NREF PA_ON NBN_S VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTbn_p NREF PA_OFF NBN_S VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTcas_n NCAS PA_ON NCAS_S VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTcas_p NCAS PA_OFF NCAS_S VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamp line filters, 50 kOhm and 1 pF
* The 3 MHz corner keeps the noise of the 50x bleed mirror out of the pulse band,
* and the lines settle to 1 mV about 0.5 us after EN_PA at slow_cold.
XRf_bp PBP_S VBP_PA VSSA sky130_fd_pr__res_high_po w=0.35 l=53.5
XRf_bb PBB_S VBPB_PA VSSA sky130_fd_pr__res_high_po w=0.35 l=53.5
XRf_bn NBN_S VBN_PA VSSA sky130_fd_pr__res_high_po w=0.35 l=53.5
XRf_cas NCAS_S VCAS VSSA sky130_fd_pr__res_high_po w=0.35 l=53.5
XCf_bp VBP_PA VDDA sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCf_bb VBPB_PA VDDA sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCf_bn VBN_PA VSSA sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCf_cas VCAS VSSA sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* preamp line clamps
XKbp VBP_PA PA_ON VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKbb VBPB_PA PA_ON VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKbn VBN_PA PA_OFF VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKcas VCAS PA_OFF VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discriminator line switch and clamp
XTbd_n PBD DISC_ON VBP_DISC VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTbd_p PBD DISC_OFF VBP_DISC VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKbd VBP_DISC DISC_ON VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends bias
