* dobtoa bench supplies

* supplies, channel current through its own 0 V source
Vsup vsup 0 {vdd}
Vdda vsup vdda 0

.include reference.spice
