dobtoa dac: threshold span and step of the trim DAC
.include $ROOT/circuits/channel.spice

.param qpad=4f tpad=2n

.include $ROOT/benches/supplies.spice

.include $ROOT/benches/harness.spice

* pad: 4 pF and a 4 fC drift pulse leaving IN
Cpad in 0 4p
Ipad in 0 pwl(0 0 {tpad} 0 {tpad+10p} {2*qpad/500p} {tpad+500p} 0)

.control
set num_threads=1

* supply level for the trim drivers
op
let vhigh = v(vsup)
set vhigh = $&vhigh

* VREF - Vbase at every code
set step_max = 0
set code = 0
repeat 32
  let code = $code
  let b4 = floor(code/16)
  let b3 = floor((code - 16*b4)/8)
  let b2 = floor((code - 16*b4 - 8*b3)/4)
  let b1 = floor((code - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = code - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let v4 = b4*$vhigh
  let v3 = b3*$vhigh
  let v2 = b2*$vhigh
  let v1 = b1*$vhigh
  let v0 = b0*$vhigh
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  let vdiff = v(xch.vref) - v(xch.xdac.vbase)
  echo "code $code VREF - Vbase = $&vdiff V"
  if $code eq 0
    set vdiff_0 = $&vdiff
  else
    let step = abs(vdiff - $vdiff_prev)
    if step gt $step_max
      set step_max = $&step
    end
  end
  if $code eq 16
    set vdiff_16 = $&vdiff
    let replica = v(xch.xdac.vbase) - v(xch.pa_out)
    set replica_16 = $&replica
  end
  if $code eq 31
    set vdiff_31 = $&vdiff
  end
  set vdiff_prev = $&vdiff
  let code_next = $code + 1
  set code = $&code_next
end

* gain from a 4 fC pulse at code 16
alter vt4 dc = $vhigh
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
echo "running the 4 fC transient at code 16"
save xch.pa_out
tran 2p 12n
meas tran vbase avg v(xch.pa_out) from=1n to=1.9n
meas tran vpeak max v(xch.pa_out) from=2n to=10n
let gain_v_fc = (vpeak - vbase)/4

* figures
let gain_mv_fc = gain_v_fc*1e3
let span_fc = ($vdiff_31 - $vdiff_0)/gain_v_fc
let step_fc = $step_max/gain_v_fc
let vref_minus_base_16_mv = $vdiff_16*1e3
let replica_offset_mv = $replica_16*1e3
echo "span_fc = $&span_fc"
echo "step_fc = $&step_fc"
echo "gain_mv_fc = $&gain_mv_fc"
echo "vref_minus_base_16_mv = $&vref_minus_base_16_mv"
echo "replica_offset_mv = $&replica_offset_mv"
.endc
.end
