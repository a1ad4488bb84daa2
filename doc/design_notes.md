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

## Bleed current short by a quarter
The bleed mirror first gave 0.37 mA instead of 0.5 mA. Its W = 1.2 um reference diode lost
current to narrow-width effects in a 1:50 ratio. The bleed device was widened to W = 80 um
against the same reference.

## No positive swing at slow_cold
The preamplifier's high-impedance node sat at 1.40 V at slow_cold, which left the load
0.18 V of swing. Body effect added about 0.1 V to the follower's Vgs. The follower body is
now tied to its source (an isolated p-well in deep n-well in the layout), the input device
is W = 150 um and the load Vdsat is 0.11 V. The load now has 0.27 V of headroom at
slow_cold and -20 C (frontend bench).

## Kit p-well diode model slowed every transient
The kit's p-well to deep n-well diode model has a series resistance of a few pico-ohms,
which made transients 15 times slower and caused time-step aborts. The follower's well
junction is entered as its capacitance at the operating bias, in the same way as the wire
loads.

## Rise time near the limit
With single-finger junction areas and a large load drain the rise was 0.90 ns. Multi-finger
drain areas and a load at L = 0.25 um bring it to 0.82 ns at typical and 27 C.

## Replica baseline 0.5 fC off
The first cascoded-diode replica had its cascode drain at 0.64 V against 1.22 V in the
preamplifier, and Vbase sat 0.5 fC away from the baseline. The replica is now a 1/8 copy of
the whole preamplifier branch, load and follower included, whose follower closes the diode
loop. Vbase lies within 0.9 mV of the baseline at every corner.

## DAC ratios off by 10 to 20 %
Narrow unit and sink devices gave ratio errors of 10 to 20 %. The unit gate line is now
made by 12 separate unit devices, and the offset sink is two NMOS units in series, which
gives 5.4 LSB instead of 5.5.

## VREF under Vbase at slow_cold
Regular NMOS steering switches starved with VREF near 0.7 V at slow_cold. They are lvt
devices now.

## Slow preamplifier wake-up
Regular line switches barely conducted at mid-rail at slow_cold, and VCAS dipped when
EN_DISC connected the discriminator line. The switches are lvt, the filter resistors are
50 kOhm, and VCAS is mirrored from the load diode. VREF - PA_OUT settles within 0.3 mV
0.85 us after EN_PA at slow_cold, which sets the sequencer counts.

## dac bench looped without end
A loop vector was lost when ngspice changed plots. The bench now uses `repeat 32`.

## First discriminator too slow
The first discriminator, a resistor-loaded PMOS pair in every stage, gave a gain of only
2.2 to 3.5 at 1 GHz in disc_front. Its dynamic threshold lay far above the static one, at
3.74 fC for code 16 at fast_hot against 2.32 fC from VREF, so the 4 fC calibration pulse
(3.45 fC at fast_hot, where the MIM is low) gave no hit and main_corners failed there. A
resistor-loaded PMOS stage has its gain capped by its low output level. disc_front is now a
folded cascode with small lvt cascodes and 5.8 kOhm loads to VDDA (gain 5.0 to 8.1 at
1 GHz), and stages 2 and 3 have NMOS inputs. The code-16 threshold is now 2.24 to 2.36 fC
(trim bench, nominal). The entries below up to the channel bench abort belong to that
first discriminator, except where they name the new one.

## disc_front pair without headroom at L = 0.5 um
At slow_cold an L = 0.5 um lvt pair needs 0.77 V of Vsg, which left the tail 0.23 V of Vsd
against a Vdsat of 0.23 V. The pair is L = 0.35 um.

## Discriminator tails short of current
The tails ran at a lower Vsd than their reference diode and carried 15 to 20 % too little
current. Their widths were raised by the same ratio.

## Hysteresis switches off at slow_cold
The regular NMOS hysteresis switches had 0.97 V of Vgs at a source near 0.74 V, and their
common node rose to 1.62 V. They are lvt devices now.

## Trip point 5 mV off centre
A regular W = 1 um NMOS in the full-swing stage needed its input near 0.85 V, and stage 3
had too little gain to get there. An lvt device at half the mirror size, loaded by two
reference units, centres the trip points at about +/-1.5 mV.

## Small pulses missed at fast_hot
A 32 mV pulse gave no hit at fast_hot because stage 3 was too slow. Its tail went from 40
to 80 uA and its load from 10 to 20 uA.

## Channel bench aborted at the calibration edge
With a 20 ps print step the channel bench stopped with a time step too small at 150 ns,
where the calibration strobe starts. A 50 ps print step lets ngspice choose its own steps
at the edge, and the run takes 12 s instead of 65 s.

## Symmetric hysteresis raised the rising threshold
Hysteresis steered into both sides moved the rising trip about 0.2 fC above VREF. It is
one-sided now: 5 uA is pulled from INN only while a hit is high, so the rising threshold
stays at VREF and the falling one lies about 3 mV below it.

## Folding sinks in triode
In the first folded stage the folding node sat at 0.19 V at slow_cold and the sinks left
saturation. The cascode gate now sits 0.2 V above the sink gate.

## Stage-1 output level spread over corners
A narrow reference diode gave a sink ratio between 23 and 28, and the stage-1 output level
moved from 0.93 to 1.53 V over the corners. Sinks of 2 um fingers, matching the diode,
hold the ratio.

## Trip offset from the full-swing stage
A wider full-swing PMOS (W = 6 um) gave a -2.3 mV trip offset at fast_hot, and a resistor
from O to D3 gave -3.9 mV by turning the hysteresis switch partly on at rest. Both were
taken out.

## Kickback onto VREF
The pulse coupled through the pair's INN gates and moved VREF by 0.6 mV at its peak, about
0.07 fC. A 1 pF MOS capacitor holds the tail at AC ground. It costs about 5 degrees of
preamplifier phase margin (58 degrees at slow_cold) and 5 to 8 % of jitter.

## Spurious first hit at slow_cold after wake-up
The stage sinks drew their gate charge from VBN_DISC, which is the bias reference diode
behind a switch, and pulled VBN_PA, the DAC and VREF off for about 0.3 us after EN_DISC. The
first hit at slow_cold came out 17 % too wide. disc_back now has a local diode fed from
VBP_DISC, and VBN_DISC is unused.

## Chatter on a slow ramp was a time-step artifact
A slow-ramp run with a 1 ns maximum time step showed chatter at slow_cold. With 100 ps
and 50 ps steps the ramp gives exactly two edges.

## Trim span short after the discriminator change
The new discriminator loads PA_OUT differently, and the typical gain rose by about 2.5 %.
The trim span fell to 5.95 fC against 6.0 and the step to 0.192 fC. Rth was lengthened
from l = 6.0 to 6.2 um, which gives a step of 0.1975 fC and a span of 6.12 fC at typical
(dac bench).

## PA_OUT followed a fast supply step
A +20 mV step on VDDA with a 1 ns edge moved PA_OUT - VREF by +15.6 mV at typical and
+15.7 mV at fast_hot, against 14.8 mV and 12.8 mV of margin to the threshold, and fired
HIT at both corners (supply bench, schematic). The high-impedance node Y couples to VDDA
through the load's drain junction and gate overlap and through the follower's drain
overlap, and very little of its capacitance goes to ground, so Y and PA_OUT carry about
80 % of a fast VDDA step until the loop pulls them back within a few nanoseconds. VREF
was held by its 1 pF filter to VSSA and moved by 1 mV. A larger capacitance at Y would
have cost rise time and jitter, and a filtered supply for the load would have cost
headroom at slow_cold. The VREF filter capacitor now goes to VDDA instead. With the
pair's INN gates, which load VREF with about 0.4 pF toward the bypassed tail, 1.46 pF to
VDDA gives VREF the same share of the step, and Rth x C lets it recover about as fast as
the preamplifier. The largest excursion fell to 2.6 mV at typical, 3.4 mV at slow_cold
and 3.9 mV at fast_hot on the schematic (0.38 to 0.70 fC), with no hit. A first split of
the filter between VDDA and VSSA (0.36 and 0.09 pF) left 10 to 11 mV, because the gate
load of the pair had been left out of the ratio.

## Gain fell by 8 % with the preamplifier extracted
The drawn preamplifier adds 18 fF of wiring on IN, 31 fF on Y and 43 fF on PA_OUT. The
typical gain fell from 6.97 to 6.42 mV/fC, and the trim step rose from 0.1975 to
0.2143 fC against 0.2. Rth was shortened from l = 6.2 to 5.62 um, which gives 0.1971 fC
and a span of 6.11 fC at typical on the extracted core (dac bench).

## Injector short of 100 fC at 1.71 V with low capacitance
The largest charge is VDDA x C_MIM. The 5.55 um MIM (65 fF at typical) is 56 fF at the
kit's low-capacitance corner, so with a 1.71 V supply it gave 95.6 fC against the 100 fC of
injector_range. The locked corners pair low capacitance with 1.89 V only (105.7 fC at
fast_hot), so just the crossed corners showed it (injector bench at ss and ff, 1.71 V, low
R and C, injector from the schematic). The MIM is now 5.9 um square, 73.5 fF at typical and
63 fF at the low-capacitance corner, which gives 107.9 fC there. The 1 fC level moved to
VCAL = 1 fC / 73.5 fF (13.6 mV) and lies between 0.86 and 1.15 fC. The edge resistor was
shortened from l = 9.5 to 8.2 um and the bottom-plate load scaled to 4.5 fF, which keeps the
rise time between 0.69 and 1.31 ns over the locked and crossed corners (`make crossed`,
doc/crossed_corners.md).

## First-stage gain fell by a fifth with the stage extracted
The first drawing of disc_front gave a gain of 4.20 at 1 GHz at fast_hot against 5.24 on
the schematic and the 4.5 of its own row (disc_gain bench). The folding nodes XP and XN
carried 48 fF of wiring each: 16.8 fF to TAIL, which is an AC ground through its bypass,
9.6 fF to each other, which counts twice for the differential signal, and 9.3 fF to VSSA.
The sink drains had been joined by parallel metal2 straps a micron apart over a fine
P N N P interleave. The sinks are now cross-coupled in half rows, each half strapped on
metal3 at the outer edge of its row with the ground straps between, and the two links
cross once on metal4. The quad's drain stripes are local interconnect, tapped once, and
the TAIL and NB routes keep clear of the straps. XP and XN fell to 22 and 23 fF, and the
gain to 4.74 at fast_hot, 5.92 at typical and 7.42 at slow_cold.

## Replica bleed gate mismatched against the preamplifier's
The replica's bleed gate came from a local mirror (an NMOS unit and a narrow PMOS diode)
while the preamplifier's came from the bias block. The two narrow diodes mismatch by about
6 % in current each, and the bleed carries five sevenths of the input current, so the
replica and the input device sat at different current densities. That put about 3 mV of
sigma between Vbase and the baseline. The replica bleed now takes the preamplifier's own
line VBPB_PA, and the local mirror is gone (10 uA saved). A 64-sample DC run on the
schematic gives 3.9 mV of sigma between VREF and the baseline at code 16, against 4.8 mV
before. The spread before trim is still printed at 1.10 to 1.55 fC over 16 samples (trim,
extracted core), above the 0.7 fC of the error table. The remaining terms are the replica
input device (3.3 mV), the disc_front pair (2.4 mV) and the DAC (0.7 mV), about 4.6 mV or
0.7 fC. A regression of 16 samples gives 0.151 fC per mV of DC offset with a correlation of
0.89, so the 16-sample figures are mostly the spread of the draw.

## Wake-up bench three times slower on the extracted core
The extracted preamp and disc_front carry every finger as its own device and about 150
coupling capacitors, and the 2.5 us wake-up transient with a 50 ps step took 265 CPU s at
typical instead of 82 to 91 s (most other benches grew by 2.5 to 4 times too). The three
corners run in parallel, and the whole .ci/run stays at about 18 minutes on 8 cores, but the
wake-up and tot runs are now the longest single runs of the sign-off.

## Frontend bench lost its resistor noise check on the extracted core
The frontend bench voided a run whose feedback resistor was silent in .noise by reading the
noise of the schematic instance xrf, and the bench read every tail's Vdsat from named
schematic devices. In the extracted preamp the resistor is X4 of the model
sky130_fd_pr__res_high_po_0p35 and every device is renumbered, so the first run on the
drawn core stopped with an error at every corner. The check now runs a second, small .noise
analysis on a separate 20 kOhm resistor of the drawn resistor's model (about 18 uV over
1 MHz), and the Vdsat margins moved to benches/headroom.sp, which runs on the schematic
(`make headroom`). The cascode node is still probed on the extracted core through its
label Y.

## Delay law fit stalled in SI units
The first fit of the discriminator's delay law, t_d = t_inf + a / V_od^p, worked in
seconds and volts. Its three unknowns differed by ten orders of magnitude, the solver
stopped at once, and the law missed the block points by up to 2.9 ns. The fit now works
in picoseconds and millivolts and meets the seven block points within 1.3 to 2.7 ps at the
three corners (model bench).

## Trip point sweep took 15 minutes
A 1000-point DC sweep of the discriminator input around VREF, to find its trip point,
took 15 CPU minutes on the extracted first stage at typical. The model now times the
discriminator's edges against the crossings of VREF itself, so the stage's own systematic
offset stays inside its delay law, and the random offset is in the threshold spread. The
first stage's gain for the stage-2 offset term comes from one AC point at 1 MHz. The whole
model bench takes about 3.3 CPU minutes a corner.

## Modelled falling edge off by 0.4 ns
The fall delay was first taken between block points against the overdrive. It was not
monotonic (1.44 ns at 4 mV of overdrive, 2.75 ns at 33 mV, 2.12 ns at 66 mV, typical),
and the modelled time over threshold at 10 fC came out 0.37 ns long. The preamplifier's
tail has a shoulder near the threshold, and the discriminator has hysteresis, so HIT
falls only when PA_OUT is a few millivolts under VREF. The model now times the fall at
the threshold less a fitted hysteresis (2.4 mV at typical, 3.3 mV at slow_cold, 4.9 mV at
fast_hot), plus a delay that grows with the log of the overdrive, and meets the block
points within 31 to 80 ps. At 10 fC it gives 6.74 ns against 6.65 ns from the channel
bench (typical, extracted core).

## Cubic walk correction left 15 ps
A cubic in the log of the time over threshold left 14.8 ps rms of walk over 4 to 50 fC at
typical. The width bends near 6 fC, where the tail's shoulder crosses the lower threshold,
and a cubic can't follow both that bend and the long tail. A fifth-order polynomial over
25 charges leaves 5.4 ps at typical, 3.4 ps at slow_cold and 5.1 ps at fast_hot (model
bench).

## An unknown ENABLE raised EN_BIAS
The first reset test found 648 unknown or wrong output samples. After reset, an X or Z on
ENABLE took the power-up branch of the state machine, because its test was written as
"not enabled, else power up", and an X in an if condition takes the else branch. The
test is now "enabled, else power down", so an unknown input keeps every enable low
(logic bench and reset test).

## Modelled threshold spread under the sampled one
The model sums the kit's threshold mismatch of each matched pair, scaled by the square
root of its area, and gives 0.64 to 0.87 fC of spread before trim (model bench). The trim
bench's 16 samples give 1.10 to 1.55 fC at the same corners, and 8 of the 48 sample runs
fire with no charge at code 16 (trim bench, extracted core, `make datasheet-data`). The
replica side agrees with a 64-sample DC run (3.9 mV against 3.6 mV), so the gap lies in
the discriminator. It was not traced further, and the model's spread is printed as a
figure of its own rather than compared with a row. The trim range covers every sample.

## Series noise fit lost its small column
The first fit of the series noise density, i_n^2 = i_p^2 + (2 pi f Cin e_n)^2 over 20 to
500 MHz, solved the two columns as they came. They differ by about 40 decades, the least
squares dropped the small one, and e_n came out 1.90 nV/sqrt(Hz) instead of 1.79 at
typical. A test on a spectrum with a known answer caught it. The columns are now scaled
to unit length before the solve (doc/datasheet_runs.py).

## Model bench read no device figures
The first model bench read the replica devices as @xch.xdac.xmrep..., without the m.
prefix of a MOS instance, and ngspice stopped with "no such device". The names now carry
the prefix, and the bench fails on any ngspice error rather than reading a stale value.

## Static trip by a DC sweep stalled
The first static threshold bench swept a DC pad current through the discriminator's trip
with `dc`. Near the trip every point fell back to gmin stepping, because the hysteresis
loop has no continuous DC solution there, and ngspice ended in the middle of the sweep.
The static trip now comes from a slow transient ramp of the pad current, -2 to +2 uA over
0.3 us, which crosses the trip at about 0.27 mV of PA_OUT per ns (spread bench).

## Settling pull left in the DAC operating points
Every search transient starts with a 1.5 uA pull into IN that holds PA_OUT 30 mV under its
baseline at the operating point. The first dac bench read its static DAC voltages from
operating points with the pull still on, and printed VBASE 31 mV above the baseline. The
pull is now off for those operating points (dac bench, typical).

## Threshold spread under the sampled one, traced
The model's spread (0.64 to 0.87 fC) lay under the sampled one (1.10 to 1.55 fC), and the
gap was in the discriminator. Static trips of 64 samples at fast_hot on the schematic,
with one block's matched devices made 16 times larger at a time, give these shares of
the 4.15 mV spread with a 3/8 replica: disc_front's pair 7.2 mV2, stage 2 of disc_back 5.8
mV2, the replica 3.8 mV2 and stage 3 1.1 mV2. Stage 2 is four times what the kit's
threshold coefficient gives for its W = 4, L = 0.15 pair, because the first stage's DC gain
is only 6.4 at fast_hot. A stage-2 pair of L = 0.3 took the first stage's gain at 1 GHz to
4.41 (disc_gain bench, fast_hot), under its 4.5 row, so the first stage's loads went from
5.8 to 9 kOhm instead. That raises its DC gain to 9.2 and its gain at 1 GHz from 5.3 to 7.0
(fast_hot, schematic) and leaves stage 2's tail 0.21 V over Vdsat at slow_cold, where 12.7
kOhm left 0.10 V.

## Model threshold under the transistors'
The model fires whenever its pulse crosses the threshold, with a delay that grows as the
overdrive falls, and its delay law is fitted at overdrives of 0.3 to 24 times the
threshold. Near the threshold the transistors need more charge than that law gives, so
the model's threshold at code 16 reads 2.08 fC against 2.21 fC from the dac bench, and its
step 0.196 against 0.213 fC (model and dac benches, typical, before the DAC was re-set).
Adding overdrives of 0.1 and 0.2 to the fit spread its error from 3 to 30 ps and lost a
falling edge, so the law was left as it was and the model's spread is 7 % optimistic.

## Time over threshold past 20 ns at a crossing
At ff, 1.71 V and 70 C with resistors and capacitors high the time over threshold at
100 fC was 21.9 ns (limit 20 ns, tot bench, extracted core), because after the preamp
saturates only Rf drains the input. A shorter Rf (17.5 instead of 20.5 um) brought it to
18.2 ns on the schematic but cost 2 % of noise and 1.3 % of jitter at slow_cold (frontend
bench, schematic). A PMOS diode from PA_OUT to IN, in its own n-well at PA_OUT, drains the
input only while PA_OUT stands well above IN and gives 18.1 ns there with noise and jitter
within 1 % (tot and frontend benches, extracted core), and 19.1 ns once the DAC was re-set
(tot through `make crossed`). Its gate adds about 1.2 fF from IN to
PA_OUT, which lowers the gain by 2.7 %, and at ff and 70 C it shortens the 4 fC time over
threshold by 3.6 %.

## Extracted disc_back twice as slow as its schematic
The first drawing of disc_back took 1336 ps from a 10 mV crossing to HIT against 634 ps
on the schematic (disc_back_delay bench, typical). Long parallel wires on C and O, its
two most sensitive nodes (about 30 ps per fF), carried 10.9 and 7.0 fF. The C cluster was
made compact, O moved to metal4 and the hysteresis switch beside C. Stage-3 dummies with
their gates on O and D3 cost another 60 ps; they now sit between the drain and TAIL3 with
the gate at VSSA. The drawn cell still takes about 0.9 ns against 0.56 ns on the schematic
at 20 mV, which adds about 0.2 ns to the arrival at 10 fC.

## Block bench started latched
On the extracted disc_back the operating point of the delay bench settled with HIT high,
because a start 10 mV below the crossing lies inside the 29 mV hysteresis of the block
alone. The inputs now start 80 mV apart.

## Layout generator traps met in trim_dac and disc_back
Magic refuses to place a generated device exactly on top of an equal one, so the 77 unit
devices of the DAC array are generated each at its own position. Guard-ring contacts on
two adjacent sides of one device give mcon spacing errors at the ring corner, so each
device uses one side or two opposite ones. netgen drops a dummy only when all of its
terminals share one net, so dummy gates are tied to their own sources. Magic's full rules
want n-diffusion within 15 um of a substrate tap (LU.2) and keep metal3 1.34 um from the
MIM (capm.11).

## Wider offset sinks broke metal1 spacing
Widening the two offset sinks from 2 to 2.2 um, to move code 16 onto 2 fC, lengthened their
source and drain metal1 towards the gate strap, 20 spacing errors in Magic's rules. The
sinks now take contacts over 90 % of their width, as long as the unit gate's.

## disc_front outputs and inputs
With the cascodes and loads in the middle, OUTP and OUTN ran 25 and 14 um to the east
edge and carried 4.6 and 3.7 fF, which took the gain at 1 GHz to 4.63 (disc_gain bench,
fast_hot). The cascodes and loads moved to the east end, which brought them to 2.7 and 3.3
fF. XP and XN run 5.1 um apart from their own straps, because lines 2.2 um apart on metal4
coupled 2.8 fF. Magic couples same-layer lines up to 8 um apart, so both input routes went
to metal3, 2.58 fF each to the opposite folding node.

## Test case under an ignored folder
The first test case of the results generator sat in tests/cases/results/build/signoff/,
which the project's ignore list hides under build/, so the clean-clone CI had no files and
three tests failed. The case now sits in tests/cases/results_run/.

## Crossed runs past signoff's bench limit
Four of six tot runs at the crossings, started at low priority beside a whole sign-off
run, passed signoff's 30-minute limit for one bench run and ended without a verdict. They
were run again on a quieter machine, four at a time, and gave their verdicts.

## Injector as the trim reference
A trim search on the injector at VCAL = 2 fC / 73.5 fF misses the 0.3 fC trim row at
typical and fast_hot (design review, R19). The injected charge follows the MIM corner (the
1 fC level gives 0.859 fC at fast_hot, injector bench) and its edge is slower than the
drift current, so it needs more charge to fire HIT than a pad pulse. The trim row holds for
a 2 fC pad pulse (trim bench), and the datasheet's step 3 now names that reference. No
circuit change: an injector trim would need VCAL scaled per corner or a faster edge.

## CAL_EN edges inject
The plate sits at VCAL only while CAL_EN is high and CAL low (`circuits/injector.spice`),
so with CAL low a falling CAL_EN steps it as a rising CAL does and fires HIT, and a rising
CAL_EN injects the opposite charge. The datasheet now tells the user to set VCAL to 0 V
before changing CAL_EN. The select logic is unchanged.

## Datasheet count typed from an earlier run
The datasheet gave the trim search as 14 to 21 pulses a channel, typed by hand from an
earlier run. The 48 trim samples of the sign-off run took 12 to 25 pad pulses each (the
transients line of each sample's log), and the datasheet now gives that.
