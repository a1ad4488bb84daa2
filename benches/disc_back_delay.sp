dobtoa disc_back_delay: stages 2 and 3 alone, delay to HIT at 20 mV of overdrive
.include $ROOT/circuits/disc_back.spice
.include $ROOT/circuits/bias.spice

.param vstep=20m vstart=80m tedge=0.5n tstep=3n

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/pins.spice

* bias lines from the bias block
Xbias iref en_bias en_pa en_disc vbp_pa vbpb_pa vbn_pa vcas vbp_disc vdda 0 bias

* stage-1 outputs: the first stage's 9 kOhm loads to VDDA
* Its cascodes sink about 44 uA from each load where its two outputs cross, which
* puts INP and INN about 0.4 V under VDDA as in the first stage.
* The inputs start 80 mV apart, outside the hysteresis, so the operating point
* can't settle with HIT latched high. They close to -vstep, then the step takes
* INP - INN to +vstep with tedge edges, so HIT sees vstep of overdrive.
.param icross=44u rload=9k
.param istart={vstart/(2*rload)} ihalf={vstep/(2*rload)}
XRp inp vdda 0 sky130_fd_pr__res_high_po w=0.69 l=17
XRn inn vdda 0 sky130_fd_pr__res_high_po w=0.69 l=17
Ip inp 0 pwl(0 {icross+istart} 0.5n {icross+istart} 1.5n {icross+ihalf} {tstep} {icross+ihalf} {tstep+tedge} {icross-ihalf})
In inn 0 pwl(0 {icross-istart} 0.5n {icross-istart} 1.5n {icross-ihalf} {tstep} {icross-ihalf} {tstep+tedge} {icross+ihalf})

* block under test
Xdb inp inn hit en_disc hit_en vbp_disc vdda 0 disc_back

* HIT drives one kit inverter and 20 fF of wire
XLn hit_load hit 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp hit_load hit vsup vsup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Chit hit 0 20f

.control
set num_threads=1
save inp inn hit vsup
tran 2p 7n

* levels and difference before the step
let difference = v(inp) - v(inn)
meas tran level_inp avg v(inp) from=2n to=2.9n
meas tran level_inn avg v(inn) from=2n to=2.9n
meas tran before avg difference from=2n to=2.9n
let common_level = (level_inp + level_inn)/2
let start_mv = before*1e3

* delay from the inputs crossing to HIT at half the supply
meas tran t_cross when difference=0 cross=1
meas tran supply avg v(vsup) from=0 to=1n
let half = supply/2
meas tran t_hit when v(hit)=half rise=1
let delay_ps = (t_hit - t_cross)*1e12
print common_level start_mv delay_ps
.endc
.end
