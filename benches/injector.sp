dobtoa injector: charge at the 1 fC level and at the supply, rise time
.include $ROOT/circuits/channel.spice

* drawn MIM of the injector (73.5 fF at typical)
.param cdrawn=73.5f
.param vcal_low={1f/cdrawn} vcal_high={vdd}
.param tlow=5n thigh=40n

.include $ROOT/benches/supplies.spice

* static pins, channel's own injector idle
.include $ROOT/benches/pins.spice
Rcal_ch 0 cal_ch 200
Ren_ch 0 cal_en_ch 200
Rvcal_ch 0 vcal_ch 1k

* injector at the 1 fC level, fired first
Vlvl_low lvl_low 0 {vcal_low}
Rlvl_low lvl_low vcal_low 1k
Rcal_en_low en_src cal_en_low 50
Vcal_low cal_src_low 0 pulse(0 {vdd} {tlow} 100p 100p 100n 200n)
Rcal_low cal_src_low cal_low 50
Xinj_low cal_low cal_en_low vcal_low out_low vdda 0 injector
Vamm_low in out_low 0

* injector at the supply, fired once the first pulse is over
Vlvl_high lvl_high 0 {vcal_high}
Rlvl_high lvl_high vcal_high 1k
Rcal_en_high en_src cal_en_high 50
Vcal_high cal_src_high 0 pulse(0 {vdd} {thigh} 100p 100p 100n 200n)
Rcal_high cal_src_high cal_high 50
Xinj_high cal_high cal_en_high vcal_high out_high vdda 0 injector
Vamm_high in out_high 0

* pad and channel
Cpad in 0 4p
Xch in hit iref en_bias en_pa en_disc hit_en trim4 trim3 trim2 trim1 trim0
+ cal_ch cal_en_ch vcal_ch vdda 0 channel

.control
set num_threads=1
save i(vamm_low) i(vamm_high) v(in)
tran 10p 80n

* integrate each injector's current out of IN
let q_low = integ(i(vamm_low))
let q_high = integ(i(vamm_high))
meas tran q_low_end find q_low at=35n
meas tran q_high_end find q_high at=79n

* take 10-90 % of each charge step
let q_low_10 = 0.1*q_low_end
let q_low_90 = 0.9*q_low_end
let q_high_10 = 0.1*q_high_end
let q_high_90 = 0.9*q_high_end
meas tran t_low_10 when q_low=q_low_10 rise=1
meas tran t_low_90 when q_low=q_low_90 rise=1
meas tran t_high_10 when q_high=q_high_10 rise=1
meas tran t_high_90 when q_high=q_high_90 rise=1

* print both rise times under one name, so both are judged
let q_max_fc = q_high_end*1e15
let q_1fc_fc = q_low_end*1e15
let rise_ns = (t_low_90-t_low_10)*1e9
print q_max_fc q_1fc_fc rise_ns
let rise_ns = (t_high_90-t_high_10)*1e9
print rise_ns
.endc
.end
