# Crossed corners

The locked corners pair slow transistors with 1.71 V and -20 C and fast ones with 1.89 V and 70 C. The runs below take each short bench once to the other ends of the supply and temperature ranges, and set the resistors and capacitors against the transistors. The trim, tot, wakeup and model benches are left out for their run time, and the logic and flow benches have no corners. You can renew this page with `make crossed`, which runs benches/crossed.toml.

| Corner | Process | VDDA (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_1v89_rc_high | ss | 1.89 | -20 | high |
| slow_cold_1v89_rc_low | ss | 1.89 | -20 | low |
| fast_hot_1v71_rc_high | ff | 1.71 | 70 | high |
| fast_hot_1v71_rc_low | ff | 1.71 | 70 | low |
| slow_cold_1v71_rc_low | ss | 1.71 | -20 | low |
| fast_hot_1v89_rc_high | ff | 1.89 | 70 | high |

## Results

A row is met only when every value of its figure lies inside its bounds. A run that fails, or prints no value for a figure, is a miss. Stretch rows and rows that the specification holds at named corners only are shown against their bounds but gate nothing.

| Bench | Corner | Figure | Value | Limit | Result |
|---|---|---|---|---|---|
| channel | slow_cold_1v89_rc_high | channel.hits | 2 | 2 hits | met |
| channel | slow_cold_1v89_rc_low | channel.hits | 2 | 2 hits | met |
| channel | fast_hot_1v71_rc_high | channel.hits | 2 | 2 hits | met |
| channel | fast_hot_1v71_rc_low | channel.hits | 2 | 2 hits | met |
| channel | slow_cold_1v71_rc_low | channel.hits | 2 | 2 hits | met |
| channel | fast_hot_1v89_rc_high | channel.hits | 2 | 2 hits | met |
| frontend | slow_cold_1v89_rc_high | frontend.jitter_10fc_ps | 15.96 | at most 45 ps | met |
| frontend | slow_cold_1v89_rc_high | frontend.jitter_10fc_ps | 15.96 | at most 25 ps (stretch) | met |
| frontend | slow_cold_1v89_rc_high | frontend.noise_fc | 0.1657 | at most 0.4 fC | met |
| frontend | slow_cold_1v89_rc_high | frontend.rise_ns | 0.7744 | at most 1 ns | met |
| frontend | slow_cold_1v89_rc_high | frontend.jitter_4fc_ps | 34.47 | printed | printed |
| frontend | slow_cold_1v89_rc_low | frontend.jitter_10fc_ps | 16.66 | at most 45 ps | met |
| frontend | slow_cold_1v89_rc_low | frontend.jitter_10fc_ps | 16.66 | at most 25 ps (stretch) | met |
| frontend | slow_cold_1v89_rc_low | frontend.noise_fc | 0.1714 | at most 0.4 fC | met |
| frontend | slow_cold_1v89_rc_low | frontend.rise_ns | 0.7784 | at most 1 ns | met |
| frontend | slow_cold_1v89_rc_low | frontend.jitter_4fc_ps | 35.92 | printed | printed |
| frontend | fast_hot_1v71_rc_high | frontend.jitter_10fc_ps | 23.26 | at most 45 ps | met |
| frontend | fast_hot_1v71_rc_high | frontend.jitter_10fc_ps | 23.26 | at most 25 ps (stretch) | met |
| frontend | fast_hot_1v71_rc_high | frontend.noise_fc | 0.2141 | at most 0.4 fC | met |
| frontend | fast_hot_1v71_rc_high | frontend.rise_ns | 0.9191 | at most 1 ns | met |
| frontend | fast_hot_1v71_rc_high | frontend.jitter_4fc_ps | 52.52 | printed | printed |
| frontend | fast_hot_1v71_rc_low | frontend.jitter_10fc_ps | 23.82 | at most 45 ps | met |
| frontend | fast_hot_1v71_rc_low | frontend.jitter_10fc_ps | 23.82 | at most 25 ps (stretch) | met |
| frontend | fast_hot_1v71_rc_low | frontend.noise_fc | 0.2197 | at most 0.4 fC | met |
| frontend | fast_hot_1v71_rc_low | frontend.rise_ns | 0.9079 | at most 1 ns | met |
| frontend | fast_hot_1v71_rc_low | frontend.jitter_4fc_ps | 53.79 | printed | printed |
| frontend | slow_cold_1v71_rc_low | frontend.jitter_10fc_ps | 17.19 | at most 45 ps | met |
| frontend | slow_cold_1v71_rc_low | frontend.jitter_10fc_ps | 17.19 | at most 25 ps (stretch) | met |
| frontend | slow_cold_1v71_rc_low | frontend.noise_fc | 0.1733 | at most 0.4 fC | met |
| frontend | slow_cold_1v71_rc_low | frontend.rise_ns | 0.7998 | at most 1 ns | met |
| frontend | slow_cold_1v71_rc_low | frontend.jitter_4fc_ps | 37.19 | printed | printed |
| frontend | fast_hot_1v89_rc_high | frontend.jitter_10fc_ps | 22.56 | at most 45 ps | met |
| frontend | fast_hot_1v89_rc_high | frontend.jitter_10fc_ps | 22.56 | at most 25 ps (stretch) | met |
| frontend | fast_hot_1v89_rc_high | frontend.noise_fc | 0.212 | at most 0.4 fC | met |
| frontend | fast_hot_1v89_rc_high | frontend.rise_ns | 0.897 | at most 1 ns | met |
| frontend | fast_hot_1v89_rc_high | frontend.jitter_4fc_ps | 50.77 | printed | printed |
| loop | slow_cold_1v89_rc_high | loop.phase_margin_deg | 59.79 | at least 45 deg | met |
| loop | slow_cold_1v89_rc_low | loop.phase_margin_deg | 64.37 | at least 45 deg | met |
| loop | fast_hot_1v71_rc_high | loop.phase_margin_deg | 117.5 | at least 45 deg | met |
| loop | fast_hot_1v71_rc_low | loop.phase_margin_deg | 107.5 | at least 45 deg | met |
| loop | slow_cold_1v71_rc_low | loop.phase_margin_deg | 67.35 | at least 45 deg | met |
| loop | fast_hot_1v89_rc_high | loop.phase_margin_deg | 111 | at least 45 deg | met |
| replica | slow_cold_1v89_rc_high | replica.phase_margin_deg | 69.52 | at least 45 deg | met |
| replica | slow_cold_1v89_rc_low | replica.phase_margin_deg | 77.47 | at least 45 deg | met |
| replica | fast_hot_1v71_rc_high | replica.phase_margin_deg | 86.66 | at least 45 deg | met |
| replica | fast_hot_1v71_rc_low | replica.phase_margin_deg | 93.66 | at least 45 deg | met |
| replica | slow_cold_1v71_rc_low | replica.phase_margin_deg | 76.89 | at least 45 deg | met |
| replica | fast_hot_1v89_rc_high | replica.phase_margin_deg | 87.33 | at least 45 deg | met |
| dac | slow_cold_1v89_rc_high | dac.span_fc | 6.172 | at least 6 fC (stretch) | met |
| dac | slow_cold_1v89_rc_high | dac.step_fc | 0.1992 | at most 0.2 fC (stretch) | met |
| dac | slow_cold_1v89_rc_low | dac.span_fc | 4.404 | at least 6 fC (stretch) | missed |
| dac | slow_cold_1v89_rc_low | dac.step_fc | 0.1421 | at most 0.2 fC (stretch) | met |
| dac | fast_hot_1v71_rc_high | dac.span_fc | 9.241 | at least 6 fC (stretch) | met |
| dac | fast_hot_1v71_rc_high | dac.step_fc | 0.2982 | at most 0.2 fC (stretch) | missed |
| dac | fast_hot_1v71_rc_low | dac.span_fc | 6.873 | at least 6 fC (stretch) | met |
| dac | fast_hot_1v71_rc_low | dac.step_fc | 0.2218 | at most 0.2 fC (stretch) | missed |
| dac | slow_cold_1v71_rc_low | dac.span_fc | 4.415 | at least 6 fC (stretch) | missed |
| dac | slow_cold_1v71_rc_low | dac.step_fc | 0.1425 | at most 0.2 fC (stretch) | met |
| dac | fast_hot_1v89_rc_high | dac.span_fc | 9.272 | at least 6 fC (stretch) | met |
| dac | fast_hot_1v89_rc_high | dac.step_fc | 0.2992 | at most 0.2 fC (stretch) | missed |
| injector | slow_cold_1v89_rc_high | injector.q_max_fc | 159.2 | at least 100 fC | met |
| injector | slow_cold_1v89_rc_high | injector.q_max_fc | 159.2 | at least 100 fC | met |
| injector | slow_cold_1v89_rc_high | injector.q_1fc_fc | 1.146 | 0.8 to 1.2 fC | met |
| injector | slow_cold_1v89_rc_high | injector.rise_ns | 1.183 (1.147 to 1.183) | 0.5 to 1.5 ns | met |
| injector | slow_cold_1v89_rc_low | injector.q_max_fc | 119.3 | at least 100 fC | met |
| injector | slow_cold_1v89_rc_low | injector.q_max_fc | 119.3 | at least 100 fC | met |
| injector | slow_cold_1v89_rc_low | injector.q_1fc_fc | 0.8588 | 0.8 to 1.2 fC | met |
| injector | slow_cold_1v89_rc_low | injector.rise_ns | 0.6939 (0.6939 to 0.7598) | 0.5 to 1.5 ns | met |
| injector | fast_hot_1v71_rc_high | injector.q_max_fc | 144 | at least 100 fC | met |
| injector | fast_hot_1v71_rc_high | injector.q_max_fc | 144 | at least 100 fC | met |
| injector | fast_hot_1v71_rc_high | injector.q_1fc_fc | 1.146 | 0.8 to 1.2 fC | met |
| injector | fast_hot_1v71_rc_high | injector.rise_ns | 1.307 (1.246 to 1.307) | 0.5 to 1.5 ns | met |
| injector | fast_hot_1v71_rc_low | injector.q_max_fc | 107.9 | at least 100 fC | met |
| injector | fast_hot_1v71_rc_low | injector.q_max_fc | 107.9 | at least 100 fC | met |
| injector | fast_hot_1v71_rc_low | injector.q_1fc_fc | 0.8588 | 0.8 to 1.2 fC | met |
| injector | fast_hot_1v71_rc_low | injector.rise_ns | 0.7524 (0.7524 to 0.8315) | 0.5 to 1.5 ns | met |
| injector | slow_cold_1v71_rc_low | injector.q_max_fc | 107.9 | at least 100 fC | met |
| injector | slow_cold_1v71_rc_low | injector.q_max_fc | 107.9 | at least 100 fC | met |
| injector | slow_cold_1v71_rc_low | injector.q_1fc_fc | 0.8588 | 0.8 to 1.2 fC | met |
| injector | slow_cold_1v71_rc_low | injector.rise_ns | 0.7149 (0.7149 to 0.8198) | 0.5 to 1.5 ns | met |
| injector | fast_hot_1v89_rc_high | injector.q_max_fc | 159.2 | at least 100 fC | met |
| injector | fast_hot_1v89_rc_high | injector.q_max_fc | 159.2 | at least 100 fC | met |
| injector | fast_hot_1v89_rc_high | injector.q_1fc_fc | 1.146 | 0.8 to 1.2 fC | met |
| injector | fast_hot_1v89_rc_high | injector.rise_ns | 1.268 (1.227 to 1.268) | 0.5 to 1.5 ns | met |
| power | slow_cold_1v89_rc_high | power.power_mw | 3.377 | at most 7 mW (typical only) | met |
| power | slow_cold_1v89_rc_high | power.current_ma | 1.787 | at most 1.95 mA (stretch, typical only) | met |
| power | slow_cold_1v89_rc_high | power.powerdown_ua | 0.5258 | at most 2 uA (fast_hot only) | met |
| power | slow_cold_1v89_rc_low | power.power_mw | 3.375 | at most 7 mW (typical only) | met |
| power | slow_cold_1v89_rc_low | power.current_ma | 1.786 | at most 1.95 mA (stretch, typical only) | met |
| power | slow_cold_1v89_rc_low | power.powerdown_ua | 0.529 | at most 2 uA (fast_hot only) | met |
| power | fast_hot_1v71_rc_high | power.power_mw | 2.965 | at most 7 mW (typical only) | met |
| power | fast_hot_1v71_rc_high | power.current_ma | 1.734 | at most 1.95 mA (stretch, typical only) | met |
| power | fast_hot_1v71_rc_high | power.powerdown_ua | 1.09 | at most 2 uA (fast_hot only) | met |
| power | fast_hot_1v71_rc_low | power.power_mw | 2.967 | at most 7 mW (typical only) | met |
| power | fast_hot_1v71_rc_low | power.current_ma | 1.735 | at most 1.95 mA (stretch, typical only) | met |
| power | fast_hot_1v71_rc_low | power.powerdown_ua | 1.032 | at most 2 uA (fast_hot only) | met |
| power | slow_cold_1v71_rc_low | power.power_mw | 2.913 | at most 7 mW (typical only) | met |
| power | slow_cold_1v71_rc_low | power.current_ma | 1.703 | at most 1.95 mA (stretch, typical only) | met |
| power | slow_cold_1v71_rc_low | power.powerdown_ua | 0.441 | at most 2 uA (fast_hot only) | met |
| power | fast_hot_1v89_rc_high | power.power_mw | 3.406 | at most 7 mW (typical only) | met |
| power | fast_hot_1v89_rc_high | power.current_ma | 1.802 | at most 1.95 mA (stretch, typical only) | met |
| power | fast_hot_1v89_rc_high | power.powerdown_ua | 1.184 | at most 2 uA (fast_hot only) | met |
| supply | slow_cold_1v89_rc_high | supply.hits | 0 | 0 | met |
| supply | slow_cold_1v89_rc_high | supply.excursion_fc | 0.4672 | printed | printed |
| supply | slow_cold_1v89_rc_low | supply.hits | 0 | 0 | met |
| supply | slow_cold_1v89_rc_low | supply.excursion_fc | 0.7309 | printed | printed |
| supply | fast_hot_1v71_rc_high | supply.hits | 0 | 0 | met |
| supply | fast_hot_1v71_rc_high | supply.excursion_fc | 0.6579 | printed | printed |
| supply | fast_hot_1v71_rc_low | supply.hits | 0 | 0 | met |
| supply | fast_hot_1v71_rc_low | supply.excursion_fc | 0.9409 | printed | printed |
| supply | slow_cold_1v71_rc_low | supply.hits | 0 | 0 | met |
| supply | slow_cold_1v71_rc_low | supply.excursion_fc | 0.7815 | printed | printed |
| supply | fast_hot_1v89_rc_high | supply.hits | 0 | 0 | met |
| supply | fast_hot_1v89_rc_high | supply.excursion_fc | 0.6582 | printed | printed |
| ground | slow_cold_1v89_rc_high | ground.hits | 0 | 0 | met |
| ground | slow_cold_1v89_rc_high | ground.excursion_fc | 0.4656 | printed | printed |
| ground | slow_cold_1v89_rc_low | ground.hits | 0 | 0 | met |
| ground | slow_cold_1v89_rc_low | ground.excursion_fc | 0.7418 | printed | printed |
| ground | fast_hot_1v71_rc_high | ground.hits | 0 | 0 | met |
| ground | fast_hot_1v71_rc_high | ground.excursion_fc | 0.6486 | printed | printed |
| ground | fast_hot_1v71_rc_low | ground.hits | 0 | 0 | met |
| ground | fast_hot_1v71_rc_low | ground.excursion_fc | 0.9619 | printed | printed |
| ground | slow_cold_1v71_rc_low | ground.hits | 0 | 0 | met |
| ground | slow_cold_1v71_rc_low | ground.excursion_fc | 0.781 | printed | printed |
| ground | fast_hot_1v89_rc_high | ground.hits | 0 | 0 | met |
| ground | fast_hot_1v89_rc_high | ground.excursion_fc | 0.6507 | printed | printed |

Of 72 binding results, 72 are met and 0 missed. Another 5 stretch or named-corner results missed.

These figures come from `python3 -m dobtoa.crossed`, which ran `signoff sim benches/crossed.toml` 54 times (9 benches at 6 corners, 4 at a time, one ngspice thread each) with preamp and disc_front from their extracted layouts (C only) and the other blocks from the schematic. The runs took 8 min 35 s of wall time and 33 min 59 s added up. Each run's folder is build/crossed/BENCH_CORNER, and its log is build/crossed/BENCH_CORNER.log.
