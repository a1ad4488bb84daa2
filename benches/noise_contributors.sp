dobtoa noise contributors: per-device noise at PA_OUT and at the discriminator output
.include $ROOT/circuits/channel.spice

* KLU gives wrong .noise results, so the sparse solver is named here
.option sparse

.param qbig=10f tbig=2n

.include $ROOT/benches/supplies.spice

.include $ROOT/benches/harness.spice

* pad: 4 pF and one 10 fC drift pulse leaving IN, rising in 10 ps and falling to zero at 500 ps
Cpad in 0 4p
Ipad in 0 dc 0 ac 1 pwl(0 0 {tbig} 0 {tbig+10p} {2*qbig/500p} {tbig+500p} 0)

.control
set num_threads=1

* capacitance on IN and the input device at the operating point
op
let cin_device_f = @m.xch.xpa.xmin.msky130_fd_pr__nfet_01v8_lvt[cgg]
let gm_in_s = @m.xch.xpa.xmin.msky130_fd_pr__nfet_01v8_lvt[gm]
let cin_injector_f = @c.xch.xinj.xcmim.c1[capacitance]
let cf_f = @c.xch.xpa.xcf.c1[capacitance]
let cin_wire_f = @c.xch.cw_in[capacitance]
let cin_pad_f = @cpad[capacitance]

* output noise between PA_OUT and VREF, every device
echo "running .noise at PA_OUT - VREF, 1 kHz to 10 GHz"
noise v(xch.pa_out, xch.vref) ipad dec 20 1k 10G 1
setplot noise1
wrdata spectrum.txt inoise_spectrum onoise_spectrum
setplot noise2
let noise_pa_v = onoise_total
print all > contributors_pa.txt

* output noise of the discriminator's first stage, every device
echo "running .noise at DF_P - DF_N, 1 kHz to 10 GHz"
noise v(xch.df_p, xch.df_n) ipad dec 20 1k 10G 1
setplot noise4
let noise_df_v = onoise_total
print all > contributors_df.txt

* gain of the discriminator's first stage at 10 MHz
ac lin 1 10meg 10meg
let disc_gain = mag(v(xch.df_p) - v(xch.df_n))/mag(v(xch.pa_out) - v(xch.vref))
echo "disc_gain = $&disc_gain"

* charge gain from a 10 fC transient
echo "running the 10 fC transient"
save xch.pa_out
tran 2p 12n
let vo = v(xch.pa_out)
meas tran vbase avg vo from=1n to=1.9n
meas tran vpeak max vo from=2n to=12n

* figures
let gain_v_fc = (vpeak - vbase)/10
let gain_mv_fc = gain_v_fc*1e3
let noise_pa_uv = noise2.noise_pa_v*1e6
let noise_df_uv = noise4.noise_df_v*1e6
let noise_fc = noise2.noise_pa_v/gain_v_fc
let cin_device_ff = op1.cin_device_f*1e15
let cin_injector_ff = op1.cin_injector_f*1e15
let cin_wire_ff = op1.cin_wire_f*1e15
let cin_pad_ff = op1.cin_pad_f*1e15
let cf_ff = op1.cf_f*1e15
let gm_in_ms = op1.gm_in_s*1e3
echo "gain_mv_fc = $&gain_mv_fc"
echo "noise_pa_uv = $&noise_pa_uv"
echo "noise_df_uv = $&noise_df_uv"
echo "noise_fc = $&noise_fc"
echo "cin_pad_ff = $&cin_pad_ff"
echo "cin_wire_ff = $&cin_wire_ff"
echo "cin_injector_ff = $&cin_injector_ff"
echo "cin_device_ff = $&cin_device_ff"
echo "cf_ff = $&cf_ff"
echo "gm_in_ms = $&gm_in_ms"
.endc
.end
