Design review of the channel plan
=================================

The plan was reviewed before design work by reading and hand calculation, and the
findings below were fixed in the plan before any circuit was drawn. Each row gives
the failing case, its severity, the fix, the run that covers it and what that run
shows on the current circuit. Figures in the last column name their bench and corner.
"Extracted core" means the channel with its drawn cells extracted from their layouts
(preamp and disc_front, and from R9 on also disc_back and trim_dac) and the other blocks
on their schematics. DR15 came from a second reading of the plan and the specification,
R1 to R8 from a review of the first landed channel, and R9 to R19 from a review of the
signed-off channel, each run on cases of its own. Figures in the rows of earlier findings
are from the run that closed them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - DR1
     - A MIM drawn at 60 fF is only 51.6 fF at the low-capacitance corner, which
       gives 97.5 fC at fast_hot, under the 100 fC injector range.
     - serious
     - MIM drawn at about 65 fF (60 fF at the low-capacitance corner). The 1 fC
       level is VCAL = 1 fC / C_drawn.
     - injector bench, rows injector_range and injector_low at every corner
     - The MIM is now 73.5 fF drawn (R3): 119.3 fC at fast_hot, 107.9 fC at fast_hot with 1.71 V, 0.859 to 1.146 fC at the 1 fC level (injector, schematic injector on the extracted core)
   * - DR2
     - With a regular nfet input the preamp baseline is 0.70 to 0.76 V at
       slow_cold, and a regular PMOS pair in disc_front then leaves its tail no
       headroom at 1.71 V, so the channel gives no hits.
     - serious
     - lvt input device and lvt PMOS pair in disc_front.
     - frontend bench prints the disc_front tail headroom; row main_corners
     - disc_front tail 0.21 V above Vdsat at slow_cold, -20 C (frontend); 2 hits at every corner (channel)
   * - DR3
     - With a regular input device and follower the high-impedance node sits at
       1.36 to 1.48 V at slow_cold, so the positive swing is 0.02 to 0.14 V and
       the time over threshold at 100 fC grows to about 37 ns.
     - serious
     - lvt input and long-L lvt follower, at least 0.25 V of swing at slow_cold,
       bleed source so the PMOS load keeps a small Vdsat.
     - frontend bench (cascode node, load headroom); tot bench, rows tot_100fc
       and tot_monotonic
     - cascode node 1.34 V and load 0.28 V above Vdsat at slow_cold, -20 C (frontend); 15.2 ns at 100 fC, monotonic (tot)
   * - DR4
     - A linear loop model of the planned 0.8 ns rise gives 41 degrees of phase
       margin at fast_hot, under 45 degrees.
     - serious
     - Cf sized for 60 degrees at fast_hot, DAC step taken from the new gain.
     - loop bench, row preamp_phase_margin at every corner
     - 62.8 deg at slow_cold, 75.0 typical, 108.5 fast_hot (loop, extracted core). The worst corner is slow_cold, not fast_hot as the plan expected
   * - DR5
     - A plain diode replica runs at 0.5 to 0.7 V of Vds against 0.25 V for the
       input device, a 1 to 4 fC threshold error that can put VREF under the
       baseline at code 16.
     - serious
     - Cascoded-diode replica whose cascode shares the preamp cascode bias.
     - trim bench (threshold_trimmed); channel bench holds two hits at code 16
     - Vbase 0.2 mV from the baseline at typical, 0.9 mV at slow_cold (dac); trimmed error at most 0.123 fC (trim); 2 hits at code 16 (channel)
   * - DR6
     - A bench reference fed from VDDA adds its own 10 uA to the power-down
       reading, against 2 uA.
     - serious
     - Bench reference on its own supply, channel current through a 0 V source
       at VDDA alone.
     - power bench, row powerdown_current
     - 1.07 uA at fast_hot with the reference on its own supply (power)
   * - DR7
     - In power-down the mirror-loaded output of the last stage floats near mid
       supply, and the inverter behind it draws 30 to 45 uA at fast_hot. An
       operating point that falls back to a transient hides it.
     - serious
     - Every node that drives a CMOS gate is clamped in power-down. The power
       bench reads the current from a transient and prints the first inverter
       input.
     - power bench, row powerdown_current and the printed node voltage
     - first inverter input at 0.001 V in power-down at fast_hot (power)
   * - DR8
     - The trim span and step bars leave an LSB window of 0.1935 to 0.200 fC, and
       a gain off by 30 % moves the LSB out of it.
     - serious
     - Rth x Iunit set last from the simulated gain, and the dac bench divides
       VREF - Vbase by the gain measured in the same run.
     - dac bench, rows trim_span and trim_step
     - step 0.1971 fC, span 6.11 fC at typical (dac, extracted core). Rth was re-set twice, after the gain moved by 2.5 % with the new discriminator and by 8 % with the drawn core
   * - DR9
     - The trim bench needs 14 to 19 transients a sample, and a fault aimed at
       threshold_trimmed would push CI past 30 minutes.
     - moderate
     - About 16 transients a sample from a secant search on measured
       thresholds, and faults aimed at rows of 3 runs or fewer.
     - CPU time of each bench, the whole CI time
     - 40 to 100 CPU s a sample with 14 to 38 transients on the extracted core; the whole .ci/run takes 18.4 min on 8 cores (115 CPU min), of which the wake-up and tot runs (4.5 to 5 CPU min each) are the longest
   * - DR10
     - The noise budget left out the PMOS load, which brings the noise to 0.32
       to 0.35 fC at 70 C before the follower and bias lines.
     - moderate
     - Budget per contributor, bleed source, 0.7 mA in the input device.
     - frontend bench at -20, 27 and 70 C, rows noise and jitter_10fc
     - 0.217 fC worst, at fast_hot and 70 C; 23.4 ps worst jitter at 10 fC, at slow_cold and 70 C (frontend, extracted core)
   * - DR11
     - disc_front at 0.2 mA cannot reach a gain of 6 at 1 GHz with 35 to 45 fF
       on each output.
     - moderate
     - disc_front budgeted at 0.4 mA.
     - frontend and channel benches, power bench
     - disc_front is a folded cascode at 0.35 mA with a gain of 5.0 to 8.1 at 1 GHz; channel 1.77 mA at typical (power)
   * - DR12
     - The threshold in charge does not track the transimpedance, so the code-16
       threshold moves from about 1.8 to 2.7 fC over the corners.
     - moderate
     - No tracking claim. The trim range covers mismatch plus corner spread and
       the search runs at each corner.
     - trim bench at 3 corners, stretch rows trim_step_corners and
       trim_span_corners
     - code-16 threshold 2.24 to 2.36 fC nominal; trim step 0.2218 fC at fast_hot misses the stretch row (dac, trim)
   * - DR13
     - The offset table left out the current-ratio errors and the stage-2
       offset and used too small a PMOS pair, so the spread before trim is
       about 0.7 fC, not 0.5 fC.
     - minor
     - Error table corrected, at least 40 um2 per side in the pair.
     - trim bench, stretch row threshold_spread_untrimmed
     - spread before trim 1.10 to 1.55 fC sigma over 16 samples (trim, extracted core); a 64-sample DC run on the schematic gives 3.9 mV sigma between VREF and the baseline at code 16 (0.6 fC) before the disc_front offset, so the 16-sample figures scatter by about 25 %
   * - DR14
     - At slow_cold the preamp saturates above 30 to 45 fC, so a linear model
       is wrong at its 50 fC point.
     - minor
     - The model handles saturation.
     - model bench, row model_agreement (model not built yet)
     - not built yet
   * - DR15
     - Hits that leave the channel before it has settled are counted by neither
       wake-up row when every wrong hit has an injection behind it, and a false
       second edge after one injection is not counted either.
     - serious
     - At most one HIT edge is matched to each injection, inside a stated
       window. Every other edge, and every matched edge whose arrival or width
       misses the settled values, counts as spurious.
     - wakeup bench, rows wakeup_first_hit and wakeup_spurious; tests of the
       matching code
     - 0 spurious hits and first correct hit at 1.35 us at every corner (wakeup). The case held: an early run that armed the channel 0.54 us after enable gave 9 spurious hits, the hits up to 1.35 us after enable arriving 0.1 to 0.4 ns early while VREF settled. The counts were then set from settling at slow_cold
   * - R1
     - A +20 mV VDDA step with a 1 ns edge and no charge moved PA_OUT - VREF by
       +15.6 mV at typical against 14.8 mV of margin, and fired HIT at typical and
       fast_hot. Y couples to VDDA through the load and the follower, so PA_OUT
       follows the edge, while VREF was held by its filter to VSSA.
     - serious
     - The VREF filter capacitor (1.46 pF) goes to VDDA, so VREF carries the same
       share of a fast step as PA_OUT and recovers with it. Noise, jitter and power
       did not move.
     - supply bench at every corner, rows supply_step_hits (own) and
       supply_step_excursion (printed)
     - no hit at any corner; largest excursion 0.39 fC (slow_cold) to 0.88 fC (fast_hot),
       against 1.98 to 2.81 fC before the repair (supply, extracted core). A VSSA step is
       the same case with the opposite sign, since the pad and the bias follow VSSA
   * - R2
     - The trim DAC replica is a feedback loop whose stability no bench showed.
     - serious
     - A command bench opens the loop at the replica gate in the netlist that
       signoff hands it and takes the loop gain by double injection (voltage and
       current), which holds where the follower's output impedance is not small
       against the gate.
     - replica bench, row replica_phase_margin at every corner
     - 69.3 deg at slow_cold, 81.0 typical, 94.8 fast_hot (replica, extracted core).
       Voltage injection alone gives 108 deg at typical, because the follower drives the gate through about 2.5 kOhm
   * - R3
     - The largest injected charge is VDDA x C_MIM, 95.6 fC at 1.71 V with low
       capacitance, which the locked corners never pair.
     - serious
     - MIM drawn at 73.5 fF (63 fF at low capacitance), edge resistor shortened to
       keep the rise time centred, VCAL = Q / 73.5 fF. Six crossed corners run
       outside CI, and a row of the project's own holds the injector at 1.71 V.
     - crossed corners (make crossed), row injector_range_low_supply at every corner
     - 107.9 fC at fast_hot with 1.71 V (injector). The crossed runs miss no binding
       row; the trim span and step stretch rows miss there (doc/crossed_corners.md).
       The trim search run by hand at two crossings with 16 samples gives at most
       0.076 fC of error at ss, 1.71 V, low R and C and 0.159 fC at ff, 1.89 V, high R
       and C, but one sample at the first needs code 31, the top of the range, because
       the span there is only 4.4 fC (Rth low, gain high)
   * - R4
     - A plain capacitor for the follower's p-well sat inside the preamp, which LVS
       refuses in a drawn cell.
     - moderate
     - The stand-in moved to channel.spice. Its value, 57 fF, comes from the drawn
       well (163 um2, 51 um of edge) and the kit's pw2dn junction figures.
     - LVS of the drawn preamp; frontend bench on the extracted core
     - LVS matches (signoff/preamp.toml); rise time and jitter above
   * - R5
     - VBN_DISC was made, switched and routed but unused.
     - minor
     - Removed from bias, disc_back and the channel.
     - power and channel benches
     - 3.16 mW at typical, 2 hits at every corner (power, channel, extracted core)
   * - R6
     - Every bench wrote out its own enables and trim drivers.
     - minor
     - benches/pins.spice (static enables) and benches/trim_code.spice (trim pins
       from the parameter code), as for the supplies.
     - all benches
     - every bench includes them; the trim search sets the code by alterparam
   * - R7
     - The trim step is 0.197 fC at typical and 0.222 fC at fast_hot, because the LSB
       does not follow the gain.
     - minor
     - No repair. The step is re-set at typical after each change of gain, and
       trim_step_corners stays a printed stretch row that misses at fast_hot.
     - rows trim_step and trim_step_corners
     - 0.1971 fC at typical, 0.222 fC at fast_hot (dac, extracted core); listed in signoff/pending
   * - R8
     - RST_N of the sequencer asserted and released asynchronously. A release
       within a flop's recovery time of a CLK edge could leave the state register
       partly out of reset, or the ENABLE synchroniser and the state register a
       cycle apart, so the wrong enable could rise first.
     - moderate
     - RST_N clears every flop at once and is released through a two-flop reset
       synchroniser on CLK. An unknown ENABLE now takes the disable branch, so no
       enable rises from an X.
     - logic bench (reset released at 52 phases of CLK, 7 reset situations), the
       Icarus reset test, and the flow's recovery and removal checks at the slow
       and fast corners
     - 0 failures in 650214 checks and 0 unknown outputs in 199600 samples (logic);
       worst removal slack 0.110 ns at the fast corner, recovery 18.69 ns at the slow
       corner (flow). The zero-delay bench cannot show the recovery hazard itself,
       so the flow's timing checks carry it
   * - R9
     - The dac bench divided the static DAC step by the peak gain and read 0.197 fC,
       while the threshold that the discriminator applies, in charge at which HIT fires,
       stepped by 0.211 fC at typical and up to 0.237 fC at fast_hot, so trim_step was
       really missed.
     - serious
     - The dac bench is a command bench. It finds the charge at which HIT fires at codes
       11, 16, 21, 26 and 31 and takes every DAC step, from operating points, over the
       effective gain of its segment; codes without a charge threshold take the first
       segment's gain. Rth went from l = 5.62 to 4.73 um for 0.197 fC at typical, and the
       offset sink from 5.4 to 6 units to put code 16 at 2 fC. The planted Rth fault now
       keeps the drawn Rth at 5.62 um.
     - dac bench, rows trim_step and trim_span at typical, trim_step_corners printed;
       fault rth_set_from_static_step
     - 0.1996 fC largest step and 6.14 fC span at typical, code 16 at 2.01 fC (dac,
       extracted core); 0.2061 fC at slow_cold and 0.2229 fC at fast_hot, so
       trim_step_corners stays a printed miss in signoff/pending
   * - R10
     - 8 of 48 trim samples were recorded at 0 fC because their operating point started
       with HIT latched inside the hysteresis, and the spread before trim (0.78 fC at
       typical, 1.04 fC at fast_hot by a DC probe) left too little of the trim range
       above the mean at fast_hot.
     - serious
     - Every search transient starts from the no-hit state (a 1.5 uA pull into IN held
       at the operating point and released 20 ns before the pulse). A spread bench finds
       each of 64 samples' threshold at code 16 from its static trip and a transient
       search, with an own row at 0.75 fC. The replica went from 1/8 to 3/8 in the
       preamp's finger widths (1.93 mA at typical against the 1.95 mA budget), and
       disc_front's loads from 5.8 to 9 kOhm, which divides stage 2's share by two.
     - spread bench, rows threshold_spread (own) and static_trip_spread (printed); trim
       bench, code margins printed; doc/attempts/threshold_spread.md
     - no sample at 0 fC; spread at code 16 0.607, 0.562 and 0.773 fC at typical,
       slow_cold and fast_hot (spread, extracted core), so the row misses at fast_hot
       and stands in signoff/pending with three recorded attempts; after the search
       every trim sample lies within 0.131 fC of 2 fC, at least 7 codes from code 0
       and 9 from code 31 (trim, extracted core)
   * - R11
     - The kit's generator contacts each L = 0.15 gate finger at one end, so the preamp's
       input device carried about 72 ohm of gate resistance, which the capacitance-only
       extraction never sees; with resistance extracted the rise time reached 1.03 ns.
     - serious
     - Every input finger is contacted at both ends through poly bars over both contact
       rows, and the sources reach VSSA on both sides through a metal3 plate. The
       replica's input is drawn the same way.
     - frontend bench with parasitics "rc" at three corners outside CI (`make rc-record`,
       doc/rc_frontend.md); rise_time, noise and jitter_10fc on the C-only sign-off
     - with resistance extracted, 0.982 ns and 27.6 ps at slow_cold, 70 C against
       1.032 ns and 31.5 ps before (frontend, rc, doc/rc_frontend.md); on the C-only
       sign-off 0.934 ns (frontend, extracted core)
   * - R12
     - At ff, 1.71 V and 70 C with resistors and capacitors high the time over threshold
       at 100 fC was 20.6 ns (limit 20 ns), because after saturation Rf alone drained the
       input.
     - serious
     - A PMOS diode across Rf (pfet_01v8_lvt, W = 4, L = 0.35, source and n-well at
       PA_OUT, gate and drain at IN) conducts once PA_OUT stands well above IN and drains
       the input in saturation. At rest its Vgs is zero, so it adds no noise. A shorter Rf
       (17.5 um) was tried first; it reached 18.2 ns there but cost 2 % of noise and
       1.3 % of jitter at slow_cold.
     - tot bench, rows tot_100fc and tot_monotonic at every corner and at the six
       crossings (`make crossed`)
     - 15.6, 18.2 and 14.7 ns at typical, slow_cold and fast_hot (tot, extracted core);
       19.1 ns at ff, 1.71 V, 70 C, high R and C, the worst crossing, and 12.2 to 18.5 ns
       at the other five (tot through `make crossed`, extracted core); 21.9 ns there
       without the diode
   * - R13
     - disc_front's quad was A B B A in groups of 8 fingers, so every finger next to the
       dummies belonged to A, a systematic offset of about 2.6 mV by hand that the
       extraction cannot show, and XP/XN and INP/INN differed by 1.4 and 1.2 fF.
     - moderate
     - 2-finger units in the order A B B A B A A B A B B A B A A B with dummies at both
       ends, drain straps and input routes mirrored.
     - LVS; caps bench (extracted XP, XN, INP and INN printed); threshold_trimmed
     - LVS match; XP 24.13 and XN 24.07 fF, INP 16.66 and INN 16.76 fF (caps,
       extracted disc_front), against 21.88 and 23.28, 11.58 and 10.36 fF before
   * - R14
     - Most ports lay 6 to 18 um inside the cells, so preamp and disc_front could not
       abut, yet the PA_OUT wire estimate had been dropped.
     - moderate
     - Every port of the four drawn cells reaches the edge where its neighbour connects.
       PA_OUT and INP both sit 9.0 um above their cells' bottom edges, so PA_OUT keeps a
       0.2 fF estimate for a strap under a micron until the channel is assembled.
     - the channel benches; later the assembled channel's LVS
     - port positions in the README's layout section; every channel row met
   * - R15
     - `dobtoa/crossed.py` read the limits and judged the crossed-corner figures itself.
     - moderate
     - `make crossed` runs every bench at the six crossings through `signoff sim` on
       `benches/crossed.toml`, which includes `signoff/channel.toml` and adds the
       corners, and keeps signoff's own row lines in `doc/crossed_corners.md`.
     - `make crossed`
     - doc/crossed_corners.md holds signoff's row lines, misses included
   * - R16
     - The preamp-alone bench had neither the p-well stand-in nor the IN wire load.
     - minor
     - One subcircuit, preamp_loads in `circuits/channel.spice`, carries both and the
       PA_OUT estimate, for the channel and the pulse bench.
     - preamp_rise_alone
     - 0.913 ns at slow_cold, 70 C (pulse, extracted preamp), 0.857 ns before the
       loads were added
   * - R17
     - The replica's input was one finger of 18.75 um against the preamp's 9.375 um,
       which put VBASE 1.1 mV under the baseline at slow_cold.
     - minor
     - The replica uses the preamp's finger widths (the preamp's load went to 16
       fingers of 8.75 um so that the replica's load is whole fingers too), and VBASE
       less the baseline is printed.
     - dac bench, row replica_offset (printed)
     - VBASE less the baseline 0.003, -0.071 and 0.174 mV at typical, slow_cold and
       fast_hot (dac, extracted core), against -1.10 mV at slow_cold before
   * - R18
     - disc_back's output inverter is sized for a 20 fF wire; loaded as a converter's
       input would load it, HIT rises in 1.7 ns and arrives 0.73 ns later at slow_cold.
     - moderate
     - Open. A buffer sized for the next stage's input comes with the time-of-arrival
       converter.
     - the channel bench with the converter's input as HIT's load, when the converter
       is added
     - open
   * - R19
     - The datasheet gave the injector as the trim row's reference, omitted that CAL_EN
       edges inject, and kept old supply, ground and 100 fC figures.
     - moderate
     - Datasheet corrected.
     - supply, ground and tot benches
     - figures per corner in limits of use
