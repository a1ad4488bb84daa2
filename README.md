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
with junction areas. The preamplifier and the first discriminator stage are drawn in Magic
from the kit's device generators, and the channel benches simulate their extracted
netlists. The other blocks are simulated from their schematics with estimated wire loads.
The sequencer is synthesisable SystemVerilog and runs inside the transistor benches
through d_cosim.

## Block diagram

```
              CAL  CAL_EN  VCAL
                 \   |   /
                 [injector]  MIM drawn at 73.5 fF
                     |
 IN (pad, 4 pF) -----+-----[[preamp]]----- PA_OUT -----[[disc_front]]--[disc_back]--- HIT
                        Rf, Cf, cascoded lvt input,     +      -       stages 2 and 3,
                        bleed, source follower          |      |       hysteresis, HIT_EN gate
                                                        |    VREF (filter to VDDA)
                                 [trim_dac: 1/8 cascoded replica + Rth]  <-- TRIM[4:0]
 IREF (10 uA) --[bias]-- bias lines to every block
                  ^ EN_BIAS  EN_PA  EN_DISC          HIT_EN
                  |                                     |
            [wake_sequencer]  CLK 40 MHz, RST_N, ENABLE

 [[ ]] drawn in Magic and simulated extracted
```

The threshold is VREF = Vbase + Rth x Iunit x (code - 5.5). Vbase is the gate of a 1/8
replica of the input device, connected as a diode behind a cascode that shares the
preamplifier's cascode bias, so the replica runs at the input device's Vds and current
density and sits at the preamplifier baseline. The trim bits steer unit currents either
through Rth or straight into the replica, and a fixed sink of 5.4 units sets the offset,
so the replica current never depends on the code. The replica's load and bleed gates are
the preamplifier's own bias lines.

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
| CAL, CAL_EN, VCAL | in | calibration strobe (rising edge injects), enable, and level; VCAL = Q / 73.5 fF |
| HIT | digital out | rising edge is the time of arrival, width is the time over threshold |

The wake-up sequencer (`rtl/wake_sequencer.sv`) takes CLK (40 MHz), RST_N and ENABLE. It
raises EN_BIAS once ENABLE has passed its two-flop synchroniser, EN_PA 8 cycles later,
EN_DISC 30 cycles after that and HIT_EN 13 cycles after that, so the channel is armed
1.34 us after ENABLE (wakeup bench, every corner, extracted core). On disable
HIT_EN falls first and the other enables one cycle later.

## Results

| Row | Limit | Worst figure | Where | Bench | Source |
|---|---|---|---|---|---|
| Hits, 10 fC pad pulse and 4 fC calibration pulse | exactly 2 | 2 at every corner | all | channel | extracted core |
| Jitter estimate at 10 fC | at most 45 ps (stretch 25) | 23.4 ps | slow_cold, 70 C | frontend | extracted core |
| Jitter estimate at 4 fC | printed | 52.1 ps | typical, 70 C | frontend | extracted core |
| Input-referred noise | at most 0.4 fC | 0.217 fC | fast_hot, 70 C | frontend | extracted core |
| Closed-loop rise time at 10 fC | at most 1.0 ns | 0.939 ns | slow_cold, 70 C | frontend | extracted core |
| Rise time of the preamplifier alone | at most 1.0 ns | 0.857 ns | slow_cold, 70 C | pulse | extracted preamp |
| Preamplifier phase margin | at least 45 deg | 62.8 deg | slow_cold | loop | extracted core |
| Replica loop phase margin | at least 45 deg | 69.3 deg | slow_cold | replica | extracted core |
| First-stage gain at 1 GHz | at least 4.5 (own row) | 4.74 | fast_hot | disc_gain | extracted disc_front |
| Threshold error after trim, 16 samples | at most 0.3 fC | 0.131 fC | fast_hot, sample 10 | trim | extracted core |
| Threshold spread before trim (sigma) | printed | 1.55 fC | fast_hot | trim | extracted core |
| Trim span | at least 6.0 fC | 6.11 fC | typical | dac | extracted core |
| Trim step | at most 0.2 fC | 0.1971 fC | typical | dac | extracted core |
| Trim step, every corner | stretch, at most 0.2 fC | 0.222 fC (missed) | fast_hot | dac | extracted core |
| Time over threshold at 100 fC | at most 20 ns | 16.8 ns | slow_cold | tot | extracted core |
| Time over threshold monotonic, 4 to 100 fC | rising | rising at every corner | all | tot | extracted core |
| Injected charge, level at the supply | at least 100 fC | 119.3 fC | fast_hot | injector | schematic injector |
| Injected charge at 1.71 V (own row) | at least 100 fC | 107.9 fC | fast_hot, 1.71 V | injector | schematic injector |
| Injected charge at the 1 fC level | 0.8 to 1.2 fC | 0.859 fC | fast_hot | injector | schematic injector |
| Injected charge rise time | 0.5 to 1.5 ns | 0.74 to 1.25 ns | fast_hot, slow_cold | injector | schematic injector |
| First correct hit after enable | at most 2 us | 1.352 us | fast_hot | wakeup | extracted core |
| Spurious hits from enable on | 0 | 0 at every corner | all | wakeup | extracted core |
| Hits under +/-20 mV, 1 ns VDDA steps (own row) | 0 | 0 at every corner | all | supply | extracted core |
| Hits under +/-20 mV, 1 ns steps of the chip ground (own row) | 0 | 0 at every corner | all | ground | extracted core |
| PA_OUT - VREF excursion under VDDA steps | printed | 0.88 fC (4.6 mV) | fast_hot | supply | extracted core |
| PA_OUT - VREF excursion under ground steps | printed | 0.90 fC (4.6 mV) | fast_hot | ground | extracted core |
| Power, enabled and idle | at most 7 mW | 3.16 mW (1.76 mA) | typical | power | extracted core |
| Power-down supply current | at most 2 uA | 1.13 uA | fast_hot | power | extracted core |
| Preamplifier area | printed | 926.5 um2 (33.5 x 27.7 um) | | drc | layout |
| First-stage area | printed | 1674.5 um2 (37.3 x 45.0 um) | | drc | layout |
| Model against transistors, arrival at 4, 10 and 50 fC | at most 15 ps | 7.4 ps | slow_cold | model | model and extracted core |
| Walk after correction from the width, 4 to 50 fC | stretch, at most 10 ps rms | 5.4 ps | typical | model | model |
| Sequencer bench failures | 0 | 0 of 650214 checks | no corner | logic | RTL in Icarus |
| Unknown sequencer outputs after reset | 0 | 0 of 199600 samples | no corner | logic | RTL in Icarus |
| Routing and DRC violations of the sequencer | 0 | 0 | slow and fast | flow | routed sequencer |
| Setup slack, slow and fast, 5 % derate | at least 0 | 17.92 ns | slow | flow | routed sequencer |
| Hold slack, slow and fast, 5 % derate | at least 0 | 0.110 ns | fast | flow | routed sequencer |

Every figure above comes from `signoff run` on `signoff/channel.toml`, `signoff/preamp.toml`
and `signoff/disc_front.toml`. "Extracted core" means the channel with preamp and
disc_front extracted from their layouts (capacitance only) and the other blocks simulated
from their schematics with estimated wire loads. Both drawn cells pass DRC in the kit's
KLayout deck and in Magic's full rules, and match their schematics in LVS. The datasheet,
`doc/datasheet.md`, gives the same figures with the model, the jitter trade, the noise
contributors and the power by block.

The drawn core costs some speed. On the schematic the worst rise time is 0.855 ns and the
worst jitter at 10 fC 22.7 ps (frontend bench, slow_cold, 70 C, schematic, run with
`--schematic`), against 0.939 ns and 23.4 ps on the extracted core. The typical gain fell
from 6.97 to 6.42 mV/fC (dac bench, typical, schematic and extracted core), so the
threshold resistor was re-set for a 0.197 fC step at typical.

At typical, a 10 fC pad pulse arrives at HIT 1.09 ns after the start of its drift current
and gives 6.65 ns of time over threshold. A 4 fC calibration pulse arrives 1.87 ns after
the strobe with 3.14 ns of time over threshold (channel bench, typical, extracted core).

The crossed corners (slow transistors at 1.89 V and fast ones at 1.71 V, each with the
resistors and capacitors at both extremes) are run outside CI by `make crossed`, which
writes `doc/crossed_corners.md` (extracted core). No binding row misses there. The trim
span falls to 4.4 fC where the poly resistors are low and the gain is high (dac bench, ss
at 1.71 and 1.89 V with low R and C, extracted core), because the unit current comes from
IREF and does not follow the resistor. A trim search at ss, 1.71 V, low R and C used
code 31 for one of 16 samples (trim bench run by hand, extracted core).

![PA_OUT, VREF and HIT at typical](doc/channel_typical.png)

The plot shows the channel bench at typical on the extracted core, made by `make plots`
(`doc/plot_channel.py`). PA_OUT rises from its baseline, crosses VREF (trim code 16), and
HIT stays high until PA_OUT falls below the lower threshold that the hysteresis sets.

## Layout

The preamplifier and the first discriminator stage are drawn by one short Magic script
each (`layout/preamp.tcl`, `layout/disc_front.tcl`) from the kit's device generators, and
`make layout` writes their GDS into `build/layout/`. The preamplifier's input device is
16 fingers in its own substrate ring, and the follower sits in an isolated p-well in deep
n-well at VDDA. The p-well junction is not extracted, so `circuits/channel.spice` holds a
57 fF stand-in from the kit's junction figures and the drawn well (163 um2, 51 um of edge,
measured on the layout).
The first stage's input quad is one row in its own n-well at TAIL, A B B A with dummy
fingers at both ends, and its folding sinks are cross-coupled so that XP and XN stay
apart. Every port is labelled on metal in the top cell, and so are the inner nets X and Y
of the preamplifier and TAIL, XP and XN of the first stage.

![preamp layout](doc/preamp_layout.png)

![disc_front layout](doc/disc_front_layout.png)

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
tail's margin over Vdsat on the schematic, and `make crossed` renews the crossed-corner
table. `make logic` runs the sequencer's testbench and reset test in Icarus, `make flow`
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
whole channel at 4, 10 and 50 fC and prints the largest gap in time of arrival. The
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
low), with a 16-sample fixed-seed mismatch run for the trimmed threshold.
`signoff/preamp.toml` and `signoff/disc_front.toml` check the drawn cells (DRC, LVS,
extraction) and one row on each block alone. Run all three with `make signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which
holds every row, part and planted fault that is not met or not built yet, each with its
reason.

Four planted faults check that the sign-off catches a designer's slip. signoff applies
each patch in `tests/faults/` to a copy of the project and requires the named check to
fail.

| Fault | Slip | Caught by |
|---|---|---|
| `mim_sized_at_typical.patch` | injector MIM sized for 60 fF at typical | injector_range at fast_hot (channel) |
| `rth_set_for_schematic_gain.patch` | Rth kept at the length set for the schematic gain | trim_step (channel); it also moves the model's threshold at code 16 from 2.05 to 2.23 fC and its time of arrival at 4 fC by 51 ps (model bench, typical, run by hand on a patched copy) |
| `follower_without_deep_nwell.patch` | follower drawn without its deep n-well | LVS of the drawn preamp (preamp) |
| `disable_drops_enables_together.patch` | disable drops the analog enables with HIT_EN | logic_bench (channel) |

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit per block, and `channel.spice`, which wires them |
| `benches/` | plain ngspice decks, one per bench of the sign-off, their shared pins and supplies, and the configurations for runs outside CI (crossed corners, headroom) |
| `dobtoa/` | Python: waveform measurements, the model and its bench and record, the trim search, the replica loop bench, the sequencer's bench runner, the flow runner, the crossed-corner runs, the post scripts of the channel, tot and wakeup benches |
| `rtl/` | the wake-up sequencer, its d_cosim wrapper, its testbench and its reset test |
| `flow/` | the OpenROAD flow configuration, constraints and post-CTS script of the sequencer |
| `layout/` | the Magic scripts of the drawn cells |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest, its cases, and the planted faults |
| `doc/` | datasheet, design review, design notes, crossed corners, model record, the plots and their scripts |

Python packages come from `requirements.txt` (numpy, scipy, pytest, matplotlib).
