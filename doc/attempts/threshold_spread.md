# Threshold spread before trim at fast_hot

The row threshold_spread holds the spread of the threshold at trim code 16, in charge at
which HIT fires, to 0.75 fC (sigma of 64 fixed-seed samples) at every corner, so that the
31-step trim range covers 4 sigma on both sides of 2 fC. It is met at typical and
slow_cold and missed at fast_hot, where the effective gain is lowest (4.5 mV/fC against
5.6 at typical, dac bench). Each attempt below was run as recorded, and the runs name their bench,
corner and view.

## Analysis

Static trips of 64 samples at fast_hot on the schematic, with one block's matched devices
made 16 times larger at a time, split the variance of the static trip (mV2 at PA_OUT) as
follows, with a 3/8 replica: disc_front's input pair 7.2, stage 2 of disc_back 5.8, the
replica 3.8, stage 3 1.1, and about 1.5 for the preamp's input by the kit's coefficient.
At 4.5 mV/fC the row needs at most 3.4 mV (11.5 mV2).

- The disc_front pair (lvt PMOS, 40 um2 a side, 10.89 mV um) alone is 2.7 mV, 0.60 fC.
  Twice its area adds about 0.2 pF on PA_OUT, where the closed-loop rise time has 6 % of
  margin at slow_cold and 70 C. A regular PMOS pair has half the coefficient but no
  headroom at slow_cold (review finding DR2).
- The replica's share falls with its size, and its current rises with it. The 3/8 replica
  draws 1.94 mA at typical (power bench); a 1/2 replica would add another 87 uA, over the
  1.95 mA budget (estimate, not run).
- Stage 2 of disc_back loads disc_front's outputs. A pair of L = 0.3 took the first stage's
  gain at 1 GHz to 4.41 at fast_hot, under its own 4.5 row.

## Attempts

| Attempt | Change | Static trip sigma at fast_hot | Threshold sigma at fast_hot | Run |
|---|---|---|---|---|
| 1 | replica 1/4 of the preamp in its finger widths (was 1/8) | 4.37 mV (4.98 before) | about 0.97 fC at 4.5 mV/fC | static probe, 64 samples, schematic |
| 2 | replica 3/8 | 4.15 mV | about 0.92 fC at 4.5 mV/fC | static probe, 64 samples, schematic |
| 3 | replica 3/8 and disc_front loads from 5.8 to 9 kOhm, which raise the first stage's DC gain from 6.4 to 9.2 at fast_hot and divide stage 2's share by 2 | 3.65 mV schematic, 3.46 mV extracted | 0.773 fC (95 % interval 0.66 to 0.94) | spread bench, 64 samples, drawn cells extracted, with the discharge diode and the re-set DAC |

The third attempt is the circuit that landed. The same bench gives 0.607 fC at typical and
0.562 fC at slow_cold, so the row is met there. A run of the third attempt before the
discharge diode and the DAC re-set gave 0.886 fC at fast_hot; 64 samples leave the sigma
uncertain by about 15 % either way, so the miss at fast_hot is small but not settled.
