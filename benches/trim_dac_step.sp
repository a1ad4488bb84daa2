dobtoa trim_dac_step: step linearity of the trim DAC alone
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/trim_dac.spice

.include $ROOT/benches/supplies.spice
.include $ROOT/benches/pins.spice

* bias lines from the bias block
Xbias iref en_bias en_pa en_disc vbp_pa vbpb_pa vbn_pa vcas vbp_disc vdda 0 bias

* DAC under test
Xdac trim4 trim3 trim2 trim1 trim0 vref vbp_pa vbpb_pa vbn_pa vcas vdda 0 trim_dac

* VREF loads of the channel: the wire estimate and disc_front's INN gates
* The INN gates present 74 fF at 1 MHz in the channel's bias at typical.
Cw_ref vref 0 25f
Cinn vref 0 74f

.control
set num_threads=1

* supply level for the trim drivers
op
let vhigh = v(vsup)
set vhigh = $&vhigh

* VREF - VBASE at every code, kept in the first plot
let vdac = vector(32)
set store = $curplot
set code = 0
repeat 32
  let code = $code
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*b4
  let b2 = floor(code/4) - 4*b4 - 2*b3
  let b1 = floor(code/2) - 8*b4 - 4*b3 - 2*b2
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
  let vdiff = v(vref) - v(xdac.vbase)
  let {$store}.vdac[$code] = vdiff
  echo "code $code VREF - VBASE = $&vdiff V"
  let code_next = $code + 1
  set code = $&code_next
end

* steps against the mean step, and the walk from the end-point line
let lsb = ({$store}.vdac[31] - {$store}.vdac[0])/31
let dnl_max = 0
let inl_max = 0
set code = 1
repeat 31
  let dnl = abs(({$store}.vdac[$code] - {$store}.vdac[$code - 1])/lsb - 1)
  let inl = abs(({$store}.vdac[$code] - {$store}.vdac[0])/lsb - $code)
  if dnl gt dnl_max
    let dnl_max = dnl
  end
  if inl gt inl_max
    let inl_max = inl
  end
  let code_next = $code + 1
  set code = $&code_next
end

* figures
let dnl_lsb = dnl_max
let inl_lsb = inl_max
let lsb_mv = lsb*1e3
let span_mv = ({$store}.vdac[31] - {$store}.vdac[0])*1e3
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "lsb_mv = $&lsb_mv"
echo "span_mv = $&span_mv"
.endc
.end
