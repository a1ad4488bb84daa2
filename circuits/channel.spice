* dobtoa channel

.subckt channel IN HIT IREF EN_BIAS EN_PA EN_DISC HIT_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL CAL_EN VCAL VDDA VSSA

* bias network
Xbias IREF EN_BIAS EN_PA EN_DISC VBP_PA VBPB_PA VBN_PA VCAS VBP_DISC VDDA VSSA bias

* front end
Xinj CAL CAL_EN VCAL IN VDDA VSSA injector
Xpa IN PA_OUT VBP_PA VBPB_PA VBN_PA VCAS VDDA VSSA preamp
Xpa_loads IN PA_OUT VDDA VSSA preamp_loads
Xdac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF VBP_PA VBPB_PA VBN_PA VCAS VDDA VSSA trim_dac

* discriminator
Xdf PA_OUT VREF DF_P DF_N VBP_DISC VDDA VSSA disc_front
Xdb DF_P DF_N HIT EN_DISC HIT_EN VBP_DISC VDDA VSSA disc_back

* wire load estimates
* Plain capacitors stand for the routing between blocks, about 0.1 fF/um of
* metal over substrate. The drawn cells carry their own wiring in the
* extracted netlist.
Cw_ref VREF VSSA 25f
Cw_dfp DF_P VSSA 5f
Cw_dfn DF_N VSSA 5f
Cw_hit HIT VSSA 20f
Cw_vbp_pa VBP_PA VSSA 40f
Cw_vbpb_pa VBPB_PA VSSA 40f
Cw_vbn_pa VBN_PA VSSA 40f
Cw_vcas VCAS VSSA 40f
Cw_vbp_disc VBP_DISC VSSA 40f

.ends channel

* preamplifier surroundings, shared by the channel and the preamp-alone bench
.subckt preamp_loads IN PA_OUT VDDA VSSA

* IN and PA_OUT wire load estimates
* PA_OUT keeps its estimate from the route between the preamp and disc_front
* ports until the channel is drawn and extracted as one. Both ports sit 9.0 um
* above their cells' bottom edges, so with the cells abutted the route is a
* metal2 strap under a micron long.
Cw_in IN VSSA 30f
Cw_pa_out PA_OUT VSSA 0.2f

* follower p-well to deep n-well junction
* Magic extracts no device for this junction, and the kit's diode model has a
* series resistance of a few pico-ohms that stalls the transient. The drawn
* well is 163 um2 with 51 um of edge. The kit's pw2dn figures (0.38 fF/um2,
* 0.36 fF/um at zero bias) at 1.16 V of reverse bias give 0.26 fF/um2 and
* 0.28 fF/um, so 57 fF.
Cw_pwell PA_OUT VDDA 57f

.ends preamp_loads
