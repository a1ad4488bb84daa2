dobtoa wake-up: whole channel with the sequencer in d_cosim, 4 fC every 100 ns
.include $ROOT/circuits/channel.spice

.param cdrawn=73.5f qcal=4f

.include $ROOT/benches/supplies.spice

* 40 MHz clock, reset released at 40 ns, ENABLE at 100 ns
Vclk clk_src 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 40n 0 40.1n {vdd})
Rrst rst_src rst_n 50
Venable enable_src 0 pwl(0 0 100n 0 100.1n {vdd})
Renable enable_src enable 50

* sequencer
Aadc [enable rst_n clk] [d_enable d_rst_n d_clk] adc
* one threshold, because an X between two thresholds reads as a second clock edge
.model adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
Aseq [d_enable d_rst_n d_clk] [d_hit_en d_en_disc d_en_pa d_en_bias] wake
.model wake d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_cosim.vvp"]
Adac [d_hit_en d_en_disc d_en_pa d_en_bias] [hit_en_drv en_disc_drv en_pa_drv en_bias_drv] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
Ren1 en_bias_drv en_bias 200
Ren2 en_pa_drv en_pa 200
Ren3 en_disc_drv en_disc 200
Ren4 hit_en_drv hit_en 200

* trim code 16
.include $ROOT/benches/trim_code.spice

* 4 fC calibration pulse every 100 ns from 150 ns
Vcal_lvl vcal_src 0 {qcal/cdrawn}
Rcal_lvl vcal_src vcal 100
Vcal_en cal_en_src 0 {vdd}
Rcal_en cal_en_src cal_en 200
Vcal cal_src 0 pulse(0 {vdd} 150n 100p 100p 40n 100n)
Rcal cal_src cal 200

* pad capacitance
Cpad in 0 4p

Xch in hit iref en_bias en_pa en_disc hit_en trim4 trim3 trim2 trim1 trim0
+ cal cal_en vcal vdda 0 channel

.control
set num_threads=1
save v(hit) v(hit_en) v(en_bias)
tran 50p 2.5u 0 50p
wrdata hit.txt v(hit)
wrdata hit_en.txt v(hit_en)
.endc
.end
