* dobtoa static pins

* enables high, through 200 ohm
Ven en_src 0 {vdd}
Ren1 en_src en_bias 200
Ren2 en_src en_pa 200
Ren3 en_src en_disc 200
Ren4 en_src hit_en 200

.include trim_code.spice
