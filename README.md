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
with junction areas and estimated wire loads. The sequencer is synthesisable
SystemVerilog and runs inside the transistor benches through d_cosim.

## Block diagram

```
              CAL  CAL_EN  VCAL
                 \   |   /
                 [injector]  MIM drawn at 65 fF
                     |
 IN (pad, 4 pF) -----+------[preamp]------ PA_OUT ------[disc_front]---[disc_back]--- HIT
                        Rf, Cf, cascoded lvt input,     +      -       stages 2 and 3,
                        bleed, source follower          |      |       hysteresis, HIT_EN gate
                                                        |    VREF
                                 [trim_dac: 1/8 cascoded replica + Rth]  <-- TRIM[4:0]
 IREF (10 uA) --[bias]-- bias lines to every block
                  ^ EN_BIAS  EN_PA  EN_DISC          HIT_EN
                  |                                     |
            [wake_sequencer]  CLK 40 MHz, RST_N, ENABLE
```

The threshold is VREF = Vbase + Rth x Iunit x (code - 5.5). Vbase is the gate of a 1/8
replica of the input device, connected as a diode behind a cascode that shares the
preamplifier's cascode bias, so the replica runs at the input device's Vds and current
density and sits at the preamplifier baseline. The trim bits steer unit currents either
through Rth or straight into the replica, and a fixed sink of 5.5 units sets the offset,
so the replica current never depends on the code.

## Ports of `channel`

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | 1.71 to 1.89 V analog supply and ground |
| IN | analog in | pad input, its DC level is the preamplifier baseline |
| IREF | analog in | 10 uA reference current sunk by the channel |
| EN_BIAS, EN_PA, EN_DISC, HIT_EN | digital in | enables from the wake-up sequencer, active high |
| TRIM4 to TRIM0 | digital in | threshold trim, code 16 gives about 2 fC before trim |
| CAL, CAL_EN, VCAL | in | calibration strobe (rising edge injects), enable, and level; VCAL = Q / 65 fF |
| HIT | digital out | rising edge is the time of arrival, width is the time over threshold |

The wake-up sequencer (`rtl/wake_sequencer.sv`) takes CLK (40 MHz), RST_N and ENABLE. It
raises EN_BIAS once ENABLE has passed its two-flop synchroniser, EN_PA 8 cycles later,
EN_DISC 30 cycles after that and HIT_EN 13 cycles after that, so the channel is armed
1.34 us after ENABLE (wakeup bench). On disable
HIT_EN falls first and the other enables one cycle later.

## Results

| Row | Limit | Worst figure | Where | Bench | Source |
|---|---|---|---|---|---|
| Hits, 10 fC pad pulse and 4 fC calibration pulse | exactly 2 | 2 at every corner | all | channel | schematic |
| Jitter estimate at 10 fC | at most 45 ps (stretch 25) | 23.0 ps | slow_cold, 70 C | frontend | schematic |
| Jitter estimate at 4 fC | printed | 50.7 ps | worst of all | frontend | schematic |
| Input-referred noise | at most 0.4 fC | 0.224 fC | fast_hot, 70 C | frontend | schematic |
| Closed-loop rise time at 10 fC | at most 1.0 ns | 0.883 ns | slow_cold, 70 C | frontend | schematic |
| Preamplifier phase margin | at least 45 deg | 58.2 deg | slow_cold | loop | schematic |
| Threshold error after trim, 16 samples | at most 0.3 fC | 0.123 fC | fast_hot, sample 4 | trim | schematic |
| Threshold spread before trim (sigma) | printed | 0.71 fC | fast_hot | trim | schematic |
| Trim span | at least 6.0 fC | 6.12 fC | typical | dac | schematic |
| Trim step | at most 0.2 fC | 0.1975 fC | typical | dac | schematic |
| Trim step, every corner | stretch, at most 0.2 fC | 0.222 fC (missed) | fast_hot | dac | schematic |
| Time over threshold at 100 fC | at most 20 ns | 15.2 ns | slow_cold | tot | schematic |
| Time over threshold monotonic, 4 to 100 fC | rising | rising at every corner | all | tot | schematic |
| Injected charge, level at the supply | at least 100 fC | 105.7 fC | fast_hot | injector | schematic |
| Injected charge at the 1 fC level | 0.8 to 1.2 fC | 1.152 fC | slow_cold | injector | schematic |
| Injected charge rise time | 0.5 to 1.5 ns | 0.72 to 1.23 ns | fast_hot, slow_cold | injector | schematic |
| First correct hit after enable | at most 2 us | 1.352 us | fast_hot | wakeup | schematic |
| Spurious hits from enable on | 0 | 0 at every corner | all | wakeup | schematic |
| Power, enabled and idle | at most 7 mW | 3.18 mW (1.77 mA) | typical | power | schematic |
| Power-down supply current | at most 2 uA | 1.07 uA | fast_hot | power | schematic |

Every figure above comes from `signoff run signoff/channel.toml` on the schematic netlists
with estimated wire loads. The core is not drawn yet, so no figure is from an extracted
layout, although the specification holds jitter and noise on the extracted core. The
Python model, the sequencer's own bench and reset test, the OpenROAD flow and the layouts
are not built yet, and their rows stand in `signoff/pending`.

At typical, a 10 fC pad pulse arrives at HIT 1.04 ns after the start of its drift current
and gives 6.01 ns of time over threshold. A 4 fC calibration pulse arrives 1.79 ns after
the strobe with 2.62 ns of time over threshold (channel bench, typical, schematic).

![PA_OUT, VREF and HIT at typical](doc/channel_typical.png)

The plot shows the channel bench at typical on the schematic, made by `make plots`
(`doc/plot_channel.py`). PA_OUT rises from its baseline, crosses VREF (trim code 16), and
HIT stays high until PA_OUT falls below the lower threshold that the hysteresis sets.

## Getting started

You need the tools of this machine's image on PATH: ngspice 45 (with d_cosim and Icarus
Verilog 13), the sky130A kit at `$PDK_ROOT`, Python 3.11, and `signoff`, the project's
sign-off tool. Two commands do all the set-up and run the work:

| Command | What it does |
|---|---|
| `make channel` | installs the Python packages, compiles the sequencer, and runs the whole channel at the typical corner; it prints the hits, the time of arrival and the time over threshold of a 10 fC pad pulse and a 4 fC calibration pulse |
| `make test` | installs the Python packages and runs the tests of the measurement code, the trim search and the bench scripts |

`make bench BENCH=frontend CORNER=slow_cold` runs any bench at one corner, and `make plots`
redraws the plot above.

## Sign-off

`signoff` judges every row of the specification in `signoff/channel.limits.toml` (a
locked copy) over the corners typical (tt, 1.80 V, 27 C), slow_cold (ss, 1.71 V, -20 C,
resistors and capacitors high) and fast_hot (ff, 1.89 V, 70 C, resistors and capacitors
low), with a 16-sample fixed-seed mismatch run for the trimmed threshold. Run it with
`make signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which
holds every row, part and planted fault that is not met or not built yet, each with its
reason.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit per block, and `channel.spice`, which wires them |
| `benches/` | plain ngspice decks, one per bench of the sign-off |
| `dobtoa/` | Python: waveform measurements, the trim search, the post scripts of the channel, tot and wakeup benches |
| `rtl/` | the wake-up sequencer and its d_cosim wrapper |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, its cases, and the planted faults |
| `doc/` | design review, design notes, the plot and its script |

Python packages come from `requirements.txt` (numpy, scipy, pytest, matplotlib).
