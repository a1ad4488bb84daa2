dobtoa channel: one 10 fC pad pulse and one 4 fC calibration pulse
.include $ROOT/circuits/channel.spice

.param cdrawn=73.5f
.param qpad=10f tpad=50n
.param qcal=4f tcal=150n

.include $ROOT/benches/supplies.spice

.include $ROOT/benches/pins.spice

* calibration strobe and level
Vcal_lvl vcal_src 0 {qcal/cdrawn}
Rcal_lvl vcal_src vcal 100
Rcal_en en_src cal_en 200
Vcal cal_src 0 pulse(0 {vdd} {tcal} 100p 100p 20n 1u)
Rcal cal_src cal 200

* pad: 4 pF and a 500 ps drift current leaving IN
Cpad in 0 4p
Ipad in 0 pwl(0 0 {tpad} 0 {tpad+50p} {2*qpad/550p} {tpad+550p} 0)

Xch in hit iref en_bias en_pa en_disc hit_en trim4 trim3 trim2 trim1 trim0
+ cal cal_en vcal vdda 0 channel

.control
set num_threads=1
save v(hit) v(in) v(xch.pa_out) v(xch.vref) i(vdda)
tran 50p 250n
wrdata hit.txt v(hit)
wrdata front.txt v(xch.pa_out) v(xch.vref)
.endc
.end
