# dobtoa timing channel datasheet

dobtoa is one timing channel for a low-gain avalanche diode (LGAD) pad, in SKY130. You
connect the pad (4 pF, about 500 ps of drift current) to IN, and the channel gives you one
digital pulse on HIT for each particle. The rising edge of HIT is the time of arrival. Its
width is the time over threshold, which you use to correct the walk of the edge. A 5-bit
trim sets the threshold of each channel, an on-chip injector gives you calibration pulses
of 1 to 100 fC, and a wake-up sequencer powers the channel up in order and masks HIT until
the channel has settled.

The channel runs from one analog supply of 1.71 to 1.89 V over -20 to 70 C. Its power,
enabled and idle, and its power-down current are in the results table below.

## How you use the channel

1. Hold RST_N low for at least one CLK cycle, then release it, with CLK (40 MHz) running.
2. Raise ENABLE. The sequencer raises EN_BIAS, EN_PA, EN_DISC and HIT_EN in turn (see the
   timing table below). HIT stays low until HIT_EN rises.
3. Set TRIM4 to TRIM0 for the channel. Code 16 gives a threshold of about 2 fC before
   trim at typical, and mismatch moves it by the spread in the results table (sigma of 64
   samples). The trim row is met with a 2 fC drift pulse on the pad as the reference of the
   search (trim bench): it finds the charge at which HIT fires at a few codes, each pulse
   starting with HIT low, and keeps the code closest to 2 fC, in 12 to 25 pad pulses a
   channel (its 48 samples in the sign-off run). A search on the injector at VCAL = 2 fC /
   73.5 fF sets the threshold lower, because the injected charge follows the MIM corner and
   its slower edge needs more charge to fire, and it fails the 0.3 fC row at typical and
   fast_hot (`doc/design_notes.md`, injector as the trim reference).
4. Read the rising edge of HIT as the time of arrival and its width as the time over
   threshold, and correct the arrival with a curve of arrival against width. Take that
   curve from a calibration scan with the injector over 4 to 50 fC.
5. To power down, lower ENABLE. HIT_EN falls first and the analog enables one cycle later.

The calibration injector steps a drawn 73.5 fF MIM capacitor onto IN when CAL rises with
CAL_EN high. The injected charge is VCAL x 73.5 fF, so you set VCAL = Q / 73.5 fF, which is
13.6 mV for 1 fC and 1.36 V for 100 fC. Over the corners the 1 fC level gives 0.859 to
1.146 fC, because the MIM moves with the process. A falling CAL injects the opposite charge.
CAL_EN steps the plate too, since the plate sits at VCAL only while CAL_EN is high and CAL
low: with CAL low, CAL_EN falling injects VCAL x 73.5 fF and CAL_EN rising the opposite
charge, so set VCAL to 0 V before you change CAL_EN.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | 1.71 to 1.89 V analog supply and ground |
| IN | analog in | pad input, biased at the preamplifier baseline (0.64 V at typical) |
| IREF | analog in | 10 uA reference current sunk by the channel, cut off in power-down |
| EN_BIAS, EN_PA, EN_DISC, HIT_EN | digital in | enables from the sequencer, active high |
| TRIM4 to TRIM0 | digital in | threshold trim code, binary, TRIM4 most significant |
| CAL | digital in | calibration strobe; with CAL_EN high a rising edge injects VCAL x 73.5 fF, a falling edge the opposite charge |
| CAL_EN | digital in | injector enable, active high; with CAL low a falling edge injects VCAL x 73.5 fF and a rising edge the opposite charge, so set VCAL to 0 V first |
| VCAL | analog in | injection level, 0 V to VDDA, Q = VCAL x 73.5 fF |
| HIT | digital out | rising edge is the time of arrival, width is the time over threshold |

The wake-up sequencer (`rtl/wake_sequencer.sv`) has these ports.

| Port | Direction | Description |
|---|---|---|
| CLK | in | 40 MHz clock |
| RST_N | in | reset, active low, asserted asynchronously and released through a two-flop synchroniser on CLK |
| ENABLE | in | channel enable, asynchronous, synchronised in two flops |
| EN_BIAS, EN_PA, EN_DISC, HIT_EN | out | to the channel pins of the same names |

## Enable sequence

Counts are CLK cycles of 25 ns. The counts are parameters of the sequencer, set from the
settling of the channel at slow_cold with 25 % margin.

| Event | Time | Condition |
|---|---|---|
| RST_N falls | every output low at once | no clock needed |
| RST_N rises | the sequencer leaves reset on the second CLK edge | |
| ENABLE rises | EN_BIAS rises 2 to 3 cycles later | after the synchroniser |
| EN_BIAS rises | EN_PA rises 8 cycles (200 ns) later | bias mirrors settle |
| EN_PA rises | EN_DISC rises 30 cycles (750 ns) later | preamplifier and VREF settle |
| EN_DISC rises | HIT_EN rises 13 cycles (325 ns) later | discriminator settles |
| ENABLE rises | channel armed 1.33 to 1.35 us later | |
| ENABLE falls | HIT_EN falls 2 to 3 cycles later, the other enables one cycle after HIT_EN | |

A disable in the middle of the wake-up drops HIT_EN and then the analog enables in the
same way, and a new ENABLE starts the sequence from the beginning. An ENABLE pulse shorter
than a cycle is either ignored or taken as a whole enable and disable, never out of order.
The first correct hit on a 4 fC injection came 1.352 us after ENABLE, with no spurious
hit, at every corner (wakeup bench, whole channel with the sequencer in d_cosim).

## Results over corners

The corners are typical (tt, 1.80 V, 27 C), slow_cold (ss, 1.71 V, -20 C, resistors and
capacitors high) and fast_hot (ff, 1.89 V, 70 C, resistors and capacitors low). Jitter,
noise and rise time are also run at -20, 27 and 70 C at each corner. The tables below are
written by `make results` from signoff's own tables of the last `signoff run` of each
configuration, and name the cells extracted in each run. Jitter is an estimate, the rms
noise from .noise divided by the slope of PA_OUT at the threshold.

<!-- results: generated by doc/results.py from build/signoff/*/spec/table.md, do not edit -->

`signoff run signoff/channel.toml`, verdict OPEN, cells extracted: disc_back, disc_front, preamp, trim_dac.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Hits for one 10 fC pad pulse and one 4 fC calibration pulse, whole channel, typical corner | at least 2, at most 2 | 2 hits | typical | met on the schematic |
| Hits for one 10 fC pad pulse and one 4 fC calibration pulse, whole channel, every corner | at least 2, at most 2 | 2 hits | typical | met on the schematic |
| Jitter estimate at 10 fC (.noise rms over slope at the 2 fC crossing), extracted core | at most 45 | 23.465 ps | slow_cold temp=70 | met on the schematic |
| Input-referred noise, extracted core | at most 0.4 | 0.21951 fC | fast_hot temp=70 | met on the schematic |
| Preamplifier closed-loop rise time, 10 to 90 %, at 10 fC | at most 1 | 0.93428 ns | slow_cold temp=70 | met on the schematic |
| Jitter estimate at 10 fC, stretch goal | at most 25 | 23.465 ps | slow_cold temp=70 | met on the schematic (stretch) |
| Jitter estimate at 4 fC, printed | no limit | 35.625 ps | typical temp=-20 | measured on the schematic (stretch) |
| Preamplifier loop-gain phase margin with the 4 pF pad and the discriminator load | at least 45 | 60.621 deg | slow_cold | met on the schematic |
| Phase margin of the trim DAC replica loop (replica follower into the replica gate), with its real loads | at least 45 | 58.692 deg | slow_cold | met on the schematic |
| Distance of the effective threshold from 2 fC after the trim search, every mismatch sample | at most 0.3 | 0.131 fC | fast_hot sample 14 | met on the schematic |
| Effective threshold at the middle trim code, spread over mismatch samples, printed | no limit | 0.74597 fC | typical, sigma of 16 samples | measured on the schematic (stretch) |
| Threshold span between trim codes 0 and 31 | at least 6 | 6.1441 fC | typical | met on the schematic |
| Largest threshold step between adjacent trim codes | at most 0.2 | 0.1996 fC | typical | met on the schematic |
| Largest threshold step between adjacent trim codes, every corner, printed | at most 0.2 | 0.2229 fC | fast_hot | missed on the schematic (stretch) |
| Threshold span between trim codes 0 and 31, every corner, printed | at least 6 | 6.1441 fC | typical | met on the schematic (stretch) |
| Time over threshold at 100 fC | at most 20 | 18.179 ns | slow_cold | met on the schematic |
| Time over threshold rises at every step from 4 to 100 fC | at least 1 | 1 1 if rising | typical | met on the schematic |
| Largest injected charge, calibration level at the supply | at least 100 | 119.3 fC | fast_hot | met on the schematic |
| Injected charge at the 1 fC calibration level | at least 0.8, at most 1.2 | 1.1457 fC | slow_cold | met on the schematic |
| Rise time of the injected charge, 10 to 90 % | at least 0.5, at most 1.5 | 0.73673 ns | fast_hot | met on the schematic |
| First correct hit on a 4 fC injection after enable | at most 2 | 1.3523 us | fast_hot | met on the schematic |
| Hits with no injection behind them, from enable on | at most 0 | 0 hits | typical | met on the schematic |
| Supply power, channel enabled and idle | at most 7 | 3.4857 mW | typical | met on the schematic |
| Supply current against the 1.95 mA budget, printed | at most 1.95 | 1.9365 mA | typical | met on the schematic (stretch) |
| Supply current with every enable low | at most 2 | 1.1254 uA | fast_hot | met on the schematic |
| Largest gap between model and transistors in threshold-crossing time at 4, 10 and 50 fC | at most 15 | 6.67 ps | slow_cold | met on the schematic |
| Residual walk after time-over-threshold correction, 4 to 50 fC, model | at most 10 | 2.23 ps | slow_cold | met on the schematic (stretch) |
| Failures of the self-checking sequencer bench | at most 0 | 0 failures | typical | met |
| Unknown sequencer outputs after reset, Icarus | at most 0 | 0 outputs | typical | met |
| Routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 violations | typical | met |
| Worst setup slack over the slow and fast corners, 5 % derate | at least 0 | 17.923 ns | typical | met |
| Worst hold slack over the slow and fast corners, 5 % derate | at least 0 | 0.11 ns | typical | met |
| HIT stays low through +20 mV and -20 mV steps on VDDA with 1 ns edges and no charge | at least 0, at most 0 | 0 | typical | met on the schematic |
| Largest injected charge with a 1.71 V supply at every corner, which crosses the low-capacitance corner with the low supply | at least 100 | 107.94 fC | fast_hot vdd=1.71 | met on the schematic |
| HIT stays low through +20 mV and -20 mV steps of the chip ground with 1 ns edges and no charge | at least 0, at most 0 | 0 | typical | met on the schematic |
| Largest excursion of PA_OUT - VREF under those ground steps, in charge at the measured gain | no limit | 0.80978 fC | typical | measured on the schematic (stretch) |
| Spread of the threshold at trim code 16 before trim, in charge at which HIT fires, found from the no-hit state; at most 0.75 fC so that the trim range covers 4 sigma on both sides of 2 fC | at most 0.75 | 0.77256 fC | fast_hot, sigma of 64 samples | missed on the schematic |
| Spread of the static trip of PA_OUT above its baseline at trim code 16, printed | no limit | 3.3405 mV | typical, sigma of 64 samples | measured on the schematic (stretch) |
| Trimmed code of every mismatch sample, its distance to code 0, printed | no limit | 10 codes | typical sample 1 | measured on the schematic (stretch) |
| Trimmed code of every mismatch sample, its distance to code 31, printed | no limit | 21 codes | typical sample 1 | measured on the schematic (stretch) |
| Threshold at trim code 16 in charge at which HIT fires, no mismatch, printed | no limit | 2.0094 fC | typical | measured on the schematic (stretch) |
| Threshold at trim code 16 from the model, printed beside the dac bench's | no limit | 1.755 fC | typical | measured on the schematic (stretch) |
| Threshold step of one trim code above code 16 from the model, printed beside the dac bench's | no limit | 0.1753 fC | typical | measured on the schematic (stretch) |
| VBASE of the replica less the preamp baseline, printed | no limit | 0.0032 mV | typical | measured on the schematic (stretch) |
| Largest excursion of PA_OUT - VREF under those steps, in charge at the measured gain | no limit | 0.82347 fC | typical | measured on the schematic (stretch) |

`signoff run signoff/preamp.toml`, verdict PASS, cells extracted: preamp.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Closed-loop rise time, 10 to 90 %, of the preamplifier alone at 10 fC, with the 4 pF pad and the discriminator input as its load | at most 1 | 0.91297 ns | slow_cold temp=70 | met |
| Preamplifier layout area, printed | no limit | 967.44 um2 | the bounding box of preamp | measured (stretch) |

`signoff run signoff/disc_front.toml`, verdict PASS, cells extracted: disc_front.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Discriminator first stage layout area, printed | no limit | 1637 um2 | the bounding box of disc_front | measured (stretch) |
| Differential gain of the first stage at 1 GHz, from PA_OUT - VREF to its outputs, with stages 2 and 3 as its load | at least 4.5 | 6.0083 | fast_hot | met |
| Capacitance of the extracted wiring on XP, the folding node of the INN side | no limit | 24.127 fF | typical | measured (stretch) |
| Capacitance of the extracted wiring on XN, the folding node of the INP side | no limit | 24.066 fF | typical | measured (stretch) |
| Capacitance of the extracted wiring on INP | no limit | 16.659 fF | typical | measured (stretch) |
| Capacitance of the extracted wiring on INN (VREF) | no limit | 16.76 fF | typical | measured (stretch) |

`signoff run signoff/disc_back.toml`, verdict PASS, cells extracted: disc_back.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Layout area of the discriminator stages 2 and 3, printed | no limit | 656.19 um2 | the bounding box of disc_back | measured (stretch) |
| Delay from a 20 mV crossing of INP and INN, fed from 9 kOhm as the first stage drives them, to HIT rising | at most 1000 | 946.13 ps | slow_cold | met |

`signoff run signoff/trim_dac.toml`, verdict PASS, cells extracted: trim_dac.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Layout area of the threshold trim DAC, printed | no limit | 2780.7 um2 | the bounding box of trim_dac | measured (stretch) |
| Largest differential non-linearity of VREF - VBASE over the 32 codes, in LSB of the end-point line, in every mismatch sample, with the DAC fed by the bias block and loaded as in the channel. At most 0.5, so that the DAC is monotonic and the trim search skips no code | at most 0.5 | 0.30674 LSB | slow_cold sample 1 | met |

<!-- end of results -->

The sections on the model, jitter and rise time, noise contributors and power by block
below, and the limits of use marked "previous version", keep the figures of the previous
version of the channel, made by `make datasheet-data`, `make model-record` and runs by
hand before disc_back and trim_dac were drawn (1/8 replica, 5.8 kOhm first-stage loads, no
discharge diode across Rf). They were not run again for this version, and where they
differ from the table above, the table holds.

![Time over threshold against charge](tot_vs_charge.png)

The time over threshold rises with charge at every corner, also above about 50 fC where
the preamplifier saturates and Rf drains the input at a nearly constant current (sweep of
`make datasheet-data` through the channel, trim code 16, extracted core).

## Model of errors and noise

The model (`dobtoa/model.py`) describes the channel as a transimpedance, a threshold and a
discriminator delay law. Its parameters come from block runs at the same corner, which the
model bench makes on the extracted core:

- The transimpedance Z(s) from the pad current to PA_OUT is a rational fit (two zeros,
  four poles) to an AC run of the preamplifier with the pad and its real load. It fits
  within 4.3 to 5.8 % up to 5 GHz. The output is Z(s) times the drift current.
- Above the swing limit, taken from a 100 fC run, the output is held and Rf drains the
  excess charge at a constant current.
- The threshold is VREF less the baseline, from the operating point.
- The rising edge of HIT follows the crossing of VREF by t_d = t_inf + a / V_od^p, where
  V_od is the peak overdrive. The law is fitted to the discriminator alone, driven with
  the model's own pulses at seven overdrives from 0.3 to 24 times the threshold.
- The falling edge follows the crossing of VREF less the hysteresis (2.4 mV at typical)
  by a delay that grows with the log of the overdrive.
- The noise is the rms of PA_OUT - VREF from .noise, and the jitter is that noise over
  the slope at the threshold.
- The threshold spread adds the kit's threshold mismatch of each matched pair in
  quadrature, each scaled by its device area and by its gm ratio where it enters through
  a current.

The model bench then runs the whole channel at 4, 10 and 50 fC and compares the times of
arrival.

| Corner | Arrival, model against channel at 4 / 10 / 50 fC (ps) | Jitter at 4 fC, model / channel (ps) | Jitter at 10 fC, model / channel (ps) | Threshold (fC) |
|---|---|---|---|---|
| typical | +2.1 / -1.0 / -6.1 | 44.6 / 44.3 | 20.1 / 20.0 | 2.05 |
| slow_cold | +0.5 / -3.1 / -7.4 | 35.9 / 35.7 | 17.1 / 17.0 | 1.89 |
| fast_hot | +3.7 / +1.5 / -4.8 | 56.9 / 56.4 | 22.0 / 21.8 | 2.52 |

The model is early at 50 fC at every corner, by 5 to 7 ps, because its transimpedance is
linear up to the swing limit and does not follow the preamplifier's gradual compression. The channel jitter
in this table is taken at 27 C at typical and at the corner's own temperature elsewhere,
so it lies under the frontend figures of the results table, which are the worst over
-20 to 70 C.

The walk from 4 to 50 fC is 580 to 830 ps. A fifth-order polynomial in the log of the
time over threshold, fitted over that range, leaves 3.4 to 5.4 ps rms. Below 4 fC, close
to the threshold, and above 50 fC, where the preamplifier saturates, the same curve leaves
much more (23 ps at 61 fC and 138 ps at 100 fC at typical). Calibrate over the range you
use. `make model-record` writes the walk, the width and the residual on a 71-point grid to
`doc/model_record.md`.

![Walk and residual](walk_correction.png)

## Threshold and trim

The threshold is VREF = Vbase + Rth x Iunit x (code - 6), where Vbase is a 3/8 replica of
the preamplifier's branch at the preamplifier baseline. Codes 0 to 6 put VREF at or under
the baseline, so HIT stays high there. The step and the span are the threshold as the
discriminator applies it, in charge at which HIT fires: the dac bench finds that charge at
codes 11, 16, 21, 26 and 31 and takes every DAC step, from operating points, over the
effective gain of its segment. The effective gain at the crossing lies about 11 % under
the peak gain, because a pulse that only just crosses needs more charge to fire within
the search window, and Rth is set for 0.197 fC a code at typical with that gain. It moves
about 20 % over the corners while Rth x Iunit does not, so the step is larger at
slow_cold and fast_hot, and the trim search picks each channel's code at its corner.

Every threshold search starts from the no-hit state. A 1.5 uA pull into IN holds PA_OUT
30 mV under its baseline at the operating point and is released 20 ns before the pulse,
so no search starts with HIT latched inside the hysteresis. The spread bench finds the
threshold at code 16 of 64 mismatch samples at each corner, each from its static trip on a
slow ramp of the pad current and a transient search seeded by it. The spread is met at
typical and slow_cold and missed at fast_hot, where the effective gain is lowest; the
first stage's lvt input pair is the largest term there (`doc/attempts/threshold_spread.md`).
The trim bench still brings every one of its 16 samples at each corner within the row of
2 fC, and the table gives each trimmed code's distance to codes 0 and 31.

The model's threshold and step at code 16 are printed beside the dac bench's. The model
fires whenever its pulse crosses VREF, with a delay law fitted at overdrives of 0.3 to 24
times the threshold, so near the threshold it needs less charge than the transistors and
reads its threshold and step about 12 % low. Its spread, taken at its own step, is
optimistic by the same share.

![Threshold before and after trim](threshold_trim.png)

## Jitter and rise time

The jitter of a leading-edge discriminator is the rms noise at its input divided by the
slope of the signal where it crosses the threshold. The noise is set by the series noise
density e_n at the preamplifier input, which reaches PA_OUT multiplied by Cin / Cf, where
Cin is the total capacitance on IN. A band limit with a 10 to 90 % rise time tr passes a
noise bandwidth of about 1 / (2 tr), so the output noise is about e_n (Cin / Cf) /
sqrt(2 tr). The signal climbs to Q / Cf in a time in which the rise time and the drift
time td add in quadrature, so its slope is about (Q / Cf) / sqrt(tr^2 + td^2). The ratio of
the two is

    sigma_t = (e_n Cin / Q) sqrt((tr^2 + td^2) / (2 tr))

as in the talk "ALTIROC, LGAD readout ASIC for ATLAS HGTD" (front-end and electronics
jitter slides). Cf cancels, and the jitter is least at tr = td. Below the drift time a
faster preamplifier admits more noise bandwidth than it gains in slope, and above it the
slope falls off.

| Corner | e_n (nV/sqrt(Hz)) | Cin (pF) | tr (ns) | 10 fC formula / run (ps) | 4 fC formula / run (ps) |
|---|---|---|---|---|---|
| typical, 27 C | 1.79 | 4.29 | 0.859 | 18.4 / 19.9 | 45.9 / 43.9 |
| slow_cold, -20 C | 1.51 | 4.31 | 0.796 | 15.3 / 16.5 | 38.3 / 35.7 |
| fast_hot, 70 C | 2.12 | 4.26 | 0.886 | 21.8 / 23.1 | 54.5 / 52.0 |

e_n is fitted to the input-referred noise spectrum of the schematic between 20 and 500 MHz,
where it rises as 2 pi f Cin e_n, and Cin is taken from the operating point. The rise
time and the run's jitter come from the frontend bench on the extracted core. The formula
reads about 7 % low at 10 fC and 4 to 7 % high at 4 fC, where the 2 fC level lies halfway
up the edge. With 4 pF on the input, the amplifier's bandwidth holds the rise time at 0.80
to 0.89 ns, 1.6 to 1.8 times the drift time. The curve is flat there, so a rise time equal
to the drift time would lower the jitter at 10 fC by about 7 % only, and each 0.1 ns added
to the rise time costs about 0.5 ps.

![Jitter against rise time](jitter_vs_rise.png)

![Jitter against charge](jitter_vs_charge.png)

The jitter estimate falls more slowly than 1 / Q above 10 fC, because the threshold lies
ever lower on the edge of a large pulse, where the edge has not reached its full slope.

## Noise contributors

At typical the schematic gives 1.38 mV rms between PA_OUT and VREF over 1 kHz to 10 GHz,
or 0.200 fC at the 6.91 mV/fC gain of the same run (`make datasheet-data`, schematic). The
discriminator's own noise is taken at DF_P - DF_N and referred to the input by the first
stage's gain of 8.4.

| Contributor | Share of noise power (%) | Input-referred (fC) |
|---|---|---|
| input device | 62.2 | 0.162 |
| PMOS load | 10.7 | 0.067 |
| bleed source | 8.7 | 0.061 |
| follower and its sink | 7.9 | 0.057 |
| discriminator, referred to PA_OUT - VREF | 5.1 | 0.046 |
| cascode | 1.8 | 0.028 |
| bias lines | 1.5 | 0.025 |
| feedback resistor Rf | 1.3 | 0.024 |
| injector | 0.4 | 0.013 |
| DAC and VREF | 0.3 | 0.012 |
| rest | 0.1 | 0.005 |
| total | 100 | 0.205 |

The bias lines, the DAC and the injector stay small because the bias lines have 50 kOhm
and 1 pF filters and VREF has its 1.46 pF capacitor, which keep their noise under the pulse
band. The full table is in `doc/noise_contributors.md`.

## Power and area

| Block | Current (uA) | Power (mW) |
|---|---|---|
| preamp | 864.8 | 1.557 |
| disc_front | 445.3 | 0.802 |
| disc_back | 263.9 | 0.475 |
| trim_dac | 142.7 | 0.257 |
| bias | 38.8 | 0.070 |
| injector | under 0.1 | 0.000 |
| total | 1755.5 | 3.160 |

The currents are averages over 0.5 to 1 us of an idle, enabled channel at typical, each
block through a 0 V source of its own (`make datasheet-data`, schematic). The power bench
gives 3.164 mW for the same channel on the extracted core. The 10 uA reference comes from
its own supply and is not counted.

| Block | Area | Source |
|---|---|---|
| preamp | 926.5 um2 (33.5 x 27.7 um) | drawn, Magic |
| disc_front | 1674.5 um2 (37.3 x 45.0 um) | drawn, Magic |
| wake_sequencer | 65.2 x 65.2 um die, 1017 um2 of cells | routed, OpenROAD flow on sky130hd |
| disc_back, trim_dac, bias, injector | not drawn | |

The injector's MIM is drawn 5.9 x 5.9 um for 73.5 fF, which is 63 fF at the
low-capacitance corner. The trim DAC's VREF filter is a 27 x 27 um MIM.

![preamp layout](preamp_layout.png)

![disc_front layout](disc_front_layout.png)

![routed sequencer](wake_sequencer_routed.png)

## Limits of use

- Supply 1.71 to 1.89 V and temperature -20 to 70 C. The channel was run at the three
  locked corners and at six crossed corners outside CI (`doc/crossed_corners.md`).
- Trim every channel before use. At code 16, 8 of 48 sample runs fired HIT with no charge
  (previous version).
- The trim step exceeds 0.2 fC at slow_cold (0.2061 fC) and fast_hot (0.2229 fC) (dac
  bench of the sign-off run). At ss with low resistors and capacitors the span fell to
  4.4 fC, and one of 16 samples needed code 31, the top of the range (previous version).
- A charge under about 2.5 fC fires HIT after a long and strongly varying delay (previous
  version). Correct the walk only over the charge range you calibrate.
- Above about 50 fC the preamplifier saturates. HIT stays one pulse and its width keeps
  rising, up to 18.179 ns at 100 fC (slow_cold, results table) and 19.1 ns at the worst
  crossing (`doc/crossed_corners.md`).
- A 20 mV step of VDDA with a 1 ns edge moves PA_OUT - VREF by 0.82, 0.33 and 1.36 fC at
  typical, slow_cold and fast_hot, and a 20 mV step of the chip ground by 0.81, 0.32 and
  1.34 fC, all without a hit (supply and ground benches of the sign-off run, extracted
  core). Larger or faster disturbances were not run.
- The pad must return to VSSA. A step between VSSA and the sensor's return couples through
  the 4 pF as charge, 4 fC for each millivolt.
- A 1 pC pulse gives one hit. PA_OUT was back within 0.5 mV of its baseline 100 ns later,
  and a 4 fC pulse 300 ns after it arrived within 4 ps of one on a quiet channel (run by
  hand at typical, previous version).
- Changing the trim code while the channel is armed (16 to 15, back to 16, to 24 and to 8)
  gave no hit at typical (run by hand, previous version). Other corners were not run.
- Jitter figures are estimates from .noise over the slope, because the devices are silent
  in a transient.
- Pads other than 4 pF were not run.
