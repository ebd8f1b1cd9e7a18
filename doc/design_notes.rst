Design notes
============

Failures met on the way, each with its cause and fix.

Threshold bracketing cost
-------------------------

The first bracketing search took six conversions a threshold on a synthetic transfer curve with a
common 1.3 ps offset, against three or four in the plan, because it bisected from a bracket of plus and
minus the reach. Two more faults turned up on the way to a fix:

- A low bit left for cell k+1 by an earlier cell's conversion, far below the guess, was paired with the
  new high bit, and the search bisected across a whole LSB (64 conversions on the synthetic curve). The
  next interval is now the outward step from the guess whenever that lies inside the bracket, and the
  search bisects only when the midpoint is the tighter choice.
- Correcting every guess by the mean error of the thresholds found lagged behind an error that changes
  along the line. At tt a third launch showed the two-launch estimate off by +0.1 to +0.4 ps on cells 1
  to 8 and down to -0.6 ps on cells 9 to 16. Each guess is now corrected by a line through the errors of
  the four nearest thresholds found.

The synthetic curve now takes 36 conversions (tests/test_trim.py). At tt the sweep bench bracketed all
16 thresholds with 32 conversions, one on either side of each, which is the least the method can use.
Setting the first resolution from the launches' LSB left every bracket just over 0.05 of the smaller
LSB that the conversions give, so the first brackets are made 5% finer and any bracket still too wide is
halved.

Well-buffer follower error
--------------------------

The five-transistor follower's systematic error came out near 23 mV at the slow corner on the first
sizing, against a 4 mV budget. The cause is the sg13_lv NMOS pair's low gm/gds (about 45 to 70 even at
long L, set by DIBL) together with a mirror diode node that sits far from the output. A 4u/16u input
pair and an 80u/2u weak-inversion PMOS load brought it to 7.1 mV at slow (code 0) and 8.3 mV at fast
(code 15), and 1.6 and 4.0 mV at tt (bias bench, schematic). Meeting 4 mV would need a cascoded pair or
more gain, which is no longer a five-transistor OTA. The larger errors pull the range ends inward, so
fbb_low and fbb_high still hold with margin, and the cost is up to about 0.5 LSB of trim span at one end.

Mirror scaling by width
-----------------------

A single 8u/2u finger mirrored 7.2 times the 2u/2u diode instead of 4 times, because of the
narrow-width effect. Every mirror of nbias is therefore built from 2u fingers (ng) or repeated copies of
the unit device.

Well-bias mismatch
------------------

The bias bench was run once with 100 fixed-seed mismatch samples at tt, outside CI
(`signoff sim signoff/agrvernier.toml bias --corner tt --samples 100 -j 2`, schematic):
fbb_low 63.8 to 69.3 mV and fbb_high 318.1 to 323.9 mV, each with a sigma near 1.05 mV, so 3 sigma
is about 3.2 mV against the 8 mV offset budget.

Start-up bench time step
------------------------

The startup bench runs 62 us of the whole channel with the array idle. Its 20 ns maximum time step was
checked against a 5 ns one on the same deck at tt: settle_us 2.3456 and 2.3883 against 2.3464 and
2.3887, fbb_peak_mv 322.48 in both. The PWL corners of the enable, code and supply edges are
breakpoints, so the edges stay resolved at the coarser step.

LDO rejection at ss/85 C
------------------------

At ss/85 C, 1.08 V and 50 uA the first LDO gave 24.3 dB at 10 MHz, against the 26 dB design target and
the 20 dB limit. The pass device had about 95 mV across it there (rail 0.986 V), below the model's
saturation voltage of about 0.15 V, so its gm/gds was only 4.3. At minimum length that output
conductance does not fall with width. Three attempts on the 50 pF rail were recorded: W of 72u and 90u
(23.5 and 22.3 dB), L of 0.15u and 0.18u at the same W/L (23.0 and 20.9 dB), and W of 44u and 36u (24.6
and 24.7 dB, with less margin). With the rail capacitance grown to 182 pF (below) the same point gives
33.9 dB (`signoff sim signoff/agrvernier.toml psrr --corner slow --at temp=85 --at iload=5e-5`,
schematic), so the design target is met there with the pass device still out of saturation.


LDO error amplifier gain
------------------------

The five-transistor OTA first gave about 64 kohm and a gain near 10.5 at tt, against 50 kohm and a gain
near 8 in the plan. The longer mirror that the rail's offset needs (below) raised its output resistance
to about 110 kohm (gain near 21), and above L = 0.13 um the mirror's Vsg no longer tracks the pass
device's. A 0.26u mirror left the rail at 0.988 V at ss/-40 C against 0.997 V before. A rppd from the
gate to the mirror node (R3) now sets the gain. It carries no current at balance, and the mirror repeats
what it draws, so the gate sees half of it. Three values were tried with 150 pF on the rail:

- 330 kohm: the margin fell to 52 deg at ff/-40 C, 1.32 V, 50 uA.
- 127 kohm (gain 8.6): the rail fell to 0.971 V at ss/85 C, 1.08 V, 50 uA.
- 254 kohm (gain 12.7 at tt, about 60 kohm at the gate): the rail holds 0.980 V there and the margin
  is at least 58 deg.

The plan's gain near 8 was set for 50 pF. With 182 pF the crossover stays below 10 MHz (5.8 MHz at tt,
9.1 MHz at ff/-40 C) and the gate pole sits near 20 MHz, so 254 kohm is kept.


Rail offset from mismatch
-------------------------

A 40-seed run at tt and 10 uA gave a rail sigma of 9.1 mV on the first LDO, so 3 sigma (27 mV) was past
the 25 mV that the well-bias budget assumes. Runs with mismatch left on one group at a time (mm_ok = 0
on the rest) put 6.7 mV on the 5u/0.5u input pair, 4.0 mV on the 16u/0.13u mirror and 2.0 mV on the
divider. The pair is now 20u/1u, the mirror 28u/0.36u and the divider resistors 1u wide, which leaves
1.8, 1.4 and 0.9 mV. `make rail-mismatch` (`signoff sim signoff/agrvernier.toml rail_mismatch --corner
tt --samples 40`, schematic) gives a mean of 0.999 V, a sigma of 3.55 mV and 3 sigma of 10.6 mV (0.9918
to 1.0106 V), against 8.96 mV on the first LDO with the same bench.


Rail overshoot at enable
------------------------

The first LDO's rail peaked at 1.12 V at tt and 1.22 V at fast about 60 ns after en rose, because the
OTA pulls the pass gate down long before the rail answers and only the divider drains the rail. It
settles well inside the 10 us allowed. With 182 pF the same start draws about 7 mA and brings the rail
from 0 to 0.5 V in about 25 ns at tt; the peak was not measured again.

A soft start was tried: the reference reached the OTA through 200 kohm and 5 pF, held at vss while en
was low, so that the rail would follow a ramp of about 1 us. The input pair stays off until the
reference passes about 0.3 V at slow, so the rail still jumped to 0.67 V, and the DAC string's tap
then lagged the slowly rising rail by up to 0.5 V. The follower pulled the well after the tap, and
the forward bias peaked at 464 mV at 5.5 us (startup_fbb, against 350 mV). With the fast start the
well's 10 pF to the rail carries it up with the rail, so the soft start was dropped.

Slow supply ramp with en high
-----------------------------

With en tied to vdd and vdd ramped from 0 to 1.08 V in 3 ms at slow, the forward bias peaked at
454 mV at code 15 (above 350 mV for 25 us from vdd at 0.73 V), 378 mV with a 1 ms ramp and 357 mV at
code 10; a 100 us ramp, and tt, fast, ss/85 C and ff/-40 C with the 3 ms ramp, stayed within 325 mV
at code 15. Between vdd at 0.70 and 0.74 V the LDO leaves its off state and the rail jumps from
0.14 V to about vdd, while the well buffer pulls the well after it more slowly (0.30 V with the rail
at 0.65 V): the soft start's mechanism above. The startup bench raises en at 2 us, after a 1 us
ramp, so it does not meet this case. Fix: en stays low until vdd has reached 1.08 V (datasheet,
operation). With en raised 1 us after the 3 ms ramp the peak was at most 322 mV at code 15 at all
five corners, and the rail and the well were within their bands (1% and 5 mV) 1.2 to 4.0 us after
en. These are scratch runs of the bias mirror, LDO, DAC string and well buffer schematics, wired as
agrvernier wires them, with 1 pF from the well to the rail and an ideal ibias source that falls away
within 100 mV of vdd; the deck is not kept.

Trim span of the Vernier cell
-----------------------------

The first cell gave a span step(code 0)/step(code 15) of only 1.9 to 2.5 and could not reach 8 ps at
ff/85 C nor at ss/-40 C. The slow and fast stages now share one topology. The first inverter of each
line is a 4u/0.13u NMOS that pulls the inner node down fast, and the second inverter's pull-up sets the
stage delay, with L = 0.25 um on both lines (3.5u in the biased n-well on the slow line, 7.2u on the
fast line). The slow/fast ratio therefore tracks process, and the forward body bias acts on the
pull-up that carries most of the slow delay.

The step at codes 0, 7 and 15, on a chain of two line-start cells, six measured cells and an end cell (rail
1.0 V and the well from bench sources), comes from `make cell-chain` (schematic, 5 ps maximum time
step). The figures are those of the cell sized for matching (see Vernier cell matching below):

.. list-table::
   :header-rows: 1

   * - point
     - code 0 (ps)
     - code 7 (ps)
     - code 15 (ps)
     - gain (ps a code)
     - span
     - fast / slow stage at code 7 (ps)
   * - tt, 27 C
     - 14.47
     - 8.97
     - 2.86
     - 0.77
     - 5.06
     - 89.4 / 98.4
   * - ss, -40 C
     - 18.65
     - 12.19
     - 5.10
     - 0.90
     - 3.66
     - 96.3 / 108.5
   * - ss, 85 C
     - 17.25
     - 10.56
     - 3.13
     - 0.94
     - 5.52
     - 110.6 / 121.1
   * - ff, -40 C
     - 11.35
     - 6.99
     - 2.10
     - 0.62
     - 5.41
     - 70.1 / 77.1
   * - ff, 85 C
     - 9.79
     - 5.28
     - 0.18
     - 0.64
     - 54.4
     - 81.4 / 86.7

Every point reaches 8 +/- 0.5 ps with at least three codes to spare at the ends: tt at code 8, ss/-40 C
near 12, ss/85 C at 10, ff/-40 C near 5 and ff/85 C near 3. The span is at least 3.7. The first cell
gave 13.65 / 8.37 / 2.50 ps at tt and 9.61 / 5.43 / 0.71 ps at ff/85 C, with stages of 85.6 / 93.9 ps at
tt. Two aims of the budget are missed. The corner spread at a fixed code is 1.91 at code 0 and 2.31 at
code 7 (1.75 and 1.91 on the first cell), against about 1.7, and the stage delays are 70 to 121 ps
rather than 40 to 50 ps. The spread comes from the first inverter, whose share of the step swings with
the corner. At 1.0 V an L = 0.25 um PMOS gives about a quarter of the current of a minimum-length NMOS
of the same width, so no sizing reached a 40 to 50 ps stage. The longer stage raises the trim gain to
0.6 to 0.9 ps a code, which still keeps the trim within +/- 0.47 ps. The span costs nothing in reach,
so the sizes stand.

The first cell was sized in these attempts (fast inverter NMOS / fast pull-up / slow pull-up,
L = 0.25 um unless given; step at codes 0/7/15 in ps):

- 4u / 3u / 2u: tt 18.1/10.7/2.6, ff/85 C 13.6/7.9/1.4. The fast stage took 108 ps.
- 6u / 8u / 6u, tt only: 3.7/-0.7/-5.7. A width ratio of 1.33 leaves too little step.
- 5u / 8u / 5u, tt only: 6.8/2.2/-2.9.
- 5u / 8u / 4u: tt 13.8/8.6/2.8, ss/-40 C 16.5/10.3/3.5, ff/85 C 10.0/5.8/1.1. Spread 1.66 and 1.78.
- 4u / 7u / 3.5u: tt 13.4/8.1/2.3, ff/85 C 9.7/5.5/0.7. Spread 1.65 and 1.78.
- 5u / 10u / 5u at L = 0.2 um: ff/85 C 5.0/2.2/-1.4, so ff cannot reach 8 ps.
- 4u / 7u / 3.5u at L = 0.35 um: spread 1.57 at code 0, but a gain of 1.15 ps a code at ss, too
  coarse for +/- 0.5 ps.
- 3u / 6u / 3u: ss/-40 C 15.1/8.7/1.6, ff/85 C 9.2/4.9/0.0. Spread 1.65.
- 4u / 7.2u / 3.5u: adopted for the first cell.

Cell-chain time step
--------------------

A 5 ps maximum step gives the step within 0.03 ps of a 1 ps run, and 10 ps moves it by up to 0.14 ps.
The chain runs at 5 ps (10 s of CPU, against 23 s at 2 ps).

Line-start dummies
------------------

Plain dummy cells at the line start each add one step before cell 1, which put T1 near 3 LSB. The first
lead dummy is therefore wired crossed (the start edge through its fast stage and the stop edge through
its slow stage) and the second normally, so their steps cancel at every code while cell 1 still gets
edges shaped by a stage of its own line. T1 is now 1.05 LSB at tt.

Array time step and thresholds
------------------------------

On the array bench a 50 ps maximum step kept the code but moved T1 by 0.95 ps and T16 by 1.8 ps, and
10 ps still moved T16 by 1.5 ps. Against a 1 ps run, 2 ps moved T16 by 0.03 ps, 3 ps by 0.09 ps and
5 ps by 0.33 ps. Benches that take thresholds from tap-arrival differences therefore run at 3 ps, and a
bench that only reads bits must still show its own accuracy check, because the same bits do not mean
the same thresholds. One array run takes about 36 s of CPU at 3 ps.

The array bench also gave 2.5 pC drawn from the rail per conversion at tt, including both edge captures
(scratch run), near the top of the 1.5 to 3 pC budget.

Reset-droop time step
---------------------

The reset_droop bench runs at a 1 ns maximum step. Against 0.2 ns at tt it gave 42.88 mV of droop in
both, 39.37 against 39.47 mV at 5 ns and 0.021 against 0.023% at 100 ns.

Unnamed nets and the netlist check
----------------------------------

The first netlist check rejected every xschem name of the form netN, to catch a pin that misses its
wire. Drawn gates join their devices by wires with no label, which xschem also names netN, so the check
stopped correct sheets while they were being drawn and was dropped. It now rejects only an unnamed net
that reaches a single pin, which is what a missing wire leaves. Deleting the wire at the output
inverter's drain in a copy of level_shifter.sch made it stop with "net1 reach one pin only".

Level-shifter state at power-up
-------------------------------

With both arbiter outputs low the level shifter's cross-coupled pair holds its last state. Before the
first conversion that state is whatever the pair settled to: in the array bench at tt (code 7) every
therm bit starts high, and therm7 to therm15, whose cells the stop edge wins, fall 3.1 to 3.6 ns into
the run. Every
conversion writes every cell, so the code is right from the first conversion on, and therm is
specified as undefined from power-up to the end of the first conversion (README, pins).

LDO pass device out of saturation
---------------------------------

The plan sizes the pass device to stay saturated at ss/85 C, 1.08 V and 50 uA. There the rail sits at
0.980 V with 100 mV across the pass device, and the model's saturation voltage does not fall below
0.14 V at any width (0.154, 0.146, 0.142 and 0.139 V at W of 56u, 112u, 224u and 448u, with 94, 86, 79
and 72 mV across), while gm/gds stays at 4.4 to 5.0. The device stays in triode there and stays listed
under ldo_rejection_target. The 182 pF rail carries the rejection instead (33.9 dB at 10 MHz).


Parallel netlisting
-------------------

Netlisting the sheets with make -j sometimes left xschem exiting 1 with no netlist. The netlists are
now built one sheet at a time (.NOTPARALLEL in the Makefile), each with undo kept in memory.

Whole-channel conversion cost
-----------------------------

One conversion of the whole channel (LDO, bias DAC, both edge captures, the array, 16 level shifters
and the encoder in d_cosim) was timed at tt, code 7 and a 60 ps interval, from the operating point
with clear high to the encoder's output 6.25 ns after stop (scratch runs of the deck that
agrvernier/channel.py writes, one thread each, four runs sharing the machine):

.. list-table::
   :header-rows: 1

   * - time-step control
     - CPU (s)
     - largest shift of an arrival difference against 1 ps (ps)
   * - 1 ps maximum step
     - 73.6
     - reference
   * - 2 ps maximum step
     - 44.6
     - 0.03
   * - 3 ps maximum step
     - 28 to 30
     - 0.18
   * - 10 ps maximum step
     - 21.5
     - 1.02
   * - trtol 0.05, 1 ns ceiling
     - 34 to 37
     - 0.09

The operating point alone takes 4.4 s, because ngspice needs gmin stepping on this circuit. Every
run gives code 7. The truncation-error control with a 1 ns ceiling is the coarsest setting that keeps
every arrival difference within 0.1 ps, and it costs less than a fixed 2 ps step, most of all in
long quiet stretches. A run with a full-scale conversion 100 ns ahead took 121 s with it, against
887 s at a 1 ps step. The conversion benches therefore run with trtol 0.05, a 1 ns ceiling and the
sparse solver (12% faster than the default here).

At about 35 s a conversion, the plan's CPU table does not hold: it assumed conversions near 5 s. The
channel bench alone makes 16 conversions at each corner and mismatch sample.

Operating point of the whole channel
------------------------------------

The first conversion decks needed 70 s for an operating point that failed every homotopy and fell
back to a transient one, and some mismatch samples failed outright ("timestep too small" at the
initial time point). With clear high both arbiter outputs are low, so each level shifter's
cross-coupled PMOS pair only holds its state and the operating point has no unique answer. The decks
first set nodesets on each level shifter's pair (therm low) and on the rail and well, and the nominal
operating point converged in about 5 s. Three of the five mismatch samples at tt still failed. Each
channel now settles once in an operating-point run (therm low, then a 1 Tohm shunt on every node, then
therm high, in that order) and every later deck of the same corner and sample takes all of that
answer's node voltages as nodesets. Sample 3, which had failed, then fell back to a transient
operating point once (139 s of CPU) and converged directly in every later run. In sample 2 a later
deck (code 7, after the first answer at code 8) still ran into NaN at the bias mirror's enable inverter
and failed. A failed deck is now run again with a 1 Tohm shunt on every node, and then with the rail,
well and therm nodesets alone, in that order. The sample 2 deck passed on the second aid (62 s of CPU
for the operating point and both tries).

Trim target and the rail droop
------------------------------

The first trim search took the step as the slope of the arrival differences of a launch with both
edges together. At tt it chose code 9 with a slope of 7.59 ps, while the thresholds of the same code
gave T16/16 = 6.82 ps. In a conversion near full scale the stop edge runs about 110 ps behind the start
edge, on a rail that the start line has already drawn down (41 mV over the conversion), so the fast
line slows against the slow one and the thresholds close up. The search now takes T16/16 from one
launch at a 128 ps interval at each probe code, which is the figure that the step row holds.

Supply current bench
--------------------

A 0 V source in series with the ibias current source, meant to read the pin current, made the
operating point of the whole channel fail gmin stepping, and ngspice fell back to a transient
operating point (about 34 s of CPU against 10 s). The power bench reads the pin current from the
current source itself and keeps the rail and well nodesets. Its 1 ns maximum step moves the charge per
conversion by 0.3% against a 0.25 ns run (4.41 against 4.40 pC at tt, 43.60 against 43.58 uA).

The charge per conversion is 4.4 pC at tt, above the 1.5 to 3 pC of the plan. About half of it is drawn
while the lines run, before clear rises, which is what droops the rail by 41 mV during a conversion.

Stepping supply and the well bias
---------------------------------

The first supply_step run started the square wave from its low level and gave 0.086 LSB (1.50 LSB on
the lines fed from the supply), with a common shift of 0.35 to 0.7 ps on every phase. The well bias
takes microseconds to settle, so one period after an operating point at 1.15 V the regulated bias still
sat 0.5 to 0.9 mV above its value at 1.2 V, and the direct one 7.7 mV below. Every wave now starts
midway between its levels, from where the well is within 0.1 mV of its value after 2 us of steps after
one period (scratch run of the idle channel at tt), and the bench gives 0.025 LSB (1.14 LSB direct).

Each launch of the whole channel costs 30 to 37 s of CPU, and the stepped shortest-timing conversion
about 130 s, so the bench takes about 25 CPU-minutes a corner (tt).

Operating point of the direct copy
----------------------------------

In the first CI run the direct copy (lines on vdd) failed every operating point at slow with the
supply at 1.18 V (therm low, shunt and therm high in turn, each ending in "timestep too small"), so the
supply_step bench gave no figure there. A nodeset of the well at its ratiometric value (vdd times
0.779 at code 9) together with the 1 Tohm shunt converged by dynamic gmin stepping. The direct copy's
decks now carry that well nodeset, and the shunt is the second aid.

CPU of the conversion benches in CI
-----------------------------------

The first clean-clone CI run with every conversion bench (commit 14eb2fa, `bash .ci/run`, eight
cores) printed each command bench's own CPU (cpu_s, the sum of its ngspice runs). Against the plan's
table, in CPU-minutes:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - plan
     - CI
   * - channel
     - 3 corners + 5 samples
     - 16
     - 137.5 (tt 14.0, slow 29.2, fast 14.8, samples 12.9 to 22.8)
   * - trim
     - 3
     - 5
     - 10.5 (tt 2.7, slow 5.5, fast 2.3)
   * - sweep
     - 3
     - 12
     - 87.6 (tt 21.4, slow 46.8, fast 19.5)
   * - supply_step
     - 3
     - 20
     - 51.3 at tt and fast (25.9 and 25.3); the slow run was stopped after its direct copy failed
       every operating point (see above), its regulated part having taken about as long as tt

Counting the slow supply_step run at about 50, the conversion benches need about 335 CPU-minutes
against about 53 in the plan, and the whole of CI well over the 150 it aims at. The plan assumed
conversions near 5 s, and one costs 30 to 37 s at tt and about twice that at slow. The slow corner
also sets the wall time (the slow sweep alone took 47 minutes). The count of conversions is already at
the method's floor in the sweep (two a threshold), so the cost has to come from each run, and most of
each time point solves the whole channel of 712 transistors. The miss stays listed as
ci_budget.

The clean-clone CI run of commit 9a88d80, with the direct copy's well nodeset, passed (SIGNOFF OPEN,
15 of 22 row items met, the rest pending). It took 46.6 minutes of wall time and 328.7 CPU-minutes
(user time of `bash .ci/run`). Its slow supply_step run took 48.6 CPU-minutes and its slow sweep 45.2.

CI cost, second attempt: integration method and the first operating point
--------------------------------------------------------------------------

Two causes of cost turned up when one run of each kind was taken apart (scratch runs at tt, slow and
fast, eight runs sharing the machine, one thread each).

*The integration method.* In a conversion 88% of the CPU is spent loading the 712 transistors, at
about 3.6 Newton iterations a time point, and 1700 of its 2100 time points fall in the 2 ns in which
the lines run. The accuracy check of SR3 was repeated against a tighter reference: a launch at 128 ps
at each corner's trim code, with a 0.5 ps maximum step (Gear and trapezoidal integration agree
within 0.01 ps there). Largest shift of the 16 arrival differences from that reference, and the
launch's CPU:

.. list-table::
   :header-rows: 1

   * - time-step control (1 ns ceiling)
     - tt (ps, s)
     - slow (ps, s)
     - fast (ps, s)
   * - Gear, trtol 0.05 (the first choice)
     - 0.11, 33.2
     - 0.12, 31.6
     - 0.04, 33.4
   * - trapezoidal, trtol 0.1
     - 0.10, 24.0
     - 0.07, 25.7
     - 0.05, 22.5
   * - trapezoidal, trtol 0.01, reltol 1e-3
     - 0.07, 21.5
     - 0.06, 20.3
     - 0.29, 17.7
   * - 0.5 ps maximum step (reference)
     - 0, 99.5
     - 0, 97.0
     - 0, 100.3

Against the 1 ps run of the first check, Gear at trtol 0.05 had looked within 0.09 ps; against the
tighter reference it is at 0.11 to 0.12 at tt and slow. Trapezoidal integration at trtol 0.1 stays
within 0.1 ps at every corner for about 25% less CPU. A looser reltol saves more but misses at fast, where the error does not
fall with trtol, so reltol stays at 1e-4. A conversion with the encoder at tt (code 7, 60 ps) took
21.6 s against 36.6 s with the same bits and rail, and the shortest-timing conversion 80 s against
119 s with the same code. The conversion decks now run trapezoidal at trtol 0.1.

*The first operating point.* Each channel settles once, and that settling cost 16.8 s at tt (true gmin
stepping), 35.5 s at slow (every homotopy failed and a transient operating point was taken) and 193 s
at fast, where even that failed and the second attempt, with a 1 Tohm shunt, converged in 5.6 s. The
nodesets held only the rail, the well and the level shifters. They now hold the whole reset state that
the circuit sits in with clear high: every stage's inner nodes and buffers at the rail, the edge
captures' latches at the rail, the string taps and the multiplexer nodes that the code selects, the
trim inverters, and the bias and loop nodes near their values at tt. With a guess of vdd less 0.4 V for
the pass device's gate the slow corner still failed (its gate sits 0.51 V below vdd, against 0.38 V at
tt and 0.25 V at fast); at 0.45 V below vdd the operating point converges directly in 1.7 to 2.1 s at
tt, slow and fast, for the regulated channel and for the direct copy at 1.08, 1.18, 1.25 and 1.32 V.

*Decks at another bias code.* In the channel bench at tt mismatch sample 2 every conversion failed its
first attempt with NaN at the bias mirror and passed on the second (1030 s of CPU against about 460 s
for the other samples), and in a sweep at slow every conversion deck fell back to a transient operating
point (about 45 s each). The channel had settled at bias code 8, the trim search's first probe, and
later decks at the trimmed code took that answer's nodesets whole, so they held the trim inverters,
the multiplexer tree and the well buffer in code 8's state. A conversion at code 7 after an operating
point at code 8 failed its first attempt in the same way in a scratch run. The channel now settles once
at each bias code it runs, from the reset state (about 2 s each), and every deck takes the answer of
its own code. Runs of the sweep at tt and slow, the channel bench at slow and the supply_step bench at
slow and fast then needed no homotopy fallback and no retry, and gave the figures of the CI run at
9a88d80 within 0.002 LSB (dnl 0.157 and 0.057 LSB, code_error 0.128 and 0.092 LSB, code_error_direct
3.55 and 2.40 LSB) at 14 to 18 CPU-minutes a run, against 21 to 49 there.

*CI after the second attempt.* The clean-clone CI run of commit c95b751 (`bash .ci/run`, eight cores,
empty HOME) passed (SIGNOFF OPEN, 15 of 22 row items met, the rest pending) in 28.3 minutes of wall time
and 178.0 CPU-minutes (user time), against 46.6 and 328.7 before. Every row's figure is within 0.002 of
the run at 9a88d80 but dnl at fast (0.23 against 0.28 LSB). Each command bench's CPU (cpu_s), in
CPU-minutes:

.. list-table::
   :header-rows: 1

   * - bench
     - plan
     - CI at 9a88d80
     - CI at c95b751
   * - channel
     - 16
     - 137.5
     - 69.8 (tt 9.8, slow 10.4, fast 9.9, samples 7.5 to 8.3)
   * - trim
     - 5
     - 10.5
     - 5.2 (tt 1.7, slow 1.8, fast 1.6)
   * - sweep
     - 12
     - 87.6
     - 43.8 (tt 14.4, slow 16.0, fast 13.4)
   * - supply_step
     - 20
     - about 100
     - 53.3 (tt 17.7, slow 18.6, fast 17.0)

The slow corner no longer costs twice the typical one: its runs had each fallen back to a transient
operating point. The wall time now meets the 30 minutes that CI aims at; the CPU stays 28 minutes over
the 150, with every conversion bench already at the least number of conversions its method allows
(ci_budget in signoff/pending).

Codes over mismatch (function_mismatch)
---------------------------------------

*First attempt.* The channel bench at tt with five fixed-seed mismatch samples gives a largest code
error of 2 LSB, in sample 3 (codes at the 16 centres 1 1 1 2 3 3 5 6 6 7 10 10 11 12 13 13), against
1 LSB; the other samples give 1 LSB.

*Second attempt: where the error comes from, and the tap buffer.* Two launches of sample 3 at code 7
(0 and 128 ps) give each cell's threshold from its tap-arrival differences, without the arbiter. Against
the nominal channel the thresholds move by -1.9, 3.2, 8.0, 9.3, 10.7, 7.6, 12.1, 11.3, 4.7, 7.7, 4.3,
8.3, 8.7, 12.8, 13.7 and 1.2 ps, so the step from one cell to the next scatters by 4.7 ps (one sigma)
against an LSB of 8.3 ps, where the plan budgets 0.7 ps for a stage pair. Timing each node of the same
launch: the stages take 86 to 91 ps on the fast line and 93 to 100 ps on the slow one, and their delays
in sample 3 differ from the nominal ones by -4.2 to 0.1 ps, mostly together, which the trim takes up.
The tap paths, from a line node to its arbiter input, take 171 to 192 ps and differ by -6.2 to +3.6 ps
from cell to cell: the scatter sits in the taps. The tap buffers were then changed in scratch netlists
of the same sample (same seed and device order, so each device draws the same normal deviate, scaled
by its own area):

.. list-table::
   :header-rows: 1

   * - tap buffer
     - nominal T16 at code 7 (ps)
     - largest threshold move from a straight line, sample 3 (ps)
     - step scatter (ps)
   * - as drawn (0.5/1 um, then 2/0.5 um, all 0.25 um long)
     - 132.4
     - 12.8
     - 4.7
   * - every device twice as wide and twice as long (four times the area)
     - 307.8
     - 12.5 (codes move too: the lines' load doubles)
     - 4.6
   * - every device twice as wide
     - 201.0
     - 12.5
     - 3.9
   * - second inverter twice as wide
     - 133.1
     - 12.5
     - 4.6
   * - second inverter three times as wide
     - 133.7
     - 13.2
     - 5.0
   * - both inverters at 0.13 um and about four times the drive (0.9/2 um, then 4/1 um), same input
       area
     - 148.0
     - 15.0
     - 5.1
   * - the same with the first inverter at 0.5/1 um
     - 109.6
     - 15.8
     - 6.2

Neither halving the tap buffers' own Vt spread nor giving them about four times the drive changes sample
3's pattern of threshold moves, and neither does taking the arbiter off the taps (its input gates tied
low and 18 fF put on each tap in their place). Timing every node of the launch splits each cell's
arrival difference in sample 3, against the nominal channel, into the line's part (the stop line's
arrival at the cell's line node less the start line's) and the two inverters of the tap paths:

.. list-table::
   :header-rows: 1

   * - part (ps)
     - cells 1 to 16
   * - line
     - -0.9 -2.1 -5.6 -6.2 -8.2 -9.9 -11.7 -11.0 -9.1 -8.8 -7.6 -7.9 -7.9 -10.3 -7.5 -5.2
   * - tap, first inverter
     - 1.5 0.7 -2.7 -1.6 -0.1 -0.2 -0.7 -0.9 1.0 -1.8 1.0 -0.8 0.2 -1.2 -2.4 1.3
   * - tap, second inverter
     - 1.6 -2.2 -0.1 -2.2 -3.1 1.9 -0.5 -0.2 3.0 2.2 1.9 -0.3 -1.8 -2.6 -5.4 2.6
   * - whole arrival difference
     - 2.1 -3.6 -8.4 -9.9 -11.4 -8.1 -13.0 -12.1 -5.2 -8.3 -4.7 -9.1 -9.5 -14.1 -15.3 -1.4

The threshold moves follow the whole difference with its sign turned. Most of them is the line's part,
a random walk whose steps (the mismatch of one fast and one slow stage) scatter by about 1.8 ps
against the 0.7 ps that the plan budgets; the trim takes up its end point only, so it leaves up to
12 ps in the middle of the range. The tap paths add about 3 ps a cell (one sigma, both inverters of
both lines). Samples 1 and 2 give 1.1 and 1.8 ps a stage pair and 3.1 and 2.7 ps a tap.

Both parts scale with the delay they sit in. Drawing every device of the cell at twice its width and
length (four times the area, half the Vt spread) triples the delays (stages of 193 and 208 ps, tap
paths of 556 ps) and takes the tap scatter in sample 3 from 3.2 to 5.4 ps with the same pattern: about
1.8% of the tap path's delay before, 1.0% after. Making the first inverters of the stages or their
reset devices four times larger in area, at the same drive, left the scatter where it was (1.6 to
1.8 ps a pair, 3.3 to 4.0 ps a tap), because each slowed the stages. The stages take 86 to 100 ps and
the tap paths 171 to 192 ps, against the 40 to 50 ps a stage of the plan, so the same relative mismatch
gives two to four times the time. The fix is a cell whose stages and taps are both shorter and larger,
at more current; it moves every figure of the channel and is the next attempt.

*Third attempt: the matched cell.* With the cell, edge capture and T1 centring of the sections above
(the 2.4u centring load), the channel bench at tt gives a largest code error of 0, 1, 0, 1 and 1 LSB
over its five samples (function_mismatch met, schematic). `make channel-samples` (`signoff sim
signoff/agrvernier.toml channel --corner tt --samples 30 -j 6`, schematic, about 4.7 CPU-hours) ran the
same bench over 30 fixed seeds, whose first five are those of CI. No sample gives an error beyond 1 LSB.
Sixteen give every code at its centre, and fourteen miss by 1 LSB at one or more centres. Sample 16
reads one low at nine centres, the mark of an input offset that moves every threshold together. With
the 2u centring load the same run gave twelve and eighteen. The codes at the 16 centres, the bias code
from each sample's own trim and the largest error of every sample:

.. list-table::
   :header-rows: 1

   * - sample
     - bias code
     - codes at the centres of codes 0 to 15
     - largest error (LSB)
   * - 1
     - 9
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 2
     - 8
     - 0 1 2 4 4 5 6 7 8 9 10 11 12 13 14 15
     - 1
   * - 3
     - 8
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 4
     - 8
     - 0 1 2 3 4 5 6 7 8 9 11 11 12 13 14 15
     - 1
   * - 5
     - 8
     - 0 1 2 3 4 5 6 6 8 9 10 11 12 13 14 15
     - 1
   * - 6
     - 8
     - 0 1 2 3 4 5 6 7 8 10 10 11 12 13 14 15
     - 1
   * - 7
     - 9
     - 0 1 2 3 4 5 6 6 7 9 9 11 12 13 14 15
     - 1
   * - 8
     - 9
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 9
     - 8
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 10
     - 9
     - 0 1 2 3 4 5 6 7 8 8 10 11 12 13 14 15
     - 1
   * - 11
     - 8
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 12
     - 8
     - 0 1 2 3 4 5 6 7 7 9 10 11 12 13 14 15
     - 1
   * - 13
     - 9
     - 0 0 2 3 3 4 6 7 8 9 10 11 12 13 14 15
     - 1
   * - 14
     - 8
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 15
     - 7
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 16
     - 8
     - 0 1 1 2 4 4 5 6 7 8 10 10 12 12 14 15
     - 1
   * - 17
     - 8
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 18
     - 8
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 19
     - 8
     - 0 1 2 3 3 4 5 7 8 9 10 11 12 13 14 15
     - 1
   * - 20
     - 8
     - 0 0 2 3 3 5 6 7 8 9 9 11 12 13 14 15
     - 1
   * - 21
     - 8
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 22
     - 8
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 23
     - 8
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 24
     - 8
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 25
     - 9
     - 0 1 2 3 4 5 6 7 8 10 10 11 12 13 14 15
     - 1
   * - 26
     - 9
     - 0 1 2 3 4 5 6 8 8 9 10 11 12 13 14 15
     - 1
   * - 27
     - 9
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 28
     - 8
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 29
     - 9
     - 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
     - 0
   * - 30
     - 9
     - 0 1 3 3 4 5 6 7 8 9 9 11 12 13 13 15
     - 1

Encoder outputs read under their node names
-------------------------------------------

A waveform check of one conversion at tt (code 7, an interval at the centre of code 8, scratch run of
the deck that agrvernier/channel.py writes) first showed code and valid already at 8 and high from 0 ns,
before the encoder's reset and clock. The cause was the reading, not the encoder: the deck measured
each output with `meas tran code3 find v(code3)`, and a measure named after its node replaces that
node's vector in ngspice, so anything written afterwards (here a wrdata) saw a constant. The bench's
own figures were right, because each node was measured once before its vector was replaced. Written out
before any measure, the outputs stay at 0 through the reset and the capturing clock edge at 6.07 ns and
change to code 8 with valid high at the next edge, 7.1 ns, as the RTL says. The measures now carry
names of their own (read_code0 to read_code4, read_valid); `make codes` then gave every code at its
centre at tt.

Vernier cell matching
---------------------

The cell mismatch bench (`make cell-mismatch`, benches/cell_mismatch.py) draws 16 fixed seeds with the
kit's mismatch models on a chain of 12 cells on an ideal 1.0 V rail, at the code nearest 8 ps on the
nominal chain. Cells 3 to 11 give the stage-pair differences and the tap paths (192 of each a figure).
Each seed also carries 16 arbiters, each bisected to its balance with the edges of its own tap (256 in
all). A group's share comes from the same seeds with mm_ok = 0 on every device outside the group. A
2 ps maximum step moves no pair or tap figure by more than 0.03 ps against 1 ps. The run takes about
63 CPU-minutes at each point, on four jobs.

On the first cell it gives 1.36 ps a stage pair, 2.82 ps a tap path and 2.13 ps an arbiter at tt,
code 7, which reproduces the earlier 1.33 and 2.65 ps (the arbiter now sees its own 166 ps tap rather
than a ramp). Four attempts were recorded at tt:

.. list-table::
   :header-rows: 1

   * - attempt (sizes in um, L = 0.25 um unless given)
     - stage pair (ps)
     - tap path (ps)
     - arbiter (ps)
   * - first cell: first NMOS 4/0.13, pull-ups 7.2 and 3.5, tap 1 and 2, NAND 2/0.5
     - 1.36
     - 2.82
     - 2.13
   * - every line device wider (first NMOS 8/0.2, pull-ups 14.4 and 7, tap 4 and 8/0.2, NAND 4/2),
       28 devices, 8 seeds
     - 0.95
     - 1.23
     - not run
   * - delay moved onto the inner node (first NMOS 6/0.8 and 4.2/0.8, pull-ups 12/0.13), 4 seeds
     - 1.58
     - 1.00
     - not run
   * - pull-ups split in two, first NMOS 8/0.2, tap 6 and 10, NAND 6/3, 30 devices, 8 seeds
     - 1.07
     - 1.11
     - not run
   * - adopted: first NMOS 10, pull-ups 2 x 9 and 2 x 4.1, tap 6 and 12, NAND 6 (N) and 3 (P)
     - 0.90
     - 1.22
     - 0.65

Doubling every width left the pull-ups at 0.76 ps, because the kit's fixed 2 nm length spread sets most
of their mismatch, so each pull-up is drawn as two devices (0.51 ps). Moving the delay onto a slow
inner node made the pair worse, because the long first NMOS carries the same relative spread and loads
the line. The adopted cell has 30 devices (28 before). Its figures at tt (code 8) and at ss/85 C
(code 10), in ps (schematic):

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - ss/85 C
     - budget at ss/85 C (tt)
   * - stage pair
     - 0.90 (first inverters 0.55, pull-ups 0.51)
     - 1.08 (0.67, 0.61)
     - 0.7 (0.6)
   * - tap path
     - 1.22 (first tap inverter 0.85, second 0.67, pull-ups 0.21)
     - 1.50 (1.05, 0.82, 0.27)
     - 0.4 (0.35)
   * - arbiter
     - 0.65
     - 0.80
     - 0.4 (0.35)
   * - fast / slow stage, tap delay
     - 89.2 / 97.5, 94.3
     - 110.4 / 118.2, 116.8
     -

The group shares of the stage pair add up to about 72% of its variance at both points, and the cause of
the rest was not found. A 90 ps stage needs about 0.45% of drive matching on each device that sets
its delay, and the first inverter (its threshold against a 70 ps line edge) and the pull-ups' fixed
length spread still give about 0.5 ps each. The tap path would need about 4 um^2 of gate on each
line node to reach 0.35 ps, which slows the line in turn. All three terms stay over their budgets
after these attempts and are listed as cell_mismatch with these figures. The charge drawn from the rail
while the array converts rose from 2.5 to 6.1 pC at tt (array bench).

Edge-capture pair mismatch
--------------------------

The edge-capture bench (`make capture-mismatch`, benches/capture_mismatch.py) drives two edge captures
from one 100 ps edge through 50 ohm each, each loading a line-start cell as in the array, and takes the
sigma of their output-arrival difference over 64 pairs, with each device's share from mm_ok = 0 on
the rest. It also checks the function: a 200 ps pulse held, clear dominant, reset with the input still
high, and an output edge that matches the line-start cell's own stage.

The first edge capture gave 3.21 ps at tt. The set NAND's 2u/0.13u pull-up gave 2.64 ps of it,
because it turned on slowly from the receiver's edge; the receiver NMOS gave 1.15 ps, the hold NAND's
lower NMOS 1.07 ps and the driver 0.78 ps. The four-gate path is now two gates: a receiver that is
also the latch (setb = NOT(clearb AND (in OR out)), with the clear switch in its stack), then the
driver.

- The first two-gate version still had a 0.78 ps driver share. setb fell in 42 ps, so one 7.2u/0.25u
  pull-up took about 60 ps to turn on. Three receiver NMOS of 6u/0.25u and four separately drawn
  driver PMOS of 3.2u/0.3u fixed it.
- A driver at L = 0.5 um slowed the output edge to 71 ps against 45 ps for a line stage, so L stays at
  0.3 um.
- Four driver devices at full width gave a 35 ps edge, sharper than a line stage's, so the total width
  is set for the same 20 to 80% rise as the line-start cell's stage into the same load (63.4 against 64.2 ps
  at tt). It must be set again whenever the line stage changes.
- A 0.5u clear-inverter PMOS left clearb still settling at the first edge, so it is 1u.

The pair now gives 0.43 ps at tt and 0.53 ps at ss/85 C (`signoff sim signoff/agrvernier.toml
capture_mismatch --corner tt` and `--corner slow --at temp=85`, schematic), with 15 devices as before.
The ss/85 C run used an earlier reset check, which read the output 1.9 ns after clear rose, found it
still falling (0.46 V) and made the bench exit 1; its sigma was printed, but the bench was not run again
there after the check moved to 4 ns. The function deck alone gives a 2.74 ns reset at ss/85 C.
A sigma from 64 pairs carries about 9%, and another device order gave 0.48 to 0.53 ps. The capture
alone now holds a 60 ps pulse at tt, slow, ss/85 C, fast and ff/-40 C. Its output takes 1.7 to 2.7 ns
to clear after clear rises with the input still high, well inside the 20 ns clear pulse.

T1 centring
-----------

With the new cell and edge capture, T1 came out 3.4 ps above one step at tt (12.50 ps against a step
of 9.11 ps at code 7, 1.37 LSB), 3.9 ps at slow and 2.9 ps at fast, about 4% of a stage at each. An
NMOS gate on the stop line ahead of cell 1 (xskew in spice/vernier_array.spice) slows that line by as
much and tracks the corner, because it loads a line stage. At 2u/0.25u the array bench put T1 at 0.98,
1.00 and 0.95 LSB at tt, slow and fast (1u gave 10.69 ps at tt, 2u 8.91 ps), but in the channel T1 sat
about 0.1 LSB higher, so the load is now 2.4u/0.25u (End-point INL below). The array bench
(`make array-corners`, schematic, code 7 at every corner) then gives T1 of 8.20, 11.51 and 4.51 ps
against steps of 9.12, 12.32 and 5.41 ps (0.90, 0.93 and 0.83 LSB), and the channel bench at tt gives
8.45 ps against 8.25 ps (1.02 LSB). Weakening the stop tap's second inverter to do the same pushed
T1 the wrong way, because the tap buffer couples back onto the line.

Array operating point with the larger cell
------------------------------------------

The array bench's operating point failed at slow with the larger cell ("timestep too small" in the
transient operating point). The bench now sets every cell's reset state with .nodeset (inner nodes,
buffers and NAND outputs at the rail, and the edge captures' setb and pull), as the channel's decks
do, and converges at every corner. The cell mismatch decks do the same.

Narrow stop pulses in the channel decks
---------------------------------------

A stop pulse narrower than the 100 ps rise put the fall's first corner before the rise's last one, so
the PWL's times did not increase (1.1 ns, then 1.06 ns for 60 ps), and the listed 60 ps case did not
drive the pulse that it named. The drive now cuts the two ramps where they meet, so the half-level
crossings are exactly the pulse width apart (a triangle peaking at 80% of vdd for 60 ps), and
tests/test_channel.py checks the widths at 60, 150 and 200 ps.

Start-up with the larger cell
-----------------------------

With the larger cell and the 182 pF rail the startup bench stopped at tt ("timestep too small" at
2.08 us, reported at the bias mirror's enable node), and with the soft start above at slow (3.37 us).
Saving every node up to that point showed the array's line nodes moving at about 20 V/us as the rail
passed 0.5 to 0.6 V: in weak inversion the wide pull-ups outleak the 0.3u reset devices, so the lines
come up in states that clear sets only once the rail passes the thresholds. At slow, a 1 fF load on the
enable node, a 10 ns maximum step, a 1e-10 gmin, a relative tolerance of 1e-3 and trapezoidal
integration all stopped at the same point. A 1 Gohm shunt on every node and a current tolerance of
1e-10 A with a charge tolerance of 1e-16 C both passed. The startup deck now sets the latter, which
adds no current to the circuit, and passes at tt, slow and fast with the fast start (startup 2.41 /
2.67 / 2.13 us, rail 1.001 / 0.992 / 1.006 V, startup_fbb 321.4 / 322.2 / 319.0 mV, schematic).

Crossings
---------

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, with benches/crossings.toml (`make crossings`, schematic): ss at 85 C and 1.08 V with the
passives at wcs, ff at -40 C and 1.32 V and ff at 85 C and 1.08 V with the passives at bcs, and 1.2 V at
27 C with rppd and cap_cmim at the corner opposite the transistors. Each figure is the worst over the
bench's loads or codes. The LDO and well-bias benches ran on the final LDO; the startup and cell-chain
benches on the final cell, edge capture and array. The edge capture's function (200 ps and 60 ps pulses
held, clear dominant, reset with the input high) was checked at ss/-40 C, ss/85 C, ff/85 C and
ff/-40 C with its own bench's function deck.

.. list-table::
   :header-rows: 1

   * - block
     - bench, figure
     - ss 85 C 1.08 V
     - ff -40 C 1.32 V
     - ff 85 C 1.08 V
     - ff 27 C, passives wcs
     - ss 27 C, passives bcs
     - limit
   * - ldo
     - ldo_ac, pm_deg
     - 78.8
     - 59.95
     - 78.9
     - 70.2
     - 70.3
     - at least 45 (design 55)
   * - ldo
     - ldo_ac, rail_v
     - 0.980 to 0.999
     - 0.996 to 1.004
     - 0.994 to 1.011
     - 0.997 to 1.009
     - 0.983 to 0.996
     - 0.975 to 1.025 (design)
   * - ldo
     - psrr, rejection_db
     - 33.9
     - 46.9
     - 30.2
     - 48.9
     - 37.3
     - at least 20 (design 26)
   * - ldo
     - reset_droop, error_100ns_pct
     - 0.54
     - 0.03
     - 0.43
     - 0.29
     - 0.26
     - at most 1 (design)
   * - dac_string, well_buffer
     - bias, fbb_low_mv / fbb_high_mv
     - 70.1 / 320.8
     - 63.9 / 320.4
     - 69.9 / 323.7
     - 66.2 / 321.7
     - 66.8 / 319.9
     - at least 50 / at most 350
   * - well_buffer
     - bias_ac, pm_deg
     - 89.9
     - 88.4
     - 89.9
     - 89.6
     - 88.7
     - at least 45
   * - whole channel (bias_mirror, level_shifter)
     - startup, settle_us
     - 3.64
     - 1.44
     - 2.18
     - 2.28
     - 2.58
     - at most 10
   * - whole channel
     - startup, rail_v
     - 0.995
     - 1.002
     - 1.003
     - 1.006
     - 0.993
     - 0.97 to 1.03
   * - whole channel
     - startup, fbb_peak_mv
     - 319.8
     - 321.4
     - 321.2
     - 321.6
     - 320.0
     - at most 350
   * - whole channel
     - startup, rail_step_move_mv
     - 1.64
     - 0.41
     - 1.63
     - 0.71
     - 1.11
     - under 10 (design)
   * - vernier_cell
     - cell_chain, step at codes 0 / 7 / 15 (ps)
     - 17.25 / 10.56 / 3.13
     - 11.35 / 6.99 / 2.10
     - 9.79 / 5.28 / 0.18
     - 10.97 / 6.44 / 1.34
     - 18.17 / 11.50 / 4.11
     - 8 ps reached between codes 0 and 15

Every block works at every crossing and every row holds. Two design aims miss there and stay listed:
the follower's error is -5.4 mV at ss/85 C and 6.0 mV at ff/-40 C against 4 mV (follower_error), and
the pass device is out of saturation at ss/85 C, 1.08 V (ldo_rejection_target). At ff/85 C the step
reaches 8 ps near code 3, and code 15 gives only 0.18 ps, so the trim has codes to spare at both ends.

End-point INL with no mismatch
------------------------------

The sweep bench prints the end-point INL of its bracketed thresholds (inl_lsb, with T0 = 0 and
LSB = T16/16), the mean that mismatch adds to. The 0.1 LSB that the mismatch budget holds at every
corner took three attempts. With the 2u T1 centring load, the clean-clone CI of 11dc2c1 (schematic)
gave 0.126, 0.150 and 0.119 LSB at tt, slow and fast. At slow the INL ran 0.085 at T1, 0.15 at T6 and
fell to 0.05 at T15, so T1's offset and the droop's bow each gave about half of it. At tt and fast T1
sat about 0.12 LSB high in the channel, against 0.98 and 0.95 LSB on the array bench, because the
arbiters and the rail's droop within a conversion add to what the array bench's launch sees.

- First attempt: the rail grown to 182 pF. The droop within a conversion fell to 32 mV at tt from 41 mV,
  with 2.4 times the lines' charge, and the bow with it, but not below 0.1 LSB.
- Second attempt: the T1 centring load (2u/0.25u), which took T1 from 1.37 LSB to the figures above.
- Third attempt, adopted: a 2.4u/0.25u centring load, which moves T1 down by about 0.1 LSB at every
  corner and leaves the bow as it was.

With the 2.4u load the sweep gives (`signoff sim signoff/agrvernier.toml sweep --corner C` at tt, slow and
fast, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - bias code
     - LSB (ps)
     - T1 (ps)
     - largest end-point INL (LSB)
     - at threshold
     - DNL (LSB)
   * - tt
     - 8
     - 8.26
     - 8.64
     - 0.053
     - 6
     - 0.047
   * - slow
     - 12
     - 7.76
     - 7.68
     - 0.086
     - 6
     - 0.042
   * - fast
     - 3
     - 7.97
     - 8.33
     - 0.057
     - 7
     - 0.045

Every corner is now within 0.1 LSB. What is left at slow is mostly the droop's bow, which peaks near
threshold 6.

CI cost with the matched cell
-----------------------------

The clean-clone CI of 11dc2c1 (`bash .ci/run`, eight cores, empty HOME) passed (SIGNOFF OPEN, 16 of 22
row items met, faults 1 of 1) in 24.9 minutes of wall time and 179.1 CPU-minutes (user time), against
28.3 minutes and 178.0 CPU-minutes for c95b751 on the first cell. The cell has 30 devices against 28
and about twice the gate area, and each conversion bench's CPU (cpu_s), in CPU-minutes, moved little:

.. list-table::
   :header-rows: 1

   * - bench
     - CI at c95b751
     - CI at 11dc2c1
   * - channel
     - 69.8
     - 66.9 (tt 10.0, slow 11.8, fast 8.4, samples 7.2 to 7.5)
   * - trim
     - 5.2
     - 5.6
   * - sweep
     - 43.8
     - 44.2 (tt 14.6, slow 16.9, fast 12.6)
   * - supply_step
     - 53.3
     - 54.7 (tt 17.9, slow 21.3, fast 15.5)

The wall time meets the 30 minutes that CI aims at; the CPU stays about 29 minutes over the 150
(ci_budget in signoff/pending).

Array layout, first cut
-----------------------

layout/vernier_array.tcl (`make layout`, Magic in batch) draws the cell once from the kit's device
generators and places, in both cuts, xlead1, a 2 um crossing where the two lines swap tracks, xlead2, the skew load,
cells 1 to 16 and xend in one row. Each cell is one column per transistor at a 1.2 um pitch: NMOS
below, vddl PMOS above, and the slow stage's PMOS in an nwell strip that runs the whole row between
them. Along the row the columns go fast stage, slow stage, fast tap, arbiter half B, then the mirror
image of the tap and arbiter for the slow side, so the two lines alternate. Every schematic device is
its own ng=1 device with no shared diffusion. `make devices` compares the extracted netlist with the
schematic model by model (agrvernier/devices.py): 267 NMOS and 304 PMOS on both sides, with equal
sizes. `signoff run signoff/vernier_array.toml` passes DRC (the kit's KLayout deck), LVS and extraction
on both cells. The cell is 19.7 x 33.0 um and the array 372 x 33 um (12,279 um2 as signoff counts it)
against about 2,500 um2 in the plan. With ng=1 and no shared diffusion the active area alone is about
2,200 um2, and the tall single-finger devices set the height.

Failures met on the way, with their fixes:

- `save build/layout/vernier_cell` renamed the cell after its path, so the array found no cell. The
  script now moves into build/layout and saves by name.
- `getcell` places a child's bounding box, not its origin, at the box, so the PMOS well overhang moved
  every cell 0.115 um. The array failed LVS and DRC (Act.b, M1.b, M3.b at the joins) while the cell
  passed. Cells are now placed with `getcell vernier_cell child 0 0 parent x 0`.
- A 0.13 um notch between a via1 pad and a via2 pad on a gate line (M2.b in Magic's rules). The tracks
  moved up 0.1 um.
- An n-tap that reached the cell edge left no well around it at a row end (NW.e). Taps stop 0.3 um short.
- The nwell strip and the vddl well 0.65 um apart pass Magic's NW.b, but the KLayout deck asks for 1.8 um
  between n-wells on different nets and grows a buried layer under any well wider than 3 um (NW.b1,
  NBL.c, NBL.d). The wells are 1.8 um apart, which made the cell 1.2 um taller.
- After the tracks were reordered, one drain line started above its device's via, which left an
  isolated pad (M2.d) and sout open in LVS. The line starts at the via again.
- The arbiter's nb and na first extracted at 13.36 and 12.72 fF. Mirroring the track order and running
  the drain lines of columns 9 and 12 their full length gave 13.91 and 13.89 fF.

The extraction (capacitance only) shows what the first cut costs. In cell 8 the fast line node f8
carries 18.5 fF of wiring (3.9 fF to vddl, 2.7 fF to the stage's own inner node fm, 2.1 fF straight to
the slow line s8, 1.3 fF to each neighbouring f node), s8 16.4 fF, fm 10.1 fF, sm 9.2 fF, nb and na 13.9
fF, and 1.9 fF couples cell 7's start_buffer to cell 8's fm. The schematic estimated 2 fF per line node
and 1 fF per arbiter node. The long metal-2 lines that cross the channel holding the nwell strip, every
gate line beside its own drain line, and the two line tracks side by side across every cell make most of
it. The step is the difference of two stage delays, so it grows with the load. On the array bench at code
7 (`signoff run signoff/vernier_array.toml --only spec`, extracted array):

.. list-table::
   :header-rows: 1

   * - corner
     - T1 schematic (ps)
     - step schematic (ps)
     - T1 extracted (ps)
     - step extracted (ps)
     - T1 extracted (LSB)
   * - tt
     - 8.20
     - 9.12
     - 23.69
     - 14.00
     - 1.69
   * - slow
     - 11.51
     - 12.32
     - 27.52
     - 17.76
     - 1.55
   * - fast
     - 4.51
     - 5.41
     - 18.94
     - 10.11
     - 1.87

The first cut missed the t1 row of signoff/vernier_array.toml (0.7 to 1.3 LSB) at every corner.

Array layout, second cut
------------------------

The second cut keeps every device and rule of the first and rearranges the rows. From the bottom: the
nwell strip with the slow stage's PMOS facing up, the lower channel with the vss rail, the NMOS row, the
upper channel and the vddl PMOS row facing down. The slow line is wired only in the lower channel and
the fast line only in the upper one, about 11.5 um apart, both on metal 5, so the two lines no longer
run side by side. Each channel is 1.3 to 1.75 um high against 9 um before. The slow stage's NMOS face
down into the lower channel, each inverter's gates meet in metal 1 across its channel, and the two output
PMOS of a stage share their gate through a poly bar. The buffers' and arbiter's inner nodes run in metal 3
over the vddl PMOS, half B in one row and its mirror half A in the next. The line-start crossing uses
right angles only, with a vss shield between the two leads. The cell is 17.9 x 31.7 um and the array
345 x 31.7 um (10,931 um2). DRC, LVS, extraction and the device count pass as before.

Extracted wiring in interior cell 8, total to all other nets:

.. list-table::
   :header-rows: 1

   * - node
     - first cut (fF)
     - second cut (fF)
   * - f8 (fast line)
     - 18.5
     - 5.79
   * - s8 (slow line)
     - 16.4
     - 5.35
   * - fm
     - 10.1
     - 3.67
   * - sm
     - 9.2
     - 3.44
   * - nb, na
     - 13.9, 13.9
     - 5.17, 5.31
   * - stop_tap, start_tap
     - 8.70, 8.69
     - 4.25, 4.38

The largest coupling between the two lines in an interior cell, neighbours included, is 0.04 fF (f to s),
and 0.17 fF between the two leads at their crossing. A stage's input couples to its output by 0.19 to
0.42 fF. About 1.7 fF of f8 (the drain-to-source metal 1 of M3 and M29) and 1.2 fF of fm and sm (the
10 um NMOS drains) belong to the kit's device cells and cannot be routed away. Half B's tracks sit one row
below half A's, so the arbiter's wiring is not an exact mirror (nb 5.17 fF against na 5.31 fF), and the
slow line climbs 4.5 um to its tap buffer's gate, so its vertical wire differs from the fast line's while
the totals agree within 8%. Among the layout's trial runs on the array bench at tt, the step followed
the slow line's wiring about twice as strongly as the fast line's, and cutting f or fm alone raised it.

On the array bench at code 7 (`signoff run signoff/vernier_array.toml`, extracted array):

.. list-table::
   :header-rows: 1

   * - corner
     - T1 schematic (ps)
     - step schematic (ps)
     - T1 extracted (ps)
     - step extracted (ps)
     - T1 extracted (LSB)
   * - tt
     - 8.20
     - 9.12
     - 7.62
     - 10.17
     - 0.75
   * - slow
     - 11.51
     - 12.32
     - 10.29
     - 13.14
     - 0.78
   * - fast
     - 4.51
     - 5.41
     - 4.57
     - 6.75
     - 0.68

Failures met on the way to the second cut, with their fixes:

- LVS shorted the arbiter's stack nodes to vss, because the series NMOS (M19, M23) had their source strip
  drawn to the rail. The device table now says which sources go to the rail.
- Gate vias of neighbouring columns 0.18 um apart (M2.b). Those columns moved 0.1 um apart.
- The 0.3 x 0.3 um pads of stacked drain vias were under the minimum area on the middle metals (M2.d,
  M3.d). They are 0.3 x 0.5 um.
- A crossing via came too close to xlead2's input via (M2.b, M3.b). The crossing vias moved.
- A lone gate-via pad on M30 and a short fin track piece (M2.d, M3.d). Each device now says whether it
  gets a gate via, and the track piece is 0.3 um tall.
- A notch between the skew device's via and cell 1's input track (M3.b). The skew region's track piece
  is wider.
- A metal 1 gate bridge 0.18 um from the vss rail (M1.e) and an implant hole near the rail's tap (pSD.l).
  The rail and the NMOS row moved up 0.05 um, and the bridge later became poly.
- The fast line's via2 0.03 um from the gate via pads in the shortened upper channel (M2.b). The gate
  lines there are 0.3 um wide.
- The M29 gate contact and the M3 gate via pad fell under the minimum area once their lines were gone
  (M1.d, M2.d). The pads are larger.
- A trial with the fast track over the NMOS row broke M4.b and raised f8 to 6.33 fF, so it was dropped.

The step at code 7 is 7 to 25% above the schematic's, because fm and sm carry 3.4 to 3.7 fF that the
schematic did not estimate. The t1 row is met at tt and slow and missed at fast (0.68 LSB against 0.7),
since the 2.4u centring load was sized on the schematic.

Channel on the extracted array
------------------------------

The channel, trim, sweep, supply_step, power and startup benches now simulate the extracted array
(vernier_array with its layout key in signoff/agrvernier.toml), and the cell's schematic has lost its
estimated wire loads. The extracted array is flat, so agrvernier/channel.py names a cell's inner node
xcell1_fm there and includes the schematic array only when the netlist does not bring the drawn one.

With the second cut and the 4.1u slow pull-ups, the trim at tt chose code 10 on the extracted array
(`signoff sim signoff/agrvernier.toml trim --corner tt`, step 9.38 ps at code 8), against the locked 7 or
8. The step at a fixed code falls as the body-biased pull-ups widen, so M11 and M30 were widened in the
schematic and the layout together:

.. list-table::
   :header-rows: 1

   * - M11, M30
     - step at code 8, tt (ps)
     - trim code at tt
   * - 4.1u
     - 9.38
     - 10
   * - 4.2u
     - 8.64
     - 9
   * - 4.3u
     - 8.07
     - 8

Configuration failures met on the way, with their fixes:

- LVS of the drawn cell failed because the cell's schematic held its four cparasitic wire loads, which
  signoff counts as ideal elements that cannot be drawn. The loads are gone from the schematic, since
  the extraction now gives the wiring.
- The array bench in signoff/vernier_array.toml stopped on an unknown edge_capture subcircuit, because
  that configuration lists only the drawn cells. It now includes the edge capture and level shifter
  netlists.
- signoff refused mag_path under a single [[cell]] and found no vernier_cell for the array's schematic
  once vernier_cell left the cell list. signoff/agrvernier.toml now gives the array its GDS and keeps
  vernier_cell listed.

At 4.3u the trim chooses code 11 at slow (8.31 ps) and code 3 at fast (7.95 ps), so every corner keeps
codes to spare. The 4.3u devices reach 0.05 um from the nwell strip's tie rail in metal 1 (M1.b in the
KLayout deck, 38 places), so the strip's top edge and every row above it moved up 0.2 um.

With 4.3u and the 2.4u centring load a whole `signoff run signoff/agrvernier.toml` on the extracted array
met every row that has a bench, but the channel's T1 was 6.33 ps against a step of 8.07 ps at tt (0.78
LSB), and the sweep's end-point INL was 0.19 LSB at tt, at threshold 1. The extracted line-start wiring
already loads the stop line, so the centring load is now 1.5u/0.25u. The sweep at tt then gives T1 of
7.87 ps against an LSB of 8.17 ps, DNL and end-point INL of 0.045 LSB (`signoff sim
signoff/agrvernier.toml sweep --corner tt`, extracted), and the array bench at code 7 gives T1 of 0.82,
0.85 and 0.78 LSB at tt, slow and fast (`signoff run signoff/vernier_array.toml`, extracted), which
meets the t1 row. The design runs on one cell (cell chain, crossings, cell and capture mismatch) simulate
the cell's schematic, which now carries no wire loads, and were not run again with 4.3u.

The layout fault (tests/faults/slow_pmos_in_rail_well.patch) draws one of the slow stage's two
body-biased pull-ups of every cell in the vddl well, and LVS catches it (faults in
`signoff run signoff/vernier_array.toml`).

CI on the extracted array
-------------------------

The clean-clone CI of 2f96c6c (`bash .ci/run`, eight cores, empty HOME), the first with every transistor
row on the extracted array, passed (agrvernier SIGNOFF OPEN with 16 of 22 row items met, vernier_array
SIGNOFF PASS) in 32.3 minutes of wall time and 230.7 CPU-minutes (user time), against 24.9 minutes and
179.1 CPU-minutes for 11dc2c1 on the schematic array. The extracted array has 1,812 wiring capacitors
beside its 571 devices, and a sweep at tt took 1,194 s of CPU against 950 s on the schematic array with
the same 42 runs (`signoff sim signoff/agrvernier.toml sweep --corner tt`, cpu_s). Neither the wall time
nor the CPU meets what CI aims at (ci_budget in signoff/pending).


Extracted against schematic
---------------------------

The array bench takes a bias code (`--at code=N`, code 7 by default), so the step and T1 were run at
codes 0, 7 and 15 on the extracted array (`signoff sim signoff/vernier_array.toml array --corner C --at
code=0,7,15`) and on the schematic array (the same with `--schematic`). The cell's schematic carries no
wire loads since the layout exists, so the difference is the extracted wiring (per line node in the
table of the second cut above).

.. list-table::
   :header-rows: 1

   * - corner, code
     - step, extracted (ps)
     - step, schematic (ps)
     - T1, extracted (LSB)
     - T1, schematic (LSB)
   * - tt, 0
     - 13.47
     - 11.91
     - 0.93
     - 1.08
   * - tt, 7
     - 8.77
     - 6.81
     - 0.82
     - 1.03
   * - tt, 15
     - 3.39
     - 0.93
     - 0.42
     - 0.48
   * - slow, 0
     - 16.98
     - 15.32
     - 0.93
     - 1.08
   * - slow, 7
     - 11.41
     - 9.37
     - 0.85
     - 1.03
   * - slow, 15
     - 5.21
     - 2.64
     - 0.55
     - 0.79
   * - fast, 0
     - 9.54
     - 8.06
     - 0.91
     - 1.07
   * - fast, 7
     - 5.65
     - 3.72
     - 0.78
     - 1.04
   * - fast, 15
     - 1.12
     - -1.17
     - -0.33
     - not defined

The wiring lengthens the step by 1.5 to 2.6 ps, more at high codes. Both lines carry about the same
wiring (5.8 and 5.4 fF on f8 and s8), but it delays the slow stage more, whose pull-ups are the weaker.
We did not split the rise with the code any further. The schematic array's step at fast and code 15 is negative, so it has no LSB. The trim keeps
codes to spare at every corner on the extracted array (code 8 at tt, 11 at slow and 3 at fast).

The cell chain (`signoff sim signoff/agrvernier.toml cell_chain --corner tt`) now simulates the
extracted cell alone, whose own wiring stays inside it. It gives 13.59, 8.80 and 3.44 ps at codes 0, 7
and 15 at tt, within 0.12 ps of the extracted array, so the wiring between cells adds little and a chain
of the drawn cell stands for the array.

The cell mismatch run (`make cell-mismatch`, 16 seeds, 192 stage pairs and tap paths and 256 arbiters at
each point) simulates the extracted cell too. Its devices are numbered in drawing order there, so
agrvernier/mismatch.py gives each extracted device the name of its schematic twin (the same model, gate,
drain and source, bulk, width and length) before the device groups are read, and fails on a device with
no twin. One sigma at the trimmed code:

.. list-table::
   :header-rows: 1

   * - point
     - stage pair (ps)
     - tap path (ps)
     - arbiter (ps)
   * - tt, code 8, extracted cell
     - 0.74
     - 0.96
     - 0.63
   * - ss/85 C, code 10, extracted cell
     - 0.90
     - 1.17
     - 0.78
   * - budget at ss/85 C
     - 0.7
     - 0.4
     - 0.4
   * - tt, cell schematic with estimated wire loads and 4.1u pull-ups
     - 0.90
     - 1.22
     - 0.65
   * - ss/85 C, the same schematic
     - 1.08
     - 1.50
     - 0.80

The extracted cell's sigma are 10 to 20% below those of the earlier schematic, which had larger
estimated wire loads on the line nodes and narrower slow pull-ups. None of the three meets its budget
(cell_mismatch in signoff/pending).

One full-scale launch of the whole channel at tt and code 8 (the launch deck of the trim run, run again
alone with `ngspice -b` on one thread) takes 39.7 s of CPU on the extracted array against 30.8 s on the
schematic array, 29% more.

*CI cost, third attempt: the trim search.* The trim had bisected the 16 codes with a launch at each
probe, four to five probes a corner, and the channel, sweep, supply_step, trim, model and power benches
each trim for themselves. agrvernier/trim.py now starts at code 8 and moves along a straight line, with
the expected 0.65 ps a code for the first move and the measured slope after that, and keeps the same
answer as the bisection (the nearest of the first code at or below 8 ps and the one below it, a tie going
to the lower). At tt on the extracted array it probes codes 8 and 7 and stops (`signoff sim
signoff/agrvernier.toml trim --corner tt`, 5 ngspice runs, 71 s of CPU).

*Array node names under `--schematic`.* agrvernier/channel.py named a cell's inner nodes as in the flat
extracted array whenever the array was listed with a layout, so a `--schematic` run, which simulates
the array's hierarchical schematic, failed on its first measure. The flat names are now used only when
the array's subcircuit holds no vernier_cell instance.

Model of errors and noise
-------------------------

agrvernier/model.py places the threshold of cell k at

    T(k) = offset + sum over i = 1..k of (slow(i) - fast(i)) + tap(k) + arbiter(k)

where slow(i) and fast(i) are stage i's delays on the rail of their own moment:

    slow(i) = slow + a_slow * (dV - r * (i - 1/2) * slow)
    fast(i) = fast + a_fast * (dV - r * (k * step + (i - 1/2) * fast))

with a the stage delay's slope against the rail, dV the rail's fall before the start edge reaches
cell 1 (plus any supply move), and r the rail's fall rate while the edges run. At threshold k the stop
edge enters cell 1 about k steps after the start edge, so its stages run on a lower rail. A code is the
number of thresholds an interval passes. Mismatch adds to each threshold the input offset (one draw for
all cells), the sum of k stage-pair draws, and one tap and one arbiter draw of cell k, each from its own
sigma and a fixed seed (2,000 arrays). The single-shot time error adds every stage's jitter in quadrature
along both lines, the line-start cells' stages included, up to cell 16.

The model bench (benches/model.py) takes every parameter from block runs at its own corner, on the rail
and well bias that the channel starts a conversion from (one launch of the channel at the trimmed code):

- stage delays, offset and tap paths from the drawn array behind the two edge captures, both pins
  edging together on a flat rail (agrvernier/blocks.py);
- the slope against the rail from a chain of eight drawn cells at the rail and 20 mV below it, with the
  forward bias held, because the n-well follows the rail within a conversion (2.4 mV of bias lost in
  27 mV of droop in the model bench's zero-interval launch at tt, run again alone with the rail and
  n-well probed every 0.2 ns);
- the step one code either side from the same chain, as a difference;
- the arbiter's offset as the stop tap's lag behind the start tap where one arbiter balances;
- the rail's fall before cell 1 and its rate from cell 1's start tap to cell 16's stop tap, from the
  channel's full-scale launch;
- each stage's jitter from .noise (agrvernier/noise.py): each inverter of a stage biased at its own
  half-rail point, its output noise integrated from 1 kHz to 2 THz and divided by the slew at the
  half-rail crossing of a transient, the two inverters added in quadrature. ngspice's devices are
  silent in a transient, so the figure is an estimate. Flicker noise makes most of the integral, so the
  low end of the band sets it (3.0 to 3.2 mV an inverter from 1 Hz, 2.5 mV from 1 kHz).

The transistors' codes come from the same bench's channel: the thresholds from a launch at zero and one
at full scale, and a conversion at each of the 16 code centres, each of which confirms the threshold on
either side of it.

Parameters (`signoff sim signoff/agrvernier.toml model --corner C`, extracted array and cell):

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
   * - trim code (channel, model)
     - 8, 8
     - 11, 11
     - 3, 3
   * - rail at the start (V), forward bias (V)
     - 1.0008, 0.2022
     - 0.9915, 0.2549
     - 1.0055, 0.1133
   * - fast stage, slow stage (ps)
     - 77.51, 85.50
     - 85.55, 93.82
     - 69.88, 77.69
   * - offset, tap path, arbiter (ps)
     - -12.61, 12.43, 0.40
     - -15.99, 15.71, 0.41
     - -8.78, 8.67, 0.36
   * - slope against the rail, fast and slow (ps/V)
     - -160.5, -173.5
     - -222.9, -233.9
     - -116.1, -130.2
   * - rail fall before cell 1 (mV), rate (mV/ns)
     - 4.2, 16.8
     - 3.7, 13.0
     - 4.7, 21.9
   * - step one code below, at, above (ps)
     - 8.66, 7.99, 7.33
     - 9.07, 8.27, 7.48
     - 8.36, 7.81, 7.26
   * - stage jitter, fast and slow (ps rms)
     - 0.20, 0.31
     - 0.22, 0.31
     - 0.18, 0.31
   * - model against launch thresholds (ps)
     - +0.65 to +1.37
     - +0.87 to +1.21
     - +0.09 to +1.26
   * - agreement (LSB), jitter (LSB rms)
     - 0, 0.196
     - 0, 0.197
     - 0, 0.190

At tt the model's thresholds against the launch's, in ps: 8.25/7.47, 16.30/15.55, 24.33/23.65,
32.37/31.72, 40.40/39.74, 48.43/47.72, 56.46/55.66, 64.49/63.53, 72.51/71.39, 80.53/79.31,
88.54/87.25, 96.56/95.21, 104.57/103.20, 112.57/111.25, 120.58/119.30 and 128.58/127.27. The
launch leaves out the arbiter's 0.40 ps, which the conversions include. Beyond it the model sits 0.3 ps
high at the low codes and about 1 ps at the upper ones, 0.12 LSB at most. We did not trace that
residue further.

Attempts at the agreement row:

- First attempt: offset, stage delays and tap path from the chain of eight cells, droop rate from the
  start pin to cell 16. The model's thresholds sat 2.6 ps high at T1 and 4.6 ps at T16, and codes 12 to
  15 came out one low at tt (agreement 1 LSB). A chain of cells lacks the array's line-start wiring,
  which loads the stop line ahead of cell 1 (1.7 ps of T1 with the rail held), and the rail had
  already fallen 4 mV when the start edge reached cell 1.
- Second attempt, adopted: the array's own run for offset, stage delays and taps, and the rail's fall
  split into the part before cell 1 and a rate after it. Agreement 0 LSB at every corner.

Failures met on the way:

- .noise with the whole stage biased from its input read 71 mV rms at fout (4.8 ps a fast stage), because
  the first inverter's noise took the second's full DC gain, which an edge passing in tens of
  picoseconds never sees. Each inverter is now biased on its own.
- At slow the DC sweep of the fast stage's second inverter stopped with timestep too small where the
  arbiter behind it flips. A 1 Tohm shunt on every node (rshunt) carries it through.
- ngspice's control-block meas takes no deriv(); the slew is a vector made with let first.

CPU of the model bench, one thread: 669, 726 and 471 s at tt, slow and fast, 31 CPU-minutes in all
against 12 in the plan. The 16 conversions and the channel's trim take about three quarters of it.

INL over the model's mismatch set
---------------------------------

The model_mc bench (benches/model_mc.py) runs once for each signoff sample, whose seed draws the
mismatch of its block runs (agrvernier/sigmas.py):

- stage pairs and tap paths from nine chains of eight drawn cells side by side, each on its own rail,
  with the sigma pooled about each position's mean (72 cells);
- arbiter offsets from 64 arbiters, each loaded by a copy of the cell with mismatch off, bisected
  together in one session about the nominal balance;
- the input offset from 64 input paths (two edge captures, the two line-start cells, the centring
  load and one cell), each on its own rail.

The bias code comes from chains on an ideal rail, the rail, well bias and droop from one launch of the
nominal channel at that code, and the nominal parameters from the same block runs as the model bench.
2,000 model arrays (seed 2024) then give each code's end-point INL, with T0 = 0 and LSB = T16/16, and
the row takes the largest |mean| + 3 sigma.

Figures of the clean-clone CI of b26bc2d (model_mc, three samples at each corner, extracted cell):

.. list-table::
   :header-rows: 1

   * - corner
     - pair (ps)
     - tap path (ps)
     - arbiter (ps)
     - input offset (ps)
     - INL, no mismatch (LSB)
     - INL at 3 sigma (LSB)
   * - tt
     - 0.66 to 0.80
     - 1.00 to 1.14
     - 0.57 to 0.62
     - 1.02 to 1.16
     - 0.027 to 0.028
     - 0.75 to 0.87
   * - slow
     - 0.69 to 0.81
     - 1.09 to 1.27
     - 0.57 to 0.61
     - 1.14 to 1.29
     - 0.047 to 0.049
     - 0.80 to 0.92
   * - fast
     - 0.63 to 0.79
     - 0.95 to 1.04
     - 0.56 to 0.62
     - 0.99 to 1.08
     - 0.021 to 0.024
     - 0.70 to 0.82

The worst code is threshold 7 in every sample, where the accumulated stage pairs and the tap path
weigh most.

Failures met on the way:

- One long chain of 66 cells is not a set of equal cells: its tap path falls from 12.9 to 11.0 ps as the
  start edge's lag grows, and its pairs shrink once the stop edge has left the chain, which would have
  added about 15% to the tap sigma. Nine short chains side by side, pooled about each position's mean,
  need no nominal run.
- The arbiters' q is not settled at a short read time: moving the read from 0.8 to 1.4 ns moved the
  nominal balance by 0.7 ps. The latch split nb - na is read at 0.5 ns, where it is straight in the
  delay, and the balance is interpolated within the last step of a three-halving search.
- With no nodesets a chain's operating point diverged, and with nodesets on every node the input-path
  deck's took 42 s in place of 2 s. Only the latch nodes get nodesets now.
- At slow (ss, -40 C, 1.08 V) the input offset's sigma first came out at 3.9 to 4.1 ps and the INL at
  1.47 to 1.59 LSB. The input-path deck raised the pin edge 0.2 ns after clear had fallen, and at that
  corner the edge captures had not settled from reset (with mismatch on the captures alone the offset
  gave 3.95 ps, on the cells alone 1.19 ps). With the edge 0.4 ns after clear, as in the channel's
  conversions, the same sample gives 1.29 ps, and the three samples 0.80 to 0.92 LSB. The capture bench, whose edge comes 0.7 ns after clear,
  gives 0.41 ps a capture pair at that corner. The timing rule is in the README.

CI with the model
-----------------

The clean-clone CI of b26bc2d (`bash .ci/run`, eight cores, empty HOME) passed (agrvernier SIGNOFF OPEN
with 18 of 22 row items met and only the logic rows open, faults 2 of 2, vernier_array SIGNOFF PASS)
in 59.4 minutes of wall time and 379.8 CPU-minutes (user time), against 40.3 minutes and 279 for
974ead8. The command benches' own CPU (cpu_s), in CPU-minutes: channel 83.0, supply_step 73.7, sweep
56.7, model_mc 56.5, model 34.1 and trim 6.0. The model's two benches take 90.6 against the plan's 30,
and the inl fault, which reruns model_mc's nine runs, took most of the 14.5 minutes of the faults
check. The trim bench took 6.0 CPU-minutes with the straight-line search. Neither the wall time nor
the CPU meets what CI aims at (ci_budget in signoff/pending).

Matching at the hot slow crossing
---------------------------------

model_mc at the slow corner's process and supply at 85 C (`signoff sim signoff/agrvernier.toml model_mc
--corner slow --at temp=85 --samples 3`, CI's seeds, extracted 30-device cell) gave 1.106, 1.051 and
0.950 LSB against the 1 LSB of the inl row. That point lies inside the specification's ranges, so it is
now a row of its own (inl_hot). The stages are longest there for the same 8 ps step, and every sigma in
ps grows with them.

*Budget from the whole variance.* We ran the cell mismatch bench on the extracted 30-device cell with
each group's share (`make cell-mismatch` at tt and ss/85 C, lines only, the arbiter figures are from the
earlier run above). A share is the sigma with mm_ok = 0 on every device outside the group.

.. list-table::
   :header-rows: 1

   * - group (30-device cell)
     - stage pair, tt
     - stage pair, ss/85 C
     - tap path, tt
     - tap path, ss/85 C
   * - whole cell
     - 0.739
     - 0.897
     - 0.955
     - 1.171
   * - first NMOS (M2, M10)
     - 0.463
     - 0.572
     -
     -
   * - pull-ups (two of each line)
     - 0.517
     - 0.618
     - 0.198
     - 0.254
   * - tap first NMOS and its 0.5u PMOS
     - 0.095
     - 0.107
     - 0.721
     - 0.888
   * - tap PMOS and its 0.5u NMOS
     -
     -
     - 0.662
     - 0.808

Figures in ps, 1 sigma, 16 seeds (192 pairs and taps a figure, about 5% sampling error). The shares of
the pair add up to about 90% of its variance and those of the tap to 105 to 111%.

Each group splits into a part that a split averages and a part that it does not. The kit draws a fixed
2 nm on L and 4 nm on W for each instance, about 0.8% of drive at L = 0.25 um whatever the width, and a
threshold sigma of 3.9 mV um (NMOS) or 2.2 mV um (PMOS) over the root of the gate area, which separately
drawn instances share out with their area and so do not average. Two scratch runs told the parts
apart at ss/85 C (old extraction with the new devices patched in, 1.5 to 2 fF of estimated extra wiring
on each line node):

- Splitting the tap devices and the pull-ups into three each at the same total width (40 devices) left
  the tap's first NMOS at 0.998 ps, no better than 0.888. That part is the threshold of the first gate
  against the line's edge (about 3.2 mV over an edge of about 4.5 mV/ps at ss/85 C). The tap PMOS fell
  from 0.808 to 0.543 ps and the pull-ups from 0.618 to 0.550, as the root of the instance count
  predicts for a length term. The pair came to 0.817 ps and the tap to 1.146.
- The area part scales as one over the root of the area only if the line's edge keeps its slope, so
  every device that loads or drives a line node grew by 1.5 together: first NMOS two of 7.5u, pull-ups
  three of 9u and three of 4.3u, tap first NMOS three of 3u. The tap's first NMOS fell to 0.739 ps and
  the first NMOS to 0.479, close to 1/sqrt(1.5) of their old figures. The pair came to 0.737 ps and the
  tap to 0.880.

The budget we hold at ss/85 C is 0.74 ps a stage pair, 0.85 a tap path, 0.5 an arbiter and 1.0 of
input offset, which the model's own code puts at about 0.74 LSB (agrvernier/model.py on those sigma
with a 7.85 ps step and no droop, the 2,000 arrays of seed 2024; DA1's worst sigma give 1.07 LSB there). The line devices' growth costs no CPU, but it raises the
charge the lines draw while they run by about half.

*Adopted cell.* 42 devices (30 before, 12 added): first NMOS two of 7.5u, pull-ups three of 9u (fast)
and three of 4.3u (slow), tap first NMOS three of 3u, tap PMOS three of 4u, arbiter input NMOS 8u and
input PMOS 0.5u. The arbiter sizes come from a scratch search on the model's own arbiter measurement
(agrvernier/sigmas.py, 128 arbiters, seeds 1 and 2, rail and well fixed at each point): with the input
NMOS at 9u and the input PMOS at 0.5u the sigma fell from 0.725 to 0.571 ps at ss/85 C and from 0.600 to
0.481 ps at tt, the tap got about 2 ps faster and the resolution time stayed under 1 ns. Wider cross
NMOS made it worse (10u/0.5u gave 0.99 ps), because na and nb carry more charge in the race, and a
0.5u cross PMOS gave 0.57 ps but 2.1 ns of resolution. The layout's rows take 8u at most, so the
input NMOS is 8u. The shares of the old arbiter's 0.738 ps were 0.47 from the input NMOS, 0.42 from
the cross NMOS, 0.17 from the input PMOS and 0.05 from the cross PMOS.

On the drawn 42-device cell (`make cell-mismatch`, extracted):

.. list-table::
   :header-rows: 1

   * - term (1 sigma, ps)
     - tt, 30 devices
     - tt, 42 devices
     - ss/85 C, 30 devices
     - ss/85 C, 42 devices
     - budget at ss/85 C
   * - stage pair
     - 0.739
     - 0.575
     - 0.897
     - 0.693
     - 0.74
   * - of it, first NMOS
     - 0.463
     - 0.395
     - 0.572
     - 0.483
     -
   * - of it, pull-ups
     - 0.517
     - 0.382
     - 0.618
     - 0.456
     -
   * - tap path
     - 0.955
     - 0.702
     - 1.171
     - 0.854
     - 0.85
   * - of it, tap first NMOS
     - 0.721
     - 0.581
     - 0.888
     - 0.703
     -
   * - of it, tap PMOS
     - 0.662
     - 0.381
     - 0.808
     - 0.465
     -
   * - arbiter
     - 0.63
     - 0.528
     - 0.78
     - 0.650
     - 0.5

The 30-device arbiter figures are from the earlier run of this bench (above); the others were run
today. The trimmed code was 7 at tt and 9 at ss/85 C on the 42-device cell (8 and 10 before). The
stage pair meets its budget at ss/85 C and the tap path sits at it (0.854 against 0.85 ps). The arbiter reads 0.65 ps here against 0.49
to 0.58 ps in model_mc's own arbiter run, because this bench bisects each arbiter on its own tap's
edges at 1.4 ns and model_mc reads the latch split at 0.5 ns. The planned 0.4 ps a tap path is out of
reach without a larger change, because the first gate's threshold against the line's edge alone gives
0.70 ps at ss/85 C (cell_mismatch in signoff/pending).

With the 4.25u slow pull-ups that the drawn core needed (`make cell-mismatch` rerun on the extracted
cell, trimmed codes 7 at tt and 9 at ss/85 C, steps 8.18 and 8.02 ps), a stage pair gives 0.609 and
0.734 ps, a tap path 0.669 and 0.821 ps and an arbiter 0.527 and 0.650 ps at tt and ss/85 C. At ss/85 C
the pull-ups' share of a pair rose from 0.456 to 0.489 ps and the first NMOS's from 0.483 to 0.485 ps,
so the stage pair now sits at 0.734 ps against the 0.74 ps held there (the plan's 0.7), while the tap
path came down by 0.03 ps.


*Step and trim.* The trim at tt lands on code 7 (step 7.74 ps, codes 6, 7 and 8 at 8.43, 7.72 and
7.01 ps, `signoff sim signoff/agrvernier.toml trim --corner tt`, extracted array), so the slow pull-ups
stay at 4.3u. The wider devices carry their own wiring in a smaller proportion, which shortened the
step at a fixed code by about 1 ps and moved the code from 8 to 7. The cell chain (`make cell-chain`,
extracted cell) still reaches 8 +/- 0.5 ps at every point:

.. list-table::
   :header-rows: 1

   * - point
     - code 0 (ps)
     - code 7 (ps)
     - code 15 (ps)
     - gain (ps a code)
   * - tt
     - 12.52
     - 7.80
     - 2.53
     - 0.67
   * - ss, -40 C
     - 15.77
     - 10.28
     - 4.19
     - 0.77
   * - ss, 85 C
     - 14.95
     - 9.21
     - 2.79
     - 0.81
   * - ff, -40 C
     - 9.84
     - 6.14
     - 1.87
     - 0.53
   * - ff, 85 C
     - 8.75
     - 4.84
     - 0.42
     - 0.55

*T1.* With the wider line devices T1 fell to 0.79, 0.84 and 0.71 LSB at tt, slow and fast on the array
bench (1.5u centring load), and a 2.25u load took it further down (0.69 LSB at tt), so the load now
pulls the wrong way. The centring load is 0.3u, which gives 0.94 and 0.93 LSB at tt and fast (array
bench, code 7, extracted).

*Edge captures.* The line-start cell's first NMOS grew from 10u to 15u, so the captures' drivers grew
from four of 3.2u to four of 5u to give the same 20 to 80% rise as a line stage into that load (57.1
against 56.3 ps at tt, capture bench function deck; 3.2u gave 80.9 ps).

*Layout.* Each split group is drawn as a stack of ng=1 devices on diffusions of their own, one above
the other and moving away from the channel, with one gate poly line and the sources and drains joined in
metal 1, so the cell keeps its 17.9 um length and each line node gains little wiring. The slow
pull-ups sit side by side in the nwell strip. The first NMOS pairs set the NMOS row's height, and the
taller PMOS row needed a second well tie. The cell is 17.9 x 46.1 um and the array 345.3 x 46.1 um
(15,911 um2). `make devices` finds 381 NMOS and 418 PMOS on both sides. A first cut with the split
devices in more columns made a 22.6 um cell and put 1.3 to 1.5 fF more on each line node; the stacks
add 1.2 fF on fout and 0.8 fF on sout (cell alone, 6.20 and 4.72 fF against 4.96 and 3.95 fF for the
40-device cell).

*Input paths' recovery from clear.* `make input-recovery` (benches/input_recovery.py) sweeps the
time from clear's fall to the pin edge, 64 input paths of seed 1 a point, at the trimmed code with the
launch's rail and well bias:

.. list-table::
   :header-rows: 1

   * - clear to pin (ns)
     - slow (ps)
     - ss/85 C (ps)
   * - 0.2
     - 4.104
     - 2.635
   * - 0.4
     - 0.800
     - 0.972
   * - 0.7
     - 0.813
     - 1.002
   * - 1.0
     - 0.820
     - 1.006
   * - 2.0 (settled)
     - 0.820
     - 1.008

From 0.4 ns on, the sigma stays within 5% of its settled value at both points (2.4% and 3.6%), so the
pin rule stays at 0.4 ns, and the benches already run at it. The trim gave code 10 at slow and 8 at
ss/85 C. The mean offset moves by at most 0.35 ps over the sweep. On the 30-device cell the same sweep
gave 1.236 and 1.415 ps settled, also within 5% from 0.4 ns. There, mismatch on the two captures alone
gave 0.775 ps at ss/85 C and on the line-start cells and cell 1 alone 1.392 ps (`--shares 0.4`), so the
line-start cells set the input offset and no change to the captures could bring it near 1.0 ps. The
input-path deck first failed its operating point at ss/85 C with the 42-device cell in one sample,
and now sets both latch nodes of every cell, as the chain decks do.

*CPU.* One full-scale launch of the whole channel at tt and code 8 (the trim's launch deck, run
again alone with `ngspice -b` on one thread, both on this machine within the same hour) takes 32.6 s of
CPU with the 42-device cell (928 devices in the deck) against 28.8 s with the 30-device cell (700).

*Crossings.* The trim at the slow corner's process and supply at 85 C gives code 8 and 8.33 ps, and at
the fast corner's at -40 C code 3 and 8.16 ps (`signoff sim signoff/agrvernier.toml trim --corner slow
--at temp=85` and `--corner fast --at temp=-40`, extracted array). The inl row at the first of these is
inl_hot in CI. On the 42-device cell, runs at both crossings started at
nice 19 beside the clean-clone CI of 5104d3b, one thread each, and signoff stopped each run of sweep,
supply_step and channel at its 120-minute time-out, so those rows have no figure there: the channel
gave the right code at all 16 code centres at ss/85 C (code 8) and at codes 0 to 14 at ff/-40 C
(code 3) before it stopped, and supply_step's regulated error was 0.082 LSB at ss/85 C. model_mc at
ff/-40 C finished: 0.48, 0.53 and 0.51 LSB (three samples, sigma 0.46 a pair, 0.48 a tap path, 0.45
an arbiter and 0.61 of input offset in the first). The sweep, supply_step and channel rows at the
crossings stay listed (crossings_42 in signoff/pending).

*Faults.* The arbiter's planted width fault (M19 at half its partner's width) no longer pushed inl past
1 LSB from the lower baseline: model_mc at tt gave 0.78 and 0.71 LSB with it (two samples, nominal INL
0.26 LSB). At a quarter of its partner's width (tests/faults/arbiter_quarter_width.patch) one sample
at tt gave 1.36 LSB (nominal INL 0.75 LSB). The arbiter's stack-node strap now runs 1 um into the NMOS
row, so that it lands inside the faulted 2u device as well.


CI with the split cell
----------------------

*Icarus on PATH.* The first clean-clone CI of b96b548 was run with /usr/bin first on PATH, to put the
distribution's python3 first. That also put the distribution's Icarus 12 first, whose encoder file the
Icarus 13 runtime of ngspice's d_cosim refused ("VVP input file 12.0 can not be run with run time
version 13.0"), so every run of the channel bench failed and its rows gave no value. The Makefile now
stops the encoder's build on any iverilog other than version 13, and the check on the distribution's
python3 puts a folder that holds only a python3 link to /usr/bin/python3 first on PATH. The other
benches of that run gave the figures of the run below.

*Time.* The clean-clone CI of 5104d3b (`bash .ci/run`, eight cores, empty HOME, the distribution's
python3 first on PATH) met every built row of agrvernier (19 of 23 row items, the four logic rows
open) in 140.9 minutes of wall time and 845.6 CPU-minutes (user time), against 59.4 and 379.8 for
b26bc2d; the faults check took 39.8 minutes and vernier_array passed (SIGNOFF PASS). Seven crossing runs (crossings, above) shared the machine at nice 19 and took
idle cycles. The command benches' own CPU (cpu_s), in CPU-minutes: model_mc 174.3 (twelve samples,
inl_hot's three included), channel 172.2, supply_step 142.2, sweep 117.5, model 62.8 and trim 14.2,
683 in all against 310 for b26bc2d. The spec check alone took 99 minutes (5944 s). This is over the
80 minutes held for the split cell as well as over the 30 that CI aims at (ci_budget in
signoff/pending).

*Machine.* The same launch deck (the trim's at tt and code 8, extracted array, `ngspice -b` on one
thread) took 47.2 s of CPU alone on this machine today and 53 to 69 s with eight copies at once,
against 32.6 s alone in the CPU record above, so a conversion here costs about 1.4 times as much CPU
alone and about 2 times with the cores full. The 42-device cell's 13% a conversion and inl_hot's
three samples explain part of the rest; the crossing runs at nice 19 added contention that was not
measured apart. No bench was shortened to meet the time.

*Stop pulse of 60 ps at slow.* The channel bench's 60 ps stop pulse at the centre of code 8 gave code
16 at slow in the clean-clone CI of 5104d3b, against 10 on the 30-device cell (2f96c6c). In that run
(channel/slow/027_pulse60) the pins' half-level crossings sit 66.9 ps apart (1.052 and 1.119 ns) and
all 16 therm bits end high, so the stop capture never launched the fast line: the narrow pulse no
longer sets the stop latch at ss/-40 C. The captures' drivers grew from 3.2u to 5u and the line-start
cell's first NMOS from 10u to 15u in the same change; which of them costs the margin was not run
apart. 150 ps gives code 8 at every corner, and the pins ask for at least 200 ps; the case stays
listed (stop_pulse_60ps in signoff/pending).


CI within the refusal limit
---------------------------

*Failure.* The landing CI of the commits up to 3f12f1a was stopped at its 7200 s limit. It had
printed the whole spec check of agrvernier and was still in the faults check, so nothing of that work
landed. On this machine the same CI took 140.9 minutes, of which the inl fault's nine model_mc runs
took most of the 39.8 minutes of the faults check.

*Fault on the shortest row.* A planted fault reruns its row at each of the row's corners and samples.
The arbiter's width fault (tests/faults/arbiter_quarter_width.patch) is now caught by inl_hot, the
same model_mc figure at the slow corner's process and supply at 85 C, with three runs in place of
nine. On a patched copy, `signoff sim signoff/agrvernier.toml model_mc --corner slow --at temp=85
--samples 3 -j 3` gave 1.79, 1.80 and 1.81 LSB against the 1 LSB limit (nominal INL 1.03 LSB, arbiter
sigma 0.86 to 1.08 ps), in 4 min 45 s of wall time alone on the machine.

*Runs read back.* The trim, channel, sweep and supply_step benches each trim the same nominal
channel at each corner and launch it at the same codes, and those decks differ only in a comment
line of the netlist that signoff hands over, which names the bench. agrvernier/ngspice.py now keeps
the log of each clean run under build/ngspice_cache, keyed by the deck without its title and comment
lines, its .spiceinit and the content of every file that either names (models, included netlists,
the encoder's compiled file). A first key on the whole text found no deck twice in a CI run, because
of that comment. A later run of the same deck reads that log and leaves a
note in its folder naming the run that made it. The first caller holds the deck's lock while it
runs, so a bench that needs the same deck waits rather than running it twice. A failed run is not
kept. The model_mc samples do not share their nominal runs, because each sample's header keeps its
seed and the mismatch sections of the resistors and capacitors, so their launches differ in the rail
and the well (rail 0.9938 to 0.9953 V over three samples at ss/85 C).

*Per-sample CPU.* One model_mc sample at tt took 303 s of CPU alone (`signoff sim
signoff/agrvernier.toml model_mc --corner tt --samples 2 -j 2`): 105 s for the trim chains, the
launch and the nominal parameters, 40 s for the stage-pair chains, 60 s for the 64 arbiters and 97 s
for the 64 input paths.

*Result.* The clean-clone CI of 2f7d527 (`bash .ci/run`, eight cores, empty HOME, the distribution's
python3 first on PATH) gave SIGNOFF PASS for agrvernier (23 of 23 row items, faults 3 of 3) and for
vernier_array, in 72.7 minutes of wall time and 447.0 CPU-minutes (user time), against 140.9 and 845.6
for 5104d3b. The spec check took 3560 s against 5944 s, and the faults check 717 s against 39.8
minutes. Every row's figure equals that of 5104d3b to the printed digits. 70 runs of the spec check were
read back. The command benches' own CPU (cpu_s, which leaves out runs read back), in CPU-minutes:
channel 106.0, model_mc 96.9, supply_step 84.8, sweep 73.8, model 41.7 and trim 4.2, against 172.2,
174.3, 142.2, 117.5, 62.8 and 14.2. The runs read back explain the trim bench's drop; the rest of the
drop in the other benches, whose runs are the same as before, comes from less contention for the
cores, which was not measured apart. The wall time is within the 80 minutes held for the split cell
and over the 30 minutes that CI aims at (ci_budget in signoff/pending).


The encoder's bench, reset test and flow
----------------------------------------

The logic bench (benches/logic.py) writes its vectors from the model in each run: the word at the
middle of each code 0 to 16 from a nominal parameter set with an 8 ps step, 30 words with a single
bubble next to the transition (a 0 below the top 1 from code 2, a 1 above the first 0 up to code
14), and the all-ones over-range word. tests/bench/vernier_encoder_tb.sv sends them back to back and
again after idle cycles with sample low, and checks code and valid at each (142 checks). The reset
test (tests/bench/vernier_encoder_reset_tb.sv) holds therm and sample unknown through reset and
idle cycles, and applies a second reset between clock edges, and counts unknown or floating output
bits at each of its 24 checks. `signoff sim signoff/agrvernier.toml logic` gave 0 failures and 0
unknowns. The planted fault tests/faults/encoder_highest_bit.patch takes the code from the highest
set bit, which passes clean words and fails 91 of the 142 checks.

The flow (benches/flow.py, flow/) runs the stock ORFS flow for ihp-sg13g2 on the encoder at a 5 ns
clock with the slow and fast Liberty, the kit's track pitches and no decap fill. Yosys's own reader
stops on the ones-count function, so synthesis reads the RTL through slang. `signoff sim
signoff/agrvernier.toml flow` gave no routing or antenna violation and slacks of 1.795 ns (setup)
and 0.462 ns (hold) at slow and 3.396 and 0.164 ns at fast, with a 5% derate, in about 105 s of
wall time. Both corners are timed on the flow's one extraction, with the platform's nominal RC rules,
which is the only set the platform has. The router does not check the via layers' LEF58 enclosure
rules (DRT-0349), and the flow runs no KLayout DRC.


LDO loop gain by double injection
---------------------------------

*Finding.* The curve that ldo_ac writes (`make ldo-gain`, tt, schematic) falls to -14 to -23 dB near 11
to 21 MHz and then rises through 0 dB again near 115 MHz to about +6.7 dB at -357 deg. With a single
voltage source in series at the feedback tap, the ratio of the two sides' voltages also carries
signal that passes forward through the OTA's and the pass device's capacitances, so above the
crossover it need not be the loop gain.

*Run.* benches/ldo_loop.spice injects a voltage and then a current at the same break in two AC
analyses and combines the two ratios as T = (Tv Ti - 1)/(Tv + Ti + 2), which holds whatever the
impedances on either side (`make ldo-loop`, benches/crossings.toml, schematic). The low-frequency gain
equals the voltage break's to 0.001 dB (37.06 dB at tt and no load). Above ten times the crossover
the gain stays below -21 dB at tt, ss/85 C and ff/-40 C at every load, so the rise was feed-forward.

.. list-table::
   :header-rows: 1

   * - point, load
     - crossover (MHz)
     - margin, double injection (deg)
     - margin, voltage break (deg)
   * - tt, 0 / 10 / 50 uA
     - 1.40 / 2.57 / 6.04
     - 85.3 / 80.6 / 67.3
     - 86.0 / 81.8 / 69.9
   * - ss 85 C 1.08 V, 0 / 10 / 50 uA
     - 0.81 / 1.54 / 3.71
     - 89.1 / 85.7 / 76.9
     - 78.8 at the worst load
   * - ff -40 C 1.32 V, 0 / 10 / 50 uA
     - 2.53 / 4.41 / 9.59
     - 81.2 / 74.3 / 56.4
     - 59.95 at the worst load

The voltage break reads the margin up to 3.6 deg high at the heaviest load. Every figure meets 45 deg
and the 55 deg design target.

*Fix.* ldo_ac, the bench that the ldo_pm row judges, now opens the loop with both injections, and the
ldo_loop deck folded into it. `signoff sim` of ldo_ac at the three loads gave 67.3, 65.7 and 69.6 deg
at tt, slow and fast, the lowest at 50 uA each time, and ldo_ac on benches/crossings.toml, as `make
crossings` runs it, gave 76.9, 56.4, 76.7, 67.3 and 68.1 deg at ss/85 C, ff/-40 C, ff/85 C and the two
passive crossings (schematic). `make ldo-gain` went with the old deck; `make ldo-loop` now runs ldo_ac.


Timing core layout
------------------

layout/vernier_core.tcl (`make layout`, after the array) draws the two edge captures and the 16 level
shifters from the kit's device generators, each schematic instance its own ng=1 device, and places
them around the array's saved cell. The start capture and the stop capture are one cell, edge_capture
(18.0 x 15.6 um), placed as drawn and upside down about the axis halfway between the two line tracks,
so that they are mirror images and share their vss rail on the axis. Each capture's out stands at the
height of its line's track and runs straight into the array's edge in metal 5, about 3.3 um long. The level
shifters are one cell, level_shifter (17.9 x 3.43 um), abutted in a row over cells 1 to 16 at the
array's pitch. Their NMOS lie on their side under a vdd well of their own that starts 2.4 um above the
array's vddl well. Each arbiter's q and qb climb straight up in metal 4 over the vddl PMOS, where the
cell has no metal 4, onto the shifter's input stubs. The core is 368.5 x 49.9 um (18,399 um2 as
signoff counts it, against 15,911 um2 for the array alone). `signoff run signoff/vernier_core.toml`
passes DRC, LVS and extraction on all five cells, and `make devices` finds 443 NMOS and 482 PMOS of
the schematic's sizes on both sides.

Both cells passed DRC and LVS alone before the assembly (scratch configurations, not committed), and
the core passed both on its first build. Failures met on the way to the two cells:

- The capture's gate pads of M11 and M12 stood alone under the minimum metal 1 area (M1.d). They are
  0.3 x 0.33 um.
- In the mirrored pair the captures' vss vias came 0.36 um apart across the axis (M2.b, V1.b). They
  stand 0.3 um above the cell's edge.
- The shifter's output strap ran 0.21 um beside a gate column for more than 1 um (M1.e). It is 0.24 um away.
- The shifter's first p+ tie ran the full width, so its implant stood 0.03 um past both sides and the
  cell drew 17.96 um wide. The tie stops 0.3 um short of each edge, as the array's taps do.

Two design failures followed extraction:

- The first assembly stacked the q and qb vias at the fast line's track, under its metal 5. That added
  0.06 to 0.1 fF to every fast line node, and the trim at tt (`signoff sim signoff/agrvernier.toml
  trim --corner tt`) chose code 6, against the locked 7 or 8, with 8.32 ps at code 6 and 7.60 ps at
  code 7. Moving the vias to the top of the drain lines, 0.6 um above the track, only brought code 7
  to 7.62 ps.
- The rest of the loss was not taken apart. As after each extraction before, the slow line's
  body-biased pull-ups (M11, M30, M32) were re-centred in the schematic and the layout together: at
  4.25u in place of 4.3u the trim at tt chose code 7 with 7.97 ps (8.70 ps at code 6 and 7.25 ps at
  code 8).

The extracted core against the parts it replaces, on the core bench at code 7 with 60 ps at the pins
(`signoff sim CONFIG core`). "Parts" is the extracted array with the schematic captures (with their
estimated 2 fF on out) and level shifters, run from a scratch configuration that listed only the
array's layout. Both use the 4.25u cell. The offset is the arrival difference at the two line inputs
less the pin interval, and its sigma comes from 10 fixed-seed mismatch samples (`--samples 10`), so it
is known to about 25%:

.. list-table::
   :header-rows: 1

   * - point
     - T1, parts (ps / LSB)
     - T1, core (ps / LSB)
     - offset, no mismatch, parts / core (ps)
     - offset sigma, parts / core (ps)
     - T1 sigma, parts / core (ps)
   * - tt
     - 7.13 / 0.880
     - 6.98 / 0.863
     - 0.30 / 0.31
     - 0.46 / 0.31
     - 1.38 / 1.23
   * - ss, 1.08 V, 85 C
     - 8.53 / 0.894
     - 8.27 / 0.868
     - 0.25 / 0.28
     - 0.55 / 0.40
     - 1.72 / 1.52

The core's captures are about 7.5 ps faster from pin to line than the schematic's, and both move
together, so the offset hardly changes. The 0.3 ps left with no mismatch comes from the array's own
line-start wiring, where the fast track's input node carries 5.5 fF and the slow track's 6.0 fF. The
step at code 7 changes by less than 0.02 ps between the two. The lower sigma of the drawn captures lies
within the spread of ten samples and is not claimed as a gain.

Each level shifter loads its arbiter with its 1.5u/0.13u input gate, as before, and now also with
the wiring that extraction gives: q8 carries 2.68 fF and qb8 2.79 fF in the core against 0.73 fF each
in the array alone. Of q8's, 0.87 fF goes to vddl, 0.70 fF to qb8 beside it, 0.47 fF to vss and 0.47
fF to the arbiter's own inner nodes.

One run of the core bench at tt took 45.4 s of CPU with the extracted core and 43.4 s with the parts
(both while CI shared the machine).

The model's line figures and its input offset come from the core bench's deck in agrvernier/blocks.py,
which now instantiates vernier_core from the pins, so they come from the extracted core. The sigma of
the input offset in the model still comes from the block runs of agrvernier/sigmas.py (the captures'
schematic and the drawn cell), because 64 instances of the whole core in one deck would be about
59,000 devices (signoff/pending, core_offset_sigma).

signoff/vernier_core.toml holds the t1 row on the core alone and both layout faults: the slow pull-up
in the vddl row (tests/faults/slow_pmos_in_rail_well.patch), caught by LVS of the array, and a strip of
well joining level shifter 16's well to the array's vddl well (tests/faults/shifter_pmos_in_rail_well.patch),
caught by LVS of the core, which finds vddl and vdd shorted.

*Result.* In the clean-clone CI of 66f2679 (`bash .ci/run`, eight cores, empty HOME), every transistor
row of signoff/agrvernier.toml simulated the extracted core and all 23 row items passed at every
corner, with inl at 0.57 to 0.75 LSB and inl_hot at 0.76 to 0.86 LSB over their samples, and the trim
codes at 7, 10 and 2 at tt, slow and fast. signoff/vernier_core.toml passed DRC, LVS, extraction, its
t1 row (0.86, 0.88 and 0.84 LSB) and both layout faults. The CI took 71.5 minutes and 427.4
CPU-minutes.

*Result on 25 December.* The clean-clone CI of 1058d43, which differs from 66f2679 in the ldo_ac deck
(double injection) and in docs only, passed on a new machine (eight cores, AMD EPYC at 2.0 GHz) with
every figure of both configurations as above to the printed digits, and ldo_pm at 67.3, 65.7 and 69.6
deg. It took 130.2 minutes of wall time and 822.1 CPU-minutes (user time); the spec check took 6352 s
against 3403 s, the faults 1288 s against 772 s, and the core's configuration about four minutes. The
trim's launch deck at tt and code 8 from that run took 66.3 s of CPU alone on one thread and 73 to 79 s
with eight copies at once, so sharing the cores adds about 15%, and the rest of the rise over 66f2679
comes from this machine's cores doing the same work more slowly (the launch was not timed on the
earlier machine, so the factor there is read from the spec check's times, not measured per run). No
bench was shortened: the 80 minutes held for the drawn core are missed on this machine and stay listed
(ci_budget).

*Result on a faster machine.* The clean-clone CI of 8a3a510, which differs from 1058d43 in docs only,
passed on the next machine (eight cores, AMD EPYC, 2.45 GHz as /proc/cpuinfo reports it, empty HOME, the distribution's python3
first on PATH) with SIGNOFF PASS for both configurations and every figure as above to the printed
digits, the stop pulses, droops, shortest-timing codes and sweep INL included. It took 63.2 minutes of
wall time and 380.6 CPU-minutes (user time); the spec check took 3050 s and the faults 672 s. The
trim's launch deck at tt and code 8 from the trim bench of this checkout took 26.9 s of CPU alone on
one thread and 26.4 to 32.8 s with eight copies at once, against 66.3 s and 73 to 79 s on the machine
of 25 December: a launch costs 2.5 times less CPU here and the whole CI 2.2 times less (380.6 against
822.1 CPU-minutes), with the same benches, so most of the spread follows the cores' speed. The clean-clone CI of 69d84b6, which differs from 8a3a510 in these docs only,
passed on the same machine in 55.1 minutes and 338.6 CPU-minutes (spec check 2641 s, faults 608 s)
with the same figures. The 80 minutes held for the drawn core are met on this machine; the 30 minutes
and 150 CPU-minutes that CI aims at are not (ci_budget), and on a machine as slow as that of 25
December the same CI can be expected to take about 130 minutes again (an estimate from the two runs,
not a third run). The clean-clone CIs of 2e3b020 and c876caa, documents only beyond 59c6993, gave the
same values.csv on eight cores of the same kind in 64.0 and 84.4 minutes (392.9 and 535.6
CPU-minutes; spec check 3092 and 4258 s, faults 684 and 732 s), so the wall time of the same benches
spreads by a third between runs, and the second missed the 80 minutes.

*Crossings on the drawn core.* The sweep, supply_step and channel benches ran once at each crossing on
the extracted core (`signoff sim signoff/agrvernier.toml BENCH --corner slow --at temp=85 --samples 0`
and `--corner fast --at temp=-40`), eight runs side by side on the eight cores with nothing else
running. dnl was 0.045 and 0.047 LSB, code_error 0.087 and 0.089 LSB (direct 3.13 and 2.85 LSB) and the
channel gave the right code at all 16 centres at both, with trim codes 9 and 4. model_mc at ff/-40 C
gave 0.48, 0.53 and 0.49 LSB. Each run took 12 to 28 minutes of CPU, so the 120-minute limits met
before came from sharing the machine with CI at nice 19, not from the benches. The 60 ps stop pulse
gave code 12 at ss/85 C and 7 at ff/-40 C against 8 (stop_pulse_60ps).
