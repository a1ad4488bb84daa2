# Frontend on the RC-extracted core

The sign-off extracts the drawn cells with capacitance only, and the kit's transistor
model has no gate resistance, so neither sees the resistance of the gate fingers, the
contacts or the wiring. This record runs the frontend bench through `signoff sim` with
`parasitics = "rc"` on the extracted preamp and disc_front, while bias, injector, trim_dac
and disc_back are simulated from their schematics. It is run outside CI at the locked
corners and temperatures, and keeps every figure that misses its limit; the table says
which points were run.

## Results

| Corner | Temperature (C) | Rise time (ns), before / after | Jitter at 10 fC (ps), before / after | Noise (fC), before / after |
|---|---|---|---|---|
| typical | -20 | 0.873 / 0.826 | 23.2 / 19.9 | 0.217 / 0.196 |
| typical | 27 | 0.948 / 0.903 | 27.3 / 23.7 | 0.238 / 0.216 |
| typical | 70 | 1.016 / 0.971 | 31.4 / 27.5 | 0.255 / 0.234 |
| slow_cold | -20 | 0.886 / not run | 23.4 / not run | 0.216 / not run |
| slow_cold | 70 | 1.032 / 0.982 | 31.5 / 27.6 | 0.251 / 0.232 |

Before the repair the rise time misses its 1.0 ns at typical and slow_cold, 70 C. After
it, every figure run meets its row, and the rise time at slow_cold, 70 C is 0.982 ns. The
"after" runs are on the final preamp, with its discharge diode and the re-set DAC, from
`signoff sim` into build/pa-rc-after (typical) and build/int-rc-sc70 (slow_cold, 70 C).
The "before" runs are on the preamp as it was before its input device was redrawn. The
remaining points (slow_cold at -20 and 27 C after the repair, fast_hot at every
temperature, and slow_cold at 27 C before it) were not run for this page, because one run
with resistance takes 10 to 30 CPU minutes.

## What the extraction charges

Magic's resistance extraction lumps each gate finger at one point, and it joins every
source and drain at the top of its contact column through one resistor per contact, so
the figures read pessimistic. The input gate resistance mostly costs jitter and noise.
The rise time depends most on the input device's source path, where every ohm
degenerates the input device and costs about 3 ps at slow_cold, 70 C (frontend bench on
the schematic with a resistor added in series with the source, run by hand). It also
depends on the route from the IN port, where the pad's 4 pF sits, to the node where Cf,
Rf and the gates meet, and on the supply taps of the bleed, the load and the sink,
because their drops lower the bias currents. The preamp layout therefore contacts every
input finger at both ends, takes the input sources to VSSA through a source bus at the top
of the stripes and a metal3 plate, keeps the IN route wide, and runs both rails in metal1
and metal2 joined by a row of vias.

## Running the record

You can renew the table for the current layouts with `make rc-record`, which runs

```
signoff sim benches/rc.toml frontend --corner typical,slow_cold,fast_hot -j 2 --out build/rc-frontend
python3 -m dobtoa.rc_record after=build/rc-frontend
```

and prints the rise time, jitter and noise of each corner and temperature as a table.
Each run takes 10 to 30 CPU minutes. To compare another layout, point
`preamp_layout` or `disc_front_layout` at its GDS with `-D`, and give `dobtoa.rc_record`
one `LABEL=FOLDER` pair for each run folder.

The before column comes from the previous revision of `layout/preamp.tcl`, built under
`build/`, with the previous revision of `circuits/preamp.spice` as its schematic (a copy
of `benches/rc.toml` whose `schematic` points at that folder). Both columns used the
same disc_front layout and the same schematics for the other blocks, and ran at the same
time.

trim_dac and disc_back stay on their schematics because resistance on them as well makes
each run about three times longer. A 6 ns transient at slow_cold, 70 C, run by hand on
the extracted netlists, took 367 s of CPU with all four drawn cells extracted with
resistance, against 120 s with the preamp and disc_front alone.
