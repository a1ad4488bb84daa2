# Design notes

Each entry is a design failure met while building the channel, with its cause and the fix.

## Injector rise too slow at slow_cold
The first cut (edge resistor l = 13 um, MIM 5.6 um square) gave a charge rise of 1.42 ns at
slow_cold and 1.17 fC at the 1 fC level. The resistor and capacitor are both high there.
The resistor was shortened to l = 9.5 um and the MIM to 5.55 um, which centres both
figures between the corners (injector bench).

## Injector select logic leaked at fast_hot
The select gates at L = 0.15 um leaked about 38 nA from VDDA at fast_hot, a large share of
the 2 uA power-down budget. At L = 0.25 um they leak 0.08 nA and the rise time grew by about
40 ps.

## Measurement tests too loose
The first tests of the measurement library compared fC-sized charges with pytest's default
absolute tolerance of 1e-12, so a halved charge passed. Every test now compares on a
relative tolerance.

## Channel bench counted a stuck HIT as a hit
An early channel run had HIT high from the start and again after the calibration pulse,
and the bench counted two hits. A HIT already high at the start of the run is no rising
edge, so the channel post now counts rising edges only.

## Wake-up bench measured in the control section with a parameter
A `meas ... when v(hit_en)={0.5*vdd}` line inside `.control` is not substituted by the
parameter expander, so the measure failed. The post script now reads HIT_EN from a
waveform file and reports the arming time.

## Sequencer ran at twice the clock rate in the wake-up bench
With separate low and high thresholds on the clock's adc_bridge, each rising edge passed
through an unknown state, and 0 to X and X to 1 are both positive edges in Verilog, so the
sequencer counted two cycles per clock and armed after 0.54 us instead of 1.06 us. The
bridge now has one threshold at half the supply.
