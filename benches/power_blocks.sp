dobtoa power blocks: VDDA current of each block in the idle channel
* doc/datasheet_runs.py writes this copy of circuits/channel.spice, in which each
* block takes VDDA through a 0 V source of its own (Vsup_BLOCK).
.include $ROOT/build/datasheet/channel_blocks.spice

.include $ROOT/benches/supplies.spice

.include $ROOT/benches/harness.spice

* pad capacitance only
Cpad in 0 4p

.control
set num_threads=1
save i(vdda) v(vsup) i(v.xch.vsup_preamp) i(v.xch.vsup_disc_front) i(v.xch.vsup_disc_back)
+ i(v.xch.vsup_trim_dac) i(v.xch.vsup_bias) i(v.xch.vsup_injector)

* currents after the nodes settle, not from the operating point
tran 1n 1u 0 5n
meas tran total_a avg i(vdda) from=0.5u to=1u
meas tran supply_v avg v(vsup) from=0.5u to=1u
meas tran preamp_a avg i(v.xch.vsup_preamp) from=0.5u to=1u
meas tran disc_front_a avg i(v.xch.vsup_disc_front) from=0.5u to=1u
meas tran disc_back_a avg i(v.xch.vsup_disc_back) from=0.5u to=1u
meas tran trim_dac_a avg i(v.xch.vsup_trim_dac) from=0.5u to=1u
meas tran bias_a avg i(v.xch.vsup_bias) from=0.5u to=1u
meas tran injector_a avg i(v.xch.vsup_injector) from=0.5u to=1u

* figures in mA
let total_ma = total_a*1e3
let preamp_ma = preamp_a*1e3
let disc_front_ma = disc_front_a*1e3
let disc_back_ma = disc_back_a*1e3
let trim_dac_ma = trim_dac_a*1e3
let bias_ma = bias_a*1e3
let injector_ma = injector_a*1e3
print total_ma preamp_ma disc_front_ma disc_back_ma trim_dac_ma bias_ma injector_ma supply_v
.endc
.end
