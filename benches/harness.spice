* dobtoa channel harness

* static pins, injector idle
.include pins.spice
Rcal 0 cal 200
Rcal_en 0 cal_en 200
Rvcal 0 vcal 100

* channel under test
Xch in hit iref en_bias en_pa en_disc hit_en trim4 trim3 trim2 trim1 trim0
+ cal cal_en vcal vdda 0 channel
