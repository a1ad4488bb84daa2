dobtoa power: idle and power-down supply current of the whole channel
.include $ROOT/circuits/channel.spice

.include $ROOT/benches/supplies.spice

* enables high, then low at 1 us, HIT_EN one clock first
Vhit_en hit_en_src 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Ven en_src 0 pwl(0 {vdd} 1.025u {vdd} 1.0251u 0)
Ren1 en_src en_bias 200
Ren2 en_src en_pa 200
Ren3 en_src en_disc 200
Ren4 hit_en_src hit_en 200

* trim code 16, calibration idle
.include $ROOT/benches/trim_code.spice
Rcal_lvl 0 vcal 100
Rcal_en 0 cal_en 200
Rcal 0 cal 200

* pad capacitance only
Cpad in 0 4p

Xch in hit iref en_bias en_pa en_disc hit_en trim4 trim3 trim2 trim1 trim0
+ cal cal_en vcal vdda 0 channel

.control
set num_threads=1
save i(vdda) v(vsup) v(hit) v(xch.xdb.c)
tran 1n 4u 0 5n
meas tran idle_a avg i(vdda) from=0.5u to=1u
meas tran pd_a avg i(vdda) from=3.5u to=4u
meas tran supply_v avg v(vsup) from=0.5u to=1u

* first inverter input of disc_back, which must sit at a rail in power-down
meas tran first_inverter_v avg v(xch.xdb.c) from=3.5u to=4u
let current_ma = idle_a*1e3
let power_mw = idle_a*supply_v*1e3
let powerdown_ua = pd_a*1e6
print current_ma power_mw powerdown_ua first_inverter_v
.endc
.end
