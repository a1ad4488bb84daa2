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

## Results

RESULTS_TABLE

## Getting started

You need the tools of this machine's image on PATH: ngspice 45 (with d_cosim and Icarus
Verilog 13), the sky130A kit at `$PDK_ROOT`, Python 3.11, and `signoff`, the project's
sign-off tool. Two commands do all the set-up and run the work:

| Command | What it does |
|---|---|
| `make channel` | installs the Python packages, compiles the sequencer, and runs the whole channel at the typical corner; it prints the hits, the time of arrival and the time over threshold of a 10 fC pad pulse and a 4 fC calibration pulse |
| `make test` | installs the Python packages and runs the tests of the measurement code, the trim search and the bench scripts |

`make bench BENCH=frontend CORNER=slow_cold` runs any bench at one corner.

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
| `dobtoa/` | Python: waveform measurements, the trim search, the bench post scripts |
| `rtl/` | the wake-up sequencer and its d_cosim wrapper |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, its cases, and the planted faults |
| `doc/` | design review, design notes, records of attempts |

Python packages come from `requirements.txt` (numpy, scipy, pytest, matplotlib).
