Design review
=============

The plan was reviewed before design work, again after the first schematics of vernier_cell,
edge_capture and level_shifter had been simulated, and twice more once the first channel converted
(CR and RB rows), then once the array was drawn and the model built (DA rows) and once more on the
revised matching plan (RM rows), and once the timing core was drawn whole (TC rows). Each finding is kept below with the run that covers it. A status of open means that the covering run does not exist yet or does not pass.

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
     - status
   * - DR1
     - serious
     - The well-bias range moves the step by about 2.2 ps if only half the slow stage is PMOS-driven.
     - The slow stage is skewed so that its body-biased pull-up carries at least 80% of its delay.
     - cell trim-gain run at five crossings (make cell-chain); trim bench in CI: code 7 at tt, 9 at
       slow and 3 at fast, every step within 6.5 to 9.5 ps (schematic)
     - closed on the schematic
   * - DR2
     - serious
     - A bisection per threshold costs too many whole-channel conversions.
     - One launch transient a probe code, step from the arrival slope, thresholds bracketed round the prediction.
     - tests/test_trim.py (36 conversions on the synthetic curve); the sweep bench brackets the 16
       thresholds with 32 conversions at each corner in CI; each launch or conversion still costs about
       20 s of CPU (ci_budget in signoff/pending)
     - search cost closed; CPU open
   * - DR3
     - serious
     - Switching charge droops the rail by 30 to 60 mV.
     - 200 ns shortest cycle, 50 pF rail capacitor (now 182 pF for the matched cell), droop carried by
       the model.
     - power bench: 9.6 pC a conversion at tt with the matched cell, 49.5 uA at 1 MHz; channel bench:
       the rail droops 32 mV within a conversion at tt and every code centre still gives its code at
       tt, slow and fast (CI of 11dc2c1); the model carries the droop's bow, and model_agreement
       compares its codes with the channel's at every corner (0 LSB, clean-clone CI of b26bc2d)
     - closed
   * - DR4
     - serious
     - A high-gain OTA leaves the LDO with about 8 degrees of margin, and a pass device in triode loses rejection.
     - Low-gain single-stage OTA, saturated pass device.
     - ldo_ac (voltage and current injection) and psrr at three loads, every corner and the crossings:
       margin 56 to 90 deg, rejection
       30 to 66 dB with the 182 pF rail (schematic); at ss/85 C, 1.08 V and 50 uA the pass device is
       out of saturation (100 mV across it), listed as ldo_rejection_target
     - margin closed on the schematic; saturation open
   * - DR5
     - serious
     - Code 15 can pass 350 mV of forward bias.
     - 65 to 325 mV range, rail held to 2.5%, large follower input devices.
     - bias bench at tt, slow and fast (fbb 62.4 to 324.6 mV in CI); 100 mismatch samples at tt, sigma near 1 mV
     - closed on the schematic
   * - DR6
     - serious
     - With en low the well rides below ground on its capacitor.
     - A PMOS ties the well to the rail while en is low.
     - startup bench: the well never went below 0 V (nwell_min_v) at tt, slow and fast
     - closed on the schematic
   * - DR7
     - moderate
     - The pass device drops out at ss, 85 C, 1.08 V.
     - The pass device is sized at that crossing.
     - ldo_ac and psrr at ss/85 C/1.08 V, outside CI (make crossings): margin 76.9 deg, rejection
       33.9 dB at 50 uA (target 26) with the pass device still out of saturation; supply_step at the
       crossing on the extracted core: 0.087 LSB of code error (signoff sim, limit 0.5)
     - open
   * - DR8
     - moderate
     - A short stop pulse leaves the edge latch balanced.
     - Stop pulses of at least 200 ps.
     - channel bench cases at the centre of code 8: 150 ps gives 8 at every corner, 60 ps (a triangle
       60 ps wide at half level) gives 7, 14 and 7 at tt, slow and fast on the extracted core (at slow
       the stop latch is not reliably set), and 12 and 7 at ss/85 C and ff/-40 C, listed as
       stop_pulse_60ps
     - 200 ps rule stands; 60 ps case listed
   * - DR9
     - moderate
     - Skew between the input paths shifts every code unseen.
     - Thresholds against the pin interval, DNL over 16 codes with T0 = 0, equal latch loads.
     - sweep bench in CI: DNL over 16 codes with T0 = 0 is 0.13 / 0.09 / 0.12 LSB at tt / slow /
       fast, code 0 the worst at every corner (CI of 11dc2c1); channel bench intervals
       at the measured code centres
     - closed on the schematic
   * - DR10
     - moderate
     - CI would overrun 150 CPU-minutes.
     - Benches budgeted by sign-off's counting, faults on short rows.
     - conversion benches' CPU from the CI log, recorded in the design notes: the clean-clone CI of
       11dc2c1 took 179.1 CPU-minutes and 24.9 minutes of wall time against 150 and 30 (ci_budget in
       signoff/pending)
     - open
   * - DR11
     - moderate
     - The direct copy's well bias passes 350 mV at high codes.
     - The supply-step bench lowers the code on the direct copy and records it.
     - supply_step bench: the regulated code (7, 9 and 3 at tt, slow and fast) keeps the direct
       copy's forward bias at or below 264.2 mV at the top of the step, so no lowering was needed; the
       bench prints the code and bias it used
     - closed on the schematic
   * - R2-1
     - serious
     - A clear pulse just before start leaves the rail drooped when the conversion starts.
     - A minimum clear width and clear-to-start time, with the measured conversion preceded by a full-scale one at those minimums.
     - reset_droop bench on the LDO (3 pC in 1 ns): 36 to 44 mV low 5 ns after the draw and within
       0.07% 100 ns after it at tt, slow and fast; the channel, sweep and supply_step benches each run
       a full-scale conversion one cycle after another at both minimums at every corner, and every one
       gave code 15 in CI (the supply_step one with the supply stepping)
     - closed on the schematic
   * - SR1
     - serious
     - On a chain of five first-cut cells the step spread 2.4 times across corners at a fixed code, and
       the trim span step(code 0)/step(code 15) was 1.9 to 2.5, so code 0 gave only 6.54 ps at ff/85 C
       and code 15 still 8.23 ps at ss/-40 C.
     - The step tracks the stage delay as a ratio. The body-biased pull-up carries most of the slow
       delay, the tt step sits at code 7 or 8, and the span is at least 2.5 at every corner.
     - make cell-chain: span 4.9 to 13.6 and 8 +/- 0.5 ps reached at all five points between codes 3
       and 10 (design notes); the corner spread at a fixed code is 1.75 to 1.91 (listed as
       cell_corner_spread); the trim bench lands tt at code 7 and every corner within the step row
     - locked rows met on the schematic; spread aim open
   * - SR2
     - serious
     - With taps on unequally loaded inner nodes and a first stage that has almost no step, cell 1's
       arbiter saw 71 ps for a 60 ps interval at the pins, so T1 sat near -11 ps and code 0 vanished.
     - Taps at the stage outputs with equal loads on both lines, dummy cells at each line start and
       end.
     - make array-corners at code 7 with 60 ps at the pins: with the matched cell and the T1 centring
       load T1 is 0.98 / 1.00 / 0.95 LSB at tt / slow / fast; on the first cell 8.97 / 10.41 / 6.53 ps
       (1.05 / 0.99 / 1.18 LSB) (schematic; T1 is the pin
       interval less that difference, with the arbiter's offset taken as zero)
     - closed on the schematic
   * - SR3
     - serious
     - A 2 ps maximum time step made one 112 ns conversion cost 329 s of CPU against 15 s at 50 ps,
       with the same bits.
     - The maximum step of each transient bench is set by an accuracy check on one figure at two
       settings.
     - accuracy checks recorded in the design notes: cell chain at 5 ps, array at 3 ps (50 ps moved T16
       by 1.8 ps with the same bits), startup at 20 ns, whole-channel conversions with trapezoidal
       integration under truncation-error control (trtol 0.1, 1 ns ceiling: arrival differences within
       0.1 ps of a 0.5 ps run at tt, slow and fast)
     - closed
   * - SR4
     - moderate
     - The test target built the RTL but not the xschem netlists, so benches could read missing or
       stale netlists.
     - make test builds every netlist and the RTL before the tests and the sign-off run.
     - .ci/run on a clean clone
     - fixed
   * - SR5
     - serious
     - A clear pulse from 995 to 998 ns with start at 1000 ns meets the 200 ns cycle, but leaves the
       rail 30 to 60 mV low at start, about 0.75 to 1.5 LSB at full scale.
     - clear stays high for at least 20 ns, and start and stop rise no sooner than 100 ns after clear
       rose. The channel, sweep and supply_step benches run a full-scale conversion at both minimums.
     - reset_droop bench and the channel, sweep and supply_step benches (as R2-1)
     - closed on the schematic
   * - RV1
     - serious
     - Two spare codes at each end with tt at code 7 or 8 leave room for a corner spread of only 1.58,
       while a step that tracks the stage delay still spreads about 1.7.
     - The budget is a span of at least 2.5 at every corner and a corner spread of at most about 1.7,
       with the locked rows ahead of the spare codes.
     - make cell-chain (as SR1); trim bench (as DR1)
     - locked rows met on the schematic
   * - RV2
     - serious
     - With taps on the inner nodes cell k has seen k-1 steps and half of stage k, so T1 falls near 0 to
       3 ps and codes 0 to 7 read one high at the code centres.
     - Taps after the body-biased transition, at the stage outputs, so that T1 lies near 1 LSB.
     - make array-corners (as SR2); sweep bench T1 1.13 LSB at tt in CI of 11dc2c1 (inl_mean); channel bench gives every
       code at its centre at tt, slow and fast
     - closed on the schematic
   * - RV3
     - serious
     - At 15 s a 112 ns run the conversion benches alone would need about 130 CPU-minutes.
     - Conversions of about 10 ns from the operating point, the shortest timing once per corner and
       bench, thresholds from tap-arrival differences confirmed by a conversion on either side.
     - one whole-channel conversion timed at tt (about 35 s of CPU at first, 22 s with trapezoidal
       integration; design notes); the CI log of c95b751 puts the conversion benches at 172
       CPU-minutes
     - open
   * - RV4
     - moderate
     - The start-up rows need the LDO, the bias DAC and the array together.
     - The startup bench runs once every leaf exists, on the whole channel.
     - startup bench in CI at tt, slow and fast: startup 2.1 to 2.7 us, rail 0.999 to 1.009 V,
       startup_fbb at most 324.6 mV (schematic)
     - closed on the schematic
   * - CR1
     - serious
     - On a chain of 12 cells at tt, code 7, the delay difference of a stage pair had a sigma of
       1.33 ps against 0.7 ps. The first inverters' 4/0.13 um NMOS gave 0.91 ps of it and the second
       inverters' pull-ups 0.69 ps. The kit draws a fixed 2 nm of L and 4 nm of W for each instance, so
       an L = 0.13 um device carries about 1.5% of drive mismatch at any width.
     - The stage delay stays near 90 ps for the trim's reach, so the relative mismatch falls instead:
       longer devices with more gate area, width and length ahead of instance count.
     - cell mismatch run at tt and ss/85 C with the share of each device group (make cell-mismatch);
       function_mismatch in CI
     - open: 0.90 ps at tt and 1.08 ps at ss/85 C after four recorded attempts (cell_mismatch in signoff/pending); function_mismatch met
   * - CR2
     - serious
     - The tap path from a line node to its arbiter input took 166 ps, and its start-minus-stop
       difference had a sigma of 2.65 ps a cell, which adds straight to that cell's threshold.
     - A short tap on matched devices, with equal loads on both lines.
     - cell mismatch run (tap path); function_mismatch in CI
     - open: 1.22 ps at tt and 1.50 ps at ss/85 C (cell_mismatch in signoff/pending)
   * - CR3
     - serious
     - The arbiter alone, 64 instances with 62.5 ps input ramps, had an offset sigma of 1.57 ps, and
       1.65 ps with the 121 ps edges its taps gave in a conversion.
     - Arbiter offset within 0.4 ps at ss/85 C with the edges its own tap gives.
     - cell mismatch run (arbiter instances alone in one mismatch run)
     - open: 0.65 ps at tt and 0.80 ps at ss/85 C over 256 arbiters (cell_mismatch in signoff/pending)
   * - CR4
     - serious
     - Two edge captures fed from one edge differed by 3.16 ps (one sigma) at their outputs, and about
       3.7 ps with the line-start dummies. This moves every threshold of a channel together.
     - Input offset within 1.3 ps at ss/85 C for both edge captures and the line-start dummies.
     - edge-capture pair mismatch run (make capture-mismatch); function_mismatch in CI
     - edge captures closed on the schematic (0.43 ps at tt, 0.53 ps at ss/85 C); with the two line-start pairs at 1.08 ps each the input offset comes to about 1.6 ps at ss/85 C (an estimate from the two figures, listed under cell_mismatch)
   * - CR5
     - serious
     - The four measured sigmas, put into thresholds of 40,000 fixed-seed dies, gave a 3-sigma INL of
       1.72 LSB at the worst code, and 6.8% of dies had a code error beyond 1 LSB at the code centres,
       so a five-sample function_mismatch run fails about one time in three.
     - Random budget at tt of 0.7, 0.5, 0.5 and 1.5 ps for stage pair, tap, arbiter and input offset,
       since tightened by RB1.
     - function_mismatch in CI (five samples); 30-sample channel run at tt (make channel-samples); the
       model's inl row
     - function_mismatch met on the schematic in CI (0, 1, 0, 1 and 1 LSB) and over 30 samples (no error beyond 1 LSB, make channel-samples); inl met at every corner (0.75 to 0.87, 0.80 to 0.92 and 0.70 to 0.82 LSB at tt, slow and fast over three samples, model_mc on the extracted cell, clean-clone CI of b26bc2d)
   * - RB1
     - serious
     - The inl row takes the largest mean plus 3 sigma, and the mean is not zero: the rail's droop within
       a conversion bows the transfer curve and T1 sits off 1 LSB, which gave an end-point INL of 0.16,
       0.15 and 0.24 LSB at tt, slow and fast with no mismatch. The row is also held at slow, where the
       trimmed stages are 15 to 20% longer and every sigma in ps grows with them.
     - Random budget held at ss/85 C at its trimmed code: 0.7 ps a stage pair, 0.4 ps a tap path, 0.4 ps
       an arbiter and 1.3 ps of input offset. End-point INL with no mismatch within 0.1 LSB at every
       corner.
     - cell mismatch run at ss/85 C; sweep bench prints the end-point INL (inl_lsb) at every corner
     - end-point INL with no mismatch met after three attempts: 0.053, 0.086 and 0.057 LSB at tt, slow and fast on the schematic array with the 2.4u T1 load, and 0.047, 0.061 and 0.029 LSB on the extracted array with the 1.5u load (sweep bench, clean-clone CI of 2f96c6c); random terms as CR1 to CR4 (cell_mismatch in signoff/pending); the model's end-point INL with no mismatch is 0.027, 0.048 and 0.023 LSB at tt, slow and fast (model_mc, nominal_inl_lsb), and the inl row is met at every corner
   * - RB2
     - serious
     - Splitting a device into N instances averages the fixed L term but raises the fixed W term of each
       narrower one, so no split alone reaches 0.7 ps a pair; more gate area is needed, and with it
       more charge while the lines run, more droop and a larger bow.
     - The pair is sized on gate area and instance count together, and the rail capacitance grows with
       the lines' charge.
     - cell mismatch run; power bench (charge per conversion); channel bench (droop); sweep bench
       (end-point INL)
     - rail grown to 182 pF for 6.1 pC a conversion on the array bench (2.5 pC before); droop within a conversion 32 mV at tt (41 mV before)
   * - RB3
     - serious
     - LVS merges parallel devices before it compares, so it cannot tell whether each schematic
       instance was drawn as its own device, while the extracted netlist decides how many mismatch
       draws the simulation makes.
     - Each schematic instance is drawn as its own device with no shared diffusion, and the extracted
       netlist is checked to hold the same device count and sizes for each model as the schematic.
     - make devices (agrvernier/devices.py, run by make test) on the extracted core
     - drawn core: 443 NMOS and 482 PMOS extracted, equal in count and size to the schematic, and
       every transistor row simulates the extracted core; the cell mismatch run and the model's sigma
       (model_mc, 64 or more instances of each block a sample) simulate the extracted cell
   * - RB4
     - moderate
     - Most of a conversion's CPU evaluates the array's transistors, so splitting every line device
       into many instances would double a conversion's cost and take CI near an hour.
     - Width and length ahead of instance count. Long runs stay in make targets.
     - device count of the cell; CPU of the clean-clone CI, recorded in the design notes
     - 30 devices a cell (28 before), no split beyond the pull-ups; clean-clone CI of 11dc2c1 in 24.9 minutes and 179.1 CPU-minutes against 28.3 and 178.0 on the first cell (ci_budget in signoff/pending for the CPU)
   * - RB5
     - moderate
     - An arbiter on the line node itself would add about 18 fF to a 25 to 30 fF node, slow the stage
       and its matching, and decide on the line's slow edge.
     - A short tap buffer stays between the line node and the arbiter, its load counted in the line.
     - cell mismatch run (stage pair and tap path)
     - closed: the arbiter takes a two-inverter tap, 94 ps long at tt
   * - DA1
     - serious
     - model_mc at ss, 85 C, 1.08 V (three samples, extracted 30-device cell) gave 1.106, 1.051 and
       0.950 LSB against the inl row's 1 LSB, while the locked slow corner (ss, -40 C) passed.
     - The crossing is a row (inl_hot). The stage pair and tap path come down until inl and inl_hot
       read at most 0.85 LSB in every sample.
     - inl_hot in CI; cell mismatch run at ss/85 C
     - met in the clean-clone CI of 5104d3b: inl_hot 0.73, 0.82 and 0.78 LSB (three samples, extracted 42-device cell), inl 0.62 to 0.69, 0.71 to 0.80 and 0.61 to 0.66 LSB at tt, slow and fast; every sample within 0.85 LSB
   * - DA2
     - serious
     - The tap's four devices give 0.93 ps of the 1.15 ps tap sigma and the first inverters and pull-ups
       most of the stage pair's, each at L = 0.25 um, where the kit's fixed 2 nm on L gives every
       instance 0.8% of drive.
     - Split the delay-carrying devices into separately drawn instances, each its own device in the
       layout.
     - cell mismatch run with each group's share; make devices
     - 42-device cell: tap devices and pull-ups three each, first NMOS two each. The split alone left
       the tap's first NMOS where it was (threshold against the line's edge) and brought the tap PMOS
       from 0.81 to 0.54 ps at ss/85 C (design notes, matching at the hot slow crossing); make devices
       finds 381 NMOS and 418 PMOS on both sides
   * - DA3
     - moderate
     - The split adds devices to each of 19 drawn cells, and most of a conversion's CPU evaluates the
       array, while CI already took 57 to 65 minutes.
     - Time one conversion before and after, and hold the clean-clone CI within 80 minutes.
     - one launch's CPU; clean-clone CI wall time (ci_budget)
     - one full-scale launch at tt takes 32.6 s of CPU on the 42-device cell against 28.8 s on the 30-device cell (design notes); closed on the wall time: the clean-clone CI of 2f7d527 took 72.7 minutes and 447.0 CPU-minutes, and that of 66f2679 with the drawn core 71.5 minutes and 427.4 CPU-minutes, within the 80 minutes; open again on the machine of 25 December, where the clean-clone CI of 1058d43, the same benches, took 130.2 minutes and 822.1 CPU-minutes; closed again on the next machine, where the clean-clone CI of 8a3a510 (docs only beyond 1058d43) took 63.2 minutes and 380.6 CPU-minutes, and that of 69d84b6 (docs only) 55.1 minutes, within the 80 minutes, and a launch took 26.9 s of CPU against 66.3 s on the machine of 25 December (design notes); the CI of c876caa (documents only) took 84.4 minutes with the same figures, over the 80 again; the 30 minutes and 150 CPU-minutes that CI aims at stay open (ci_budget in signoff/pending)
   * - DA4
     - moderate
     - The input paths' 0.4 ns from clear to the pin edge may sit on the slope of the captures'
       recovery from reset.
     - Sweep the input offset's sigma against the clear-to-pin time at slow and ss/85 C and set the
       rule where it is within 5% of its settled value.
     - make input-recovery (benches/input_recovery.py)
     - input offset within 5% of its settled value from 0.4 ns on at slow (0.80 against 0.82 ps) and ss/85 C (0.97 against 1.01 ps), 4.1 and 2.6 ps at 0.2 ns; the pin rule stays 0.4 ns
   * - DA5
     - minor
     - `.ci/run` installed numpy and pytest with the system's pip, which a distribution's own python3
       refuses.
     - A virtual environment under build/, first on PATH for the tests and benches.
     - clean-clone CI with the distribution's python3 first on PATH and an empty HOME
     - closed: `.ci/run` makes build/venv; the clean-clone CI of 5104d3b ran with the distribution's python3 (a folder holding only a link to /usr/bin/python3) first on PATH and an empty HOME
   * - RM1
     - serious
     - The worked sum counted only the devices to be split, and the devices that stay single keep 0.68
       ps of the tap path and 0.32 ps of the pair at tt.
     - Each term is budgeted from its whole measured variance, split into length and width terms, area
       terms and devices that stay single.
     - cell mismatch run with each group's share at tt and ss/85 C
     - budget and group shares before and after in the design notes (matching at the hot slow
       crossing)
   * - RM2
     - serious
     - The first gates' threshold sigma does not average with a split (2.5 to 3.2 mV against a line
       edge near 8.6 mV/ps at tt), so the planned split gives inl_hot 0.83 to 0.96 LSB.
     - More gate area on the first gates with the line's drive grown with it, and the arbiter and input
       offset brought down in the same change (budget 0.74, 0.85, 0.5 and 1.0 ps at ss/85 C).
     - model_mc at the slow corner at 85 C and at the three locked corners
     - first gates' area and the line's drive grown by 1.5, arbiter input NMOS 8u and input PMOS 0.5u; at ss/85 C on the extracted cell with 4.25u slow pull-ups 0.73 ps a pair, 0.82 a tap path, 0.65 an arbiter (cell mismatch run) and 1.16 to 1.41 ps of input offset (model_mc); inl and inl_hot within 0.87 LSB in every sample (clean-clone CIs of 66f2679 and 1058d43, drawn core; DA1)
   * - RM3
     - moderate
     - The full split adds 14 to 18 devices a cell and would take CI to 84 to 90 minutes.
     - About eight added devices a cell, tap devices first, the rest from gate area.
     - one conversion's CPU and the clean-clone CI's wall time
     - 12 devices added a cell: the first NMOS drawn as two as well, which its 15u needed to fit the row; one launch costs 13% more CPU; CI still over 80 minutes (DA3)
   * - RM4
     - moderate
     - The split's wiring may move the tt trim to code 9 and fail nominal_code.
     - Re-centre the slow pull-up width, budget the wiring on each line node, rerun the trim and the
       cell chain.
     - trim (nominal_code); make cell-chain at the five points
     - the wider devices shortened the step by about 1 ps at a fixed code, so the trim at tt lands on
       code 7 with the slow pull-ups at 4.3u (three); the cell chain reaches 8 +/- 0.5 ps at tt and the
       four crossings (extracted cell); the stacks add 1.2 fF on fout and 0.8 fF on sout
   * - RM5
     - minor
     - The inl fault's patch no longer applies to the split cell.
     - Rebase it in the same change.
     - the faults check in CI
     - rebased; half width no longer moved inl past 1 LSB (0.78 and 0.71 LSB at tt), so the fault draws M19 at a quarter of its partner's width (1.36 LSB at tt in one sample); caught by inl in the clean-clone CI of 5104d3b, and by inl_hot (three runs in place of nine) from 2f7d527 on
   * - TC1
     - serious
     - The core's wiring may move the tt trim off code 7 or 8, as each extraction before did.
     - Keep the arbiters' risers off the fast line's track, re-centre the slow pull-up width, rerun the
       trim and the cell chain.
     - trim (nominal_code); make cell-chain at the five points
     - the first assembly gave code 6 at tt; with the risers moved and the slow pull-ups at 4.25u the
       trim at tt gives code 7 at 7.97 ps (doc/design_notes.rst, timing core layout)
   * - TC2
     - moderate
     - The input offset's sigma in the model comes from block runs of the schematic captures, not from
       the drawn core.
     - Cut the extracted core's input paths into a deck of many instances.
     - model_mc
     - open (signoff/pending, core_offset_sigma); 10 samples of the core bench put the drawn captures'
       pair sigma at 0.31 and 0.40 ps at tt and ss/85 C, against 0.46 and 0.55 ps on the schematic
   * - TC3
     - minor
     - en tied to vdd through a 3 ms ramp gave 454 mV of forward bias at slow; code_error's conditions
       were unstated.
     - Documents say both.
     - scratch run, schematics: at most 322 mV with en raised after the ramp, five corners
     - closed
