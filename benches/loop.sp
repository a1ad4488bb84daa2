dobtoa loop: preamp loop gain around Rf and Cf, phase margin
.include $ROOT/circuits/channel.spice

* Rf and Cf sit inside the preamp, so the loop is not cut. Test currents go
* in at both ends of the feedback network (IN and PA_OUT) with the loop closed.
* The two runs give the 2-port Y matrix of the closed loop. The amplifier's own
* reverse path is negligible, so Y12 is the feedback network and the return
* ratio is T = Y12 (Y12 - Y21) / (Y11 Y22 - Y12^2), the loop gain seen at Rf
* with the pad, the injector plate and the discriminator load in place.

.include $ROOT/benches/supplies.spice

.include $ROOT/benches/harness.spice

* pad capacitance
Cpad in 0 4p

* test currents, no DC
Iin 0 in dc 0 ac 1
Iout 0 xch.pa_out dc 0 ac 0

.control
set num_threads=1

* inject at IN, then at PA_OUT
echo "running AC with the test current at IN"
ac dec 50 100k 100G
let z11 = v(in)
let z21 = v(xch.pa_out)
alter @iin[acmag] = 0
alter @iout[acmag] = 1
echo "running AC with the test current at PA_OUT"
ac dec 50 100k 100G
let z12 = v(in)
let z22 = v(xch.pa_out)

* return ratio from the Y matrix
let det = ac1.z11*z22 - z12*ac1.z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -ac1.z21/det
let y22 = ac1.z11/det
let loop_gain = y12*(y12 - y21)/(y11*y22 - y12*y12)
let loop_mag = mag(loop_gain)
let loop_deg = cph(loop_gain)*180/pi
meas ac f_unity when loop_mag=1 fall=1
meas ac deg_unity find loop_deg when loop_mag=1 fall=1

* figures
let phase_margin_deg = 180 + deg_unity
let unity_ghz = f_unity/1e9
let dc_loop_gain = loop_mag[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_ghz = $&unity_ghz"
echo "dc_loop_gain = $&dc_loop_gain"
wrdata loop_gain.txt loop_mag loop_deg
.endc
.end
