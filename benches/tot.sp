dobtoa tot: time over threshold from 4 to 100 fC at trim code 16
.include $ROOT/circuits/channel.spice

.param qfc=10 tpad=20n

.include $ROOT/benches/supplies.spice

* enables high, trim code 16, calibration idle
Vhi hi_src 0 {vdd}
Vlo lo_src 0 0
Ren1 hi_src en_bias 200
Ren2 hi_src en_pa 200
Ren3 hi_src en_disc 200
Ren4 hi_src hit_en 200
Rt4 hi_src trim4 200
Rt3 lo_src trim3 200
Rt2 lo_src trim2 200
Rt1 lo_src trim1 200
Rt0 lo_src trim0 200
Rcal_lvl lo_src vcal 100
Rcal_en lo_src cal_en 200
Rcal lo_src cal 200

* pad: 4 pF and a 500 ps drift current of area qfc leaving IN
Cpad in 0 4p
Ipad in 0 pwl(0 0 {tpad} 0 {tpad+50p} {2*qfc*1e-15/550p} {tpad+550p} 0)

* HIT drives one kit inverter
Xch in hit iref en_bias en_pa en_disc hit_en trim4 trim3 trim2 trim1 trim0
+ cal cal_en vcal vdda 0 channel
XLn hit_load hit 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp hit_load hit vsup vsup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(hit) v(vsup)
let tots = vector(8)
let hits = vector(8)
let n = 0

* run one transient per pad charge
* A width is printed only for a single clean hit, so a missing, stuck or
* chattering HIT leaves its row unmeasured instead of reading as 0 ns.
foreach q 4 6 10 20 30 50 70 100
  alterparam qfc = $q
  reset
  tran 10p 60n
  let half = v(vsup)[0] / 2
  let high = v(hit) gt half
  let last = length(high) - 1
  let steps = high[1,last] - high[0,last - 1]
  let rises = mean(steps gt 0.5) * last
  let falls = mean(steps lt -0.5) * last
  let width = 0
  let clean = 0
  if (rises > 0.5) & (rises < 1.5) & (falls > 0.5) & (falls < 1.5) & (high[0] < 0.5)
    let clean = 1
    meas tran hit_rise when v(hit)=$&half rise=1
    meas tran hit_fall when v(hit)=$&half fall=1
    let width = (hit_fall - hit_rise) * 1e9
    echo "tot_{$q}fc_ns = $&width"
  else
    echo "charge $q fC: $&rises rising and $&falls falling HIT edges, no width"
  end
  let tots[n] = width
  let hits[n] = clean
  let n = n + 1
end

* check that the width rises at every step
let monotonic = 1
let k = 0
while k < 8
  if hits[k] < 0.5
    let monotonic = 0
  end
  if k > 0
    if tots[k] <= tots[k - 1]
      let monotonic = 0
    end
  end
  let k = k + 1
end
echo "monotonic = $&monotonic"
.endc
.end
