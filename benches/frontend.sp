dobtoa frontend: noise, rise time and jitter estimate at PA_OUT
.include $ROOT/circuits/channel.spice

* KLU gives wrong .noise results, so the sparse solver is named here
.option sparse

.param qbig=10f qsmall=4f tbig=2n tsmall=22n

.include $ROOT/benches/supplies.spice

.include $ROOT/benches/harness.spice

* pad: 4 pF and two drift pulses leaving IN, 10 fC then 4 fC
* Each pulse rises in 10 ps and falls linearly to zero at 500 ps.
Cpad in 0 4p
Ipad in 0 dc 0 ac 1 pwl(0 0 {tbig} 0 {tbig+10p} {2*qbig/500p} {tbig+500p} 0
+ {tsmall} 0 {tsmall+10p} {2*qsmall/500p} {tsmall+500p} 0)

* check resistor of the drawn feedback resistor's model, 1 kHz to 1 MHz
* It must show about 18 uV of thermal noise, 4kTR over 1 MHz at 20 kOhm.
XRchk rchk 0 0 sky130_fd_pr__res_high_po_0p35 l=20.5
Cchk rchk 0 1p
Ichk 0 rchk dc 0 ac 1

.control
set num_threads=1

* operating point
op
let baseline_v = v(xch.pa_out)
let cascode_v = v(xch.xpa.y)
let swing_v = v(vdda) - v(xch.xpa.y)

* output noise between PA_OUT and VREF
echo "running .noise, 1 kHz to 10 GHz"
noise v(xch.pa_out, xch.vref) ipad dec 20 1k 10G 100000
setplot noise2
let noise_rms_v = onoise_total

* void the run if the feedback resistor's model is silent in .noise
echo "running .noise on the check resistor"
noise v(rchk) ichk dec 10 1k 1meg
setplot noise4
let rf_noise_v = onoise_total
let rf_noisy = rf_noise_v gt 1e-6
let rf_check = 1/rf_noisy

* transients, 10 fC at 2 ns and 4 fC at 22 ns
echo "running the 10 fC and 4 fC transients"
save xch.pa_out
tran 2p 34n
let vo = v(xch.pa_out)
let dvo = deriv(vo)
meas tran vbase avg vo from=1n to=1.9n
meas tran vpeak max vo from=2n to=12n
let amp = vpeak - vbase
let level10 = vbase + 0.1*amp
let level90 = vbase + 0.9*amp
let level2fc = vbase + 0.2*amp
meas tran t10 when vo=level10 rise=1 td=2n
meas tran t90 when vo=level90 rise=1 td=2n
meas tran t2big when vo=level2fc rise=1 td=2n
meas tran t2small when vo=level2fc rise=1 td=22n
meas tran slope_big find dvo at=t2big
meas tran slope_small find dvo at=t2small

* figures
let gain_v_fc = amp/10
let gain_mv_fc = gain_v_fc*1e3
let noise_fc = noise2.noise_rms_v/gain_v_fc*noise4.rf_check
let rise_ns = (t90 - t10)*1e9
let jitter_10fc_ps = noise2.noise_rms_v/slope_big*1e12
let jitter_4fc_ps = noise2.noise_rms_v/slope_small*1e12
let rf_noise_uv = noise4.rf_noise_v*1e6
let baseline_v = op1.baseline_v
let cascode_v = op1.cascode_v
let swing_v = op1.swing_v
echo "noise_fc = $&noise_fc"
echo "rise_ns = $&rise_ns"
echo "jitter_10fc_ps = $&jitter_10fc_ps"
echo "jitter_4fc_ps = $&jitter_4fc_ps"
echo "gain_mv_fc = $&gain_mv_fc"
echo "baseline_v = $&baseline_v"
echo "cascode_v = $&cascode_v"
echo "swing_v = $&swing_v"
echo "rf_noise_uv = $&rf_noise_uv"
.endc
.end
