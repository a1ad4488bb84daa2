* dobtoa channel

.subckt channel IN HIT IREF EN_BIAS EN_PA EN_DISC HIT_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL CAL_EN VCAL VDDA VSSA

* bias network
Xbias IREF EN_BIAS EN_PA EN_DISC VBP_PA VBPB_PA VBN_PA VCAS VBP_DISC VDDA VSSA bias

* front end
Xinj CAL CAL_EN VCAL IN VDDA VSSA injector
Xpa IN PA_OUT VBP_PA VBPB_PA VBN_PA VCAS VDDA VSSA preamp
Xdac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VBP_PA VBN_PA VCAS VDDA VSSA trim_dac

* discriminator
Xdf PA_OUT VREF DF_P DF_N VBP_DISC VDDA VSSA disc_front
Xdb DF_P DF_N HIT EN_DISC HIT_EN VBP_DISC VDDA VSSA disc_back

* wire load estimates
* Plain capacitors stand for routing, about 0.1 fF/um of metal over substrate;
* extraction replaces them once the core is drawn.
Cw_in IN VSSA 30f
Cw_pa PA_OUT VSSA 15f
Cw_ref VREF VSSA 25f
Cw_dfp DF_P VSSA 5f
Cw_dfn DF_N VSSA 5f
Cw_hit HIT VSSA 20f
Cw_vbp_pa VBP_PA VSSA 40f
Cw_vbpb_pa VBPB_PA VSSA 40f
Cw_vbn_pa VBN_PA VSSA 40f
Cw_vcas VCAS VSSA 40f
Cw_vbp_disc VBP_DISC VSSA 40f

* follower p-well to deep n-well junction
* Magic extracts no device for this junction, and the kit's diode model has a
* series resistance of a few pico-ohms that stalls the transient. The kit's
* pw2dn figures (0.39 fF/um2, 0.37 fF/um at zero bias) at about 1.2 V of
* reverse bias give 0.27 fF/um2 and 0.28 fF/um, so about 200 um2 and 60 um of
* well make 70 fF.
Cw_pwell PA_OUT VDDA 70f

.ends channel
