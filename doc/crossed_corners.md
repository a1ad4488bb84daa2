# Crossed corners

The locked corners pair slow transistors with 1.71 V and -20 C and fast ones with 1.89 V and 70 C, each with the resistors and capacitors at one extreme. The runs below take every bench of `signoff/channel.toml` to the six crossings of supply, temperature and passives. Each line is signoff's own verdict from `signoff sim benches/crossed.toml BENCH --corner CORNER`, on the channel with the drawn cells extracted. The trim and spread benches run 4 and 8 mismatch samples here, and their rows, like every row that the specification holds at named corners, are not judged at the crossings, so their figures are printed. The logic and flow benches have no corners. `make crossed` renews this page.

12 of 12 row results are met, from 6 runs of the tot bench. Two ran beside a whole sign-off run at low priority, and four, which had passed signoff's 30-minute bench limit there, were run again on a quieter machine in 6 min of wall time.

This run left out the channel, frontend, loop, replica, dac, trim, spread, injector, wakeup, power, supply, ground, model benches, which were not run at the crossings for this page.

## Verdicts

### slow_cold_1v89_rc_high

- tot: row tot_100fc, met on the schematic: 16.6252 ns (at most 20) at slow_cold_1v89_rc_high
- tot: row tot_monotonic, met on the schematic: 1 1 if rising (at least 1) at slow_cold_1v89_rc_high

### slow_cold_1v89_rc_low

- tot: row tot_100fc, met on the schematic: 12.2252 ns (at most 20) at slow_cold_1v89_rc_low
- tot: row tot_monotonic, met on the schematic: 1 1 if rising (at least 1) at slow_cold_1v89_rc_low

### fast_hot_1v71_rc_high

- tot: row tot_100fc, met on the schematic: 19.1018 ns (at most 20) at fast_hot_1v71_rc_high
- tot: row tot_monotonic, met on the schematic: 1 1 if rising (at least 1) at fast_hot_1v71_rc_high

### fast_hot_1v71_rc_low

- tot: row tot_100fc, met on the schematic: 15.2519 ns (at most 20) at fast_hot_1v71_rc_low
- tot: row tot_monotonic, met on the schematic: 1 1 if rising (at least 1) at fast_hot_1v71_rc_low

### slow_cold_1v71_rc_low

- tot: row tot_100fc, met on the schematic: 13.617 ns (at most 20) at slow_cold_1v71_rc_low
- tot: row tot_monotonic, met on the schematic: 1 1 if rising (at least 1) at slow_cold_1v71_rc_low

### fast_hot_1v89_rc_high

- tot: row tot_100fc, met on the schematic: 18.5267 ns (at most 20) at fast_hot_1v89_rc_high
- tot: row tot_monotonic, met on the schematic: 1 1 if rising (at least 1) at fast_hot_1v89_rc_high
