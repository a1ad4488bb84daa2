dobtoa headroom: cascode node and every tail's margin over Vdsat
.include $ROOT/circuits/channel.spice

.include $ROOT/benches/supplies.spice

.include $ROOT/benches/harness.spice

Cpad in 0 4p

.control
set num_threads=1
op
let cascode_v = v(xch.xpa.y)
let load_headroom_v = v(vdda) - v(xch.xpa.y) - @m.xch.xpa.xmload.msky130_fd_pr__pfet_01v8[vdsat]
let tail_headroom_v = v(vdda) - v(xch.xdf.tail) - @m.xch.xdf.xt1.msky130_fd_pr__pfet_01v8[vdsat]
let fold_headroom_v = v(xch.xdf.xp) - @m.xch.xdf.xsp.msky130_fd_pr__nfet_01v8[vdsat]
let tail2_headroom_v = v(xch.xdb.tail2) - @m.xch.xdb.xt2.msky130_fd_pr__nfet_01v8[vdsat]
let tail3_headroom_v = v(xch.xdb.tail3) - @m.xch.xdb.xt3.msky130_fd_pr__nfet_01v8[vdsat]
print cascode_v load_headroom_v tail_headroom_v fold_headroom_v tail2_headroom_v tail3_headroom_v
.endc
.end
