# dobtoa

dobtoa is one timing channel for a particle-therapy beam monitor and proton-CT chip, in
SKY130 (sky130A, 1.8 V devices, 1.71 to 1.89 V, -20 to 70 C). It takes the current of a
low-gain avalanche diode pad (4 pF, about 500 ps of drift current) and gives one digital
edge per particle. The rising edge of HIT is the time of arrival, and its width is the
time over threshold, which corrects the walk of the edge. The threshold is set per channel
by a 5-bit trim, a calibration injector gives 1 to 100 fC on chip, and a wake-up sequencer
releases the bias, the preamplifier and the discriminator in turn and masks hits until
they are valid.

Every block is a hand-written SPICE subcircuit on the kit's devices, simulated in ngspice
with junction areas. The preamplifier, both discriminator blocks and the threshold DAC are
drawn in Magic from the kit's device generators, and the channel benches simulate their
extracted netlists. The bias network and the injector are simulated from their schematics
with estimated wire loads. The sequencer is synthesisable SystemVerilog and runs inside
the transistor benches through d_cosim.

## Block diagram

```
              CAL  CAL_EN  VCAL
                 \   |   /
                 [injector]  MIM drawn at 73.5 fF
                     |
 IN (pad, 4 pF) -----+-----[[preamp]]----- PA_OUT -----[[disc_front]]--[[disc_back]]--- HIT
                        Rf, Cf, PMOS discharge,         +      -        stages 2 and 3,
                        cascoded lvt input, bleed,      |      |        hysteresis, HIT_EN gate
                        source follower                 |    VREF (filter to VDDA)
                                 [[trim_dac: 3/8 cascoded replica + Rth]]  <-- TRIM[4:0]
 IREF (10 uA) --[bias]-- bias lines to every block
                  ^ EN_BIAS  EN_PA  EN_DISC          HIT_EN
                  |                                     |
            [wake_sequencer]  CLK 40 MHz, RST_N, ENABLE

 [[ ]] drawn in Magic and simulated extracted
```

The threshold is VREF = Vbase + Rth x Iunit x (code - 6). Vbase is the gate of a 3/8
replica of the preamplifier's branch, drawn in the preamplifier's own finger widths and
connected as a diode behind a cascode that shares the preamplifier's cascode bias, so the
replica runs at the input device's Vds and current density and sits at the preamplifier
baseline. The trim bits steer unit currents either through Rth or straight into the
replica, and a fixed sink of 6 units sets the offset, so the replica current never depends
on the code. The replica's load and bleed gates are the preamplifier's own bias lines.
Rth is set for a step of 0.197 fC at typical in charge at which HIT fires, which is the
static DAC step over the effective gain at the crossing, not over the peak gain; the dac
bench gives 0.1996 fC at typical on the extracted core (results table).

PA_OUT carries about 80 % of a fast VDDA step, because the preamplifier's high-impedance
node couples to VDDA through its PMOS load and the follower (supply bench, typical,
schematic). The VREF filter capacitor (1.46 pF) therefore goes to VDDA, so VREF carries
the same share and the discriminator sees little of the step (supply bench, every corner,
extracted core, in the table below).

## Ports of `channel`

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | 1.71 to 1.89 V analog supply and ground |
| IN | analog in | pad input, its DC level is the preamplifier baseline |
| IREF | analog in | 10 uA reference current sunk by the channel |
| EN_BIAS, EN_PA, EN_DISC, HIT_EN | digital in | enables from the wake-up sequencer, active high |
| TRIM4 to TRIM0 | digital in | threshold trim, code 16 gives about 2 fC before trim |
| CAL, CAL_EN, VCAL | in | calibration strobe, enable and level; a rising CAL with CAL_EN high, or a falling CAL_EN with CAL low, injects VCAL x 73.5 fF (datasheet) |
| HIT | digital out | rising edge is the time of arrival, width is the time over threshold |

The wake-up sequencer (`rtl/wake_sequencer.sv`) takes CLK (40 MHz), RST_N and ENABLE. It
raises EN_BIAS once ENABLE has passed its two-flop synchroniser, EN_PA 8 cycles later,
EN_DISC 30 cycles after that and HIT_EN 13 cycles after that, so the channel is armed
1.34 us after ENABLE (wakeup bench, every corner, extracted core). On disable
HIT_EN falls first and the other enables one cycle later.

## Results

The tables below are written by `make results` (`doc/results.py`) from signoff's own table
of the last `signoff run` of each configuration, `build/signoff/*/spec/table.md`. Each row
gives its worst figure over the corners and where it stands, and each table names the
cells that were extracted in its run. "On the schematic" is signoff's label for a channel
run while any listed cell is simulated from its schematic: in `signoff/channel.toml` the
preamplifier, disc_front, disc_back and trim_dac are extracted from their layouts
(capacitance only), and the bias network and the injector are schematics with estimated
wire loads. The tables shown here come from `.ci/run` on a clean clone of the project.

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

One row is not met: the threshold spread before trim at fast_hot, where the effective gain
is lowest. It stands in `signoff/pending` with its best figure, and `doc/attempts/`
records the analysis and the three attempts behind it. The trim range still covers every
sample of the trim bench at every corner (the code margins in the table).

The crossed corners (slow transistors at 1.89 V and fast ones at 1.71 V, each with the
resistors and capacitors at both extremes) are run outside CI by `make crossed`, which
runs every bench there through `signoff sim` and keeps signoff's verdicts in
`doc/crossed_corners.md`, misses included. The frontend bench on the extracted core with
resistance (`parasitics = "rc"`) is run outside CI by `make rc-record` and recorded in
`doc/rc_frontend.md`, failures included.

![PA_OUT, VREF and HIT at typical](doc/channel_typical.png)

The plot shows the channel bench at typical on the extracted core, made by `make plots`
(`doc/plot_channel.py`). PA_OUT rises from its baseline, crosses VREF (trim code 16), and
HIT stays high until PA_OUT falls below the lower threshold that the hysteresis sets.

## Layout

Four cells are drawn by one short Magic script each in `layout/`, from the kit's device
generators, and `make layout` writes their GDS into `build/layout/`. Every port is
labelled on metal in the top cell and reaches the cell edge where its neighbour connects,
so that the channel can later be assembled by abutment and short straps. The upper row is
preamp, disc_front and disc_back, with VDDA on the top edge and VSSA on the bottom edge.
trim_dac sits under disc_front with its VSSA rail on its top edge and VREF leaving there.
PA_OUT and disc_front's INP both sit 9.0 um above their cells' bottom edges.

| Cell | Matching and layout |
|---|---|
| preamp | input device of 16 fingers of 9.375 um, each gate contacted at both ends, sources strapped to VSSA on both sides; load of 16 fingers of 8.75 um; follower in an isolated p-well in deep n-well at VDDA; discharge PMOS in its own n-well at PA_OUT |
| disc_front | input quad in one row of 2-finger units, A B B A B A A B A B B A B A A B, with dummy fingers at both ends and mirrored drain straps and input routes; folding sinks cross-coupled; 9 kOhm loads beside the quad |
| disc_back | stage-2 pair A A B B, B B A A with dummies, its loads P N N P with dummies, stage-3 pair and its PMOS mirror interleaved, each with dummies |
| trim_dac | replica in the preamp's finger geometry, its input gates contacted at both ends, its follower in deep n-well; the 31 unit sources and 12 gate units in a 7 x 11 common-centroid array with dummies all round; the offset sinks and their unit gate in one row with dummies |

The follower's p-well junctions are not extracted. `circuits/channel.spice` holds a 57 fF
stand-in for the preamplifier's follower well, from the kit's junction figures and the
drawn well (163 um2, 51 um of edge). The replica's follower well (34.5 um2, 24.2 um of
edge, about 16 fF on VBASE) has no stand-in, because VBASE is not a port of trim_dac. With
16 fF added there the replica loop's phase margin at slow_cold fell by 1.6 degrees in a run
by hand.

![preamp layout](doc/preamp_layout.png)

![disc_front layout](doc/disc_front_layout.png)

![disc_back layout](doc/disc_back_layout.png)

![trim_dac layout](doc/trim_dac_layout.png)

The pictures are made by `make layout-plots` (`doc/plot_layout.py`, with the klayout
module of `$PYTHON_EXE`).

## Getting started

You need the tools of this machine's image on PATH: ngspice 45 (with d_cosim and Icarus
Verilog 13), Magic, netgen, KLayout, Yosys and OpenROAD, OpenROAD-flow-scripts at
`$FLOW_HOME`, the sky130A kit at `$PDK_ROOT`, Python 3.11, and `signoff`, the project's
sign-off tool. Two commands do all the set-up and run the work:

| Command | What it does |
|---|---|
| `make channel` | installs the Python packages, compiles the sequencer, draws the core, and runs the whole channel at the typical corner; it prints the hits, the time of arrival and the time over threshold of a 10 fC pad pulse and a 4 fC calibration pulse |
| `make test` | installs the Python packages and runs the tests of the measurement code, the model, the loop-gain and trim searches, the sequencer's bench runner, the flow's report readers, the crossed-corner report and the bench scripts |

`make bench BENCH=frontend CORNER=slow_cold` runs any bench at one corner, `make plots`
redraws the plot above, `make headroom CORNER=slow_cold` prints the cascode node and every
tail's margin over Vdsat on the schematic, `make crossed` renews the crossed-corner page,
`make rc-record` renews the record of the frontend bench with resistance extracted, and `make
results` writes the results tables from the last `make signoff`. `make logic` runs the sequencer's testbench and reset test in Icarus, `make flow`
takes the sequencer through the stock OpenROAD flow into `build/flow/` and `make
flow-plot` draws it. `make model-record` runs the model bench at three corners and writes
the walk, width and correction on a fine charge grid to `doc/model_record.md`, and `make
datasheet-data` renews the noise contributors, the power by block, the jitter trade and
the datasheet plots.

## Model and sequencer

The model of errors and noise (`dobtoa/model.py`) takes its parameters from block runs at
each corner, made by the model bench (`dobtoa/model_bench.py`) on the extracted core: an
AC and .noise run of the preamplifier in its place, a 100 fC pulse for its swing, and the
discriminator alone driven with the model's pulses at seven overdrives. It then runs the
whole channel at 4, 10 and 50 fC and prints the largest gap in time of arrival. It also
prints its threshold at code 16 and its step to the next code, each the smallest charge
whose HIT rises within the trim search's window, beside the dac bench's, and takes its
spread at that step's gain. The
sequencer's testbench (`rtl/wake_sequencer_tb.sv`) checks it against a reference model of
its own through power-up, disable and re-enable, reset asserted in every state and
released at 52 phases of CLK, and short ENABLE pulses. The reset test
(`rtl/reset_test.sv`) counts every unknown output after reset. The flow (`flow/`) runs
the stock OpenROAD-flow-scripts on sky130hd with the slow and fast corners, and
`dobtoa/flow.py` times the routed block in OpenSTA one corner at a time with a 5 % derate,
recovery and removal included.

## Sign-off

`signoff` judges every row of the specification in `signoff/channel.limits.toml` (a
locked copy) over the corners typical (tt, 1.80 V, 27 C), slow_cold (ss, 1.71 V, -20 C,
resistors and capacitors high) and fast_hot (ff, 1.89 V, 70 C, resistors and capacitors
low), with a 16-sample fixed-seed mismatch run for the trimmed threshold and a 64-sample
one for the threshold spread before trim. `signoff/preamp.toml`, `signoff/disc_front.toml`,
`signoff/disc_back.toml` and `signoff/trim_dac.toml` check the drawn cells (DRC in the
kit's KLayout deck and Magic's full rules, LVS, extraction) and one row on each block
alone. Run all five with `make signoff`. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which holds every row, part and planted fault that is not met or not
built yet, each with its reason.

The threshold searches of the trim, spread and dac benches start every transient from the
no-hit state: a 1.5 uA pull into IN holds PA_OUT 30 mV under its baseline at the operating
point and is released 20 ns before the pulse, so HIT never starts latched inside the
hysteresis. The dac bench finds the charge at which HIT fires at codes 11, 16, 21, 26 and
31, and takes each DAC step from operating points over the effective gain of its segment.

Four planted faults check that the sign-off catches a designer's slip. signoff applies
each patch in `tests/faults/` to a copy of the project and requires the named check to
fail.

| Fault | Slip | Caught by |
|---|---|---|
| `mim_sized_at_typical.patch` | injector MIM sized for 60 fF at typical | injector_range at fast_hot (channel) |
| `rth_set_from_static_step.patch` | drawn Rth kept at the length set from the static DAC step over the peak gain | trim_step (channel) |
| `follower_without_deep_nwell.patch` | follower drawn without its deep n-well | LVS of the drawn preamp (preamp) |
| `disable_drops_enables_together.patch` | disable drops the analog enables with HIT_EN | logic_bench (channel) |

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit per block, and `channel.spice`, which wires them |
| `benches/` | plain ngspice decks, one per bench of the sign-off, their shared pins and supplies, and the configurations for runs outside CI (crossed corners, resistance extraction, headroom) |
| `dobtoa/` | Python: waveform measurements, the model and its bench and record, the threshold searches of the trim, spread and dac benches, the replica loop bench, the capacitance reader, the sequencer's bench runner, the flow runner, the crossed-corner and RC runs, the post scripts of the channel, tot and wakeup benches |
| `rtl/` | the wake-up sequencer, its d_cosim wrapper, its testbench and its reset test |
| `flow/` | the OpenROAD flow configuration, constraints and post-CTS script of the sequencer |
| `layout/` | the Magic scripts of the drawn cells |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest, its cases, and the planted faults |
| `doc/` | datasheet, design review, design notes, attempts at unmet rows, crossed corners, RC record, model record, the results generator, the plots and their scripts |

Python packages come from `requirements.txt` (numpy, scipy, pytest, matplotlib).
