dobtoa ground: HIT and the discriminator input under 20 mV steps of the chip ground
.include $ROOT/circuits/channel.spice

.param step=20m edge=1n qpad=4f tpad=170n

.include $ROOT/benches/supplies.spice

* chip ground steps up at 20 ns and back at 60 ns, down at 100 ns and back at 140 ns
* The pad returns to the chip ground, as the sensor's bias return is decoupled
* there. The enables and trim pins still come from the bench ground.
Vgnd vssa_chip 0 pwl(0 0 20n 0 {20n+edge} {step} 60n {step} {60n+edge} 0
+ 100n 0 {100n+edge} {-step} 140n {-step} {140n+edge} 0)

* static pins, injector idle at the chip ground
.include $ROOT/benches/pins.spice
Rcal vssa_chip cal 200
Rcal_en vssa_chip cal_en 200
Rvcal vssa_chip vcal 100

Xch in hit iref en_bias en_pa en_disc hit_en trim4 trim3 trim2 trim1 trim0
+ cal cal_en vcal vdda vssa_chip channel

* pad: 4 pF and a 4 fC drift pulse after the steps, for the gain
Cpad in vssa_chip 4p
Ipad in vssa_chip pwl(0 0 {tpad} 0 {tpad+50p} {2*qpad/550p} {tpad+550p} 0)

.control
set num_threads=1
save v(hit) v(vsup) v(vssa_chip) v(xch.pa_out) v(xch.vref)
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
