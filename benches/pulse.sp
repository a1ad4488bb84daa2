dobtoa pulse: rise time of the preamplifier alone at 10 fC
.include $ROOT/circuits/preamp.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/disc_front.spice
.include $ROOT/circuits/channel.spice

.param qpad=10f tpad=2n

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/pins.spice

* bias lines from the bias block
Xbias iref en_bias en_pa en_disc vbp_pa vbpb_pa vbn_pa vcas vbp_disc vdda 0 bias

* pad: 4 pF and a 10 fC drift pulse leaving IN, rising in 10 ps
Cpad in 0 4p
Ipad in 0 pwl(0 0 {tpad} 0 {tpad+10p} {2*qpad/500p} {tpad+500p} 0)

* preamplifier under test
Xpa in pa_out vbp_pa vbpb_pa vbn_pa vcas vdda 0 preamp
Xpa_loads in pa_out vdda 0 preamp_loads

* load: discriminator input against the DAC threshold, stage-2 inputs as capacitors
Xdac trim4 trim3 trim2 trim1 trim0 vref vbp_pa vbpb_pa vbn_pa vcas vdda 0 trim_dac
Xdf pa_out vref df_p df_n vbp_disc vdda 0 disc_front
Cdf_p df_p 0 20f
Cdf_n df_n 0 20f

.control
set num_threads=1
save pa_out
tran 2p 14n
meas tran vbase avg v(pa_out) from=1n to=1.9n
meas tran vpeak max v(pa_out) from=2n to=12n
let level10 = vbase + 0.1*(vpeak - vbase)
let level90 = vbase + 0.9*(vpeak - vbase)
meas tran t10 when v(pa_out)=level10 rise=1 td=2n
meas tran t90 when v(pa_out)=level90 rise=1 td=2n
let rise_ns = (t90 - t10)*1e9
let gain_mv_fc = (vpeak - vbase)/10*1e3
print rise_ns gain_mv_fc
.endc
.end
