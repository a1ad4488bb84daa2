dobtoa disc_gain: small-signal gain of the first discriminator stage
.include $ROOT/circuits/disc_front.spice
.include $ROOT/circuits/preamp.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/disc_back.spice

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/pins.spice

* operating point from the preamplifier and the DAC, with the 4 pF pad
Xbias iref en_bias en_pa en_disc vbp_pa vbpb_pa vbn_pa vcas vbp_disc vdda 0 bias
Cpad in 0 4p
Xpa in pa_out vbp_pa vbpb_pa vbn_pa vcas vdda 0 preamp
Xdac trim4 trim3 trim2 trim1 trim0 vref vbp_pa vbpb_pa vbn_pa vcas vdda 0 trim_dac

* stage under test, loaded by stages 2 and 3
Xdf pa_out vref df_p df_n vbp_disc vdda 0 disc_front
Xdb df_p df_n hit en_disc hit_en vbp_disc vdda 0 disc_back

* test current into IN, so PA_OUT carries the preamplifier's own signal
Itest 0 in dc 0 ac 1

.control
set num_threads=1
ac dec 20 1meg 10g
let gain = mag((v(df_p) - v(df_n))/(v(pa_out) - v(vref)))
meas ac gain_1ghz find gain at=1e9
meas ac gain_10mhz find gain at=1e7
let bandwidth_ratio = gain_1ghz/gain_10mhz
print gain_1ghz gain_10mhz bandwidth_ratio
.endc
.end
