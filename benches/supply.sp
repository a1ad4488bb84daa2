dobtoa supply: HIT and the discriminator input under 20 mV steps on VDDA
.include $ROOT/circuits/channel.spice

.param step=20m edge=1n qpad=4f tpad=170n

* VDDA steps up at 20 ns and back at 60 ns, down at 100 ns and back at 140 ns
Vsup vsup 0 pwl(0 {vdd} 20n {vdd} {20n+edge} {vdd+step} 60n {vdd+step} {60n+edge} {vdd}
+ 100n {vdd} {100n+edge} {vdd-step} 140n {vdd-step} {140n+edge} {vdd})
Vdda vsup vdda 0
.include $ROOT/benches/reference.spice

.include $ROOT/benches/harness.spice

* pad: 4 pF and a 4 fC drift pulse after the steps, for the gain
Cpad in 0 4p
Ipad in 0 pwl(0 0 {tpad} 0 {tpad+50p} {2*qpad/550p} {tpad+550p} 0)

.control
set num_threads=1
save v(hit) v(vsup) v(xch.pa_out) v(xch.vref)
tran 50p 190n 0 50p
let diff = v(xch.pa_out) - v(xch.vref)
meas tran diff_rest avg diff from=10n to=19n
meas tran diff_max max diff from=19n to=165n
meas tran diff_min min diff from=19n to=165n
meas tran hit_max max v(hit) from=5n to=165n
meas tran pa_rest avg v(xch.pa_out) from=160n to=169n
meas tran pa_peak max v(xch.pa_out) from=170n to=185n

* figures
let gain_v_fc = (pa_peak - pa_rest)/4
let margin_mv = -diff_rest*1e3
let rise_mv = (diff_max - diff_rest)*1e3
let fall_mv = (diff_rest - diff_min)*1e3
let excursion_fc = max(rise_mv, fall_mv)*1e-3/gain_v_fc
let hits = hit_max gt 0.5*v(vsup)[0]
let gain_mv_fc = gain_v_fc*1e3
print hits excursion_fc rise_mv fall_mv margin_mv gain_mv_fc
.endc
.end
