dobtoa tot: time over threshold from 4 to 100 fC at trim code 16
.include $ROOT/circuits/channel.spice

.param qfc=10 tpad=20n

.include $ROOT/benches/supplies.spice

.include $ROOT/benches/harness.spice

* pad: 4 pF and a 500 ps drift current of area qfc leaving IN
Cpad in 0 4p
Ipad in 0 pwl(0 0 {tpad} 0 {tpad+50p} {2*qfc*1e-15/550p} {tpad+550p} 0)

* HIT drives one kit inverter
XLn hit_load hit 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp hit_load hit vsup vsup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(hit)

* run one transient per pad charge and keep each HIT waveform for the post script
foreach q 4 6 10 20 30 50 70 100
  alterparam qfc = $q
  reset
  tran 10p 60n
  wrdata tot_{$q}.txt v(hit)
end
.endc
.end
