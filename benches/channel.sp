dobtoa channel: one 10 fC pad pulse and one 4 fC calibration pulse
.include $ROOT/circuits/channel.spice

.param cdrawn=65f
.param qpad=10f tpad=50n
.param qcal=4f tcal=150n

.include $ROOT/benches/supplies.spice

* static enables and trim code 16, through 200 ohm
Ven en_src 0 {vdd}
Ren1 en_src en_bias 200
Ren2 en_src en_pa 200
Ren3 en_src en_disc 200
Ren4 en_src hit_en 200
Vhi hi_src 0 {vdd}
Vlo lo_src 0 0
Rt4 hi_src trim4 200
Rt3 lo_src trim3 200
Rt2 lo_src trim2 200
Rt1 lo_src trim1 200
Rt0 lo_src trim0 200

* calibration strobe and level
Vcal_lvl vcal_src 0 {qcal/cdrawn}
Rcal_lvl vcal_src vcal 100
Rcal_en hi_src cal_en 200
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
