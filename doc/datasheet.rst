agrvernier datasheet
====================

agrvernier is a Vernier time-to-digital converter for the ranging receiver of an impulse-radio UWB
sensor node in IHP SG13G2. It measures the interval from a request edge (start) to a thresholded echo
edge (stop) in steps of 8 ps over 16 codes. The start edge runs down a slow line and the stop edge
down a fast line, and cell k of the array decides which edge arrived first after k stages. Both
lines and their arbiters run from a local 1.0 V rail made by a capless LDO, so supply steps from the
node's logic stay off the step. The slow line's PMOS n-well is driven below the rail by a 4-bit
resistor-string DAC and a follower, and the forward body bias that this gives trims the step at each
corner. A registered encoder counts the ones of the thermometer word, which removes single bubbles.

Every figure below names the run that made it and says whether it comes from the model, a schematic
or the extracted layout of the timing core (the two edge captures, the array and the 16 level
shifters, drawn as one).

Block diagram
-------------

::

    vdd (1.08-1.32 V) -+--------------+---------------------------+
    vref --------------+  ldo         | rail 1.0 V (182 pF)       |
    ibias - bias_mirror+- nbias ----->|                           |
    en ----------------+              +--+--------------+---------+
    trim[3:0] -> dac_string - tap -> well_buffer - nwell (rail - 65..325 mV)
            + vernier_core (drawn) -------------------------------------------------------------+
    start ->| edge_capture - slow line ->+------------------------+  q,qb  level_shifter     |-> therm[15:0] -> vernier_encoder -> code[4:0], valid
    stop -->| edge_capture - fast line ->| vernier_array 16 cells |------> (rail to vdd)     |
    clear ->| (both, reset)              +------------------------+                          |
            +-----------------------------------------------------------------------------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - the node's digital supply, shared with switching logic
   * - vref
     - input
     - 0.5 V
     - bandgap reference, through up to 10 kohm
   * - ibias
     - input
     - 1 uA (+/-20%) into the pin
     - bias current
   * - en
     - input
     - vdd logic
     - high turns on the rail and the well bias, held low until vdd is within 1.08 to 1.32 V
   * - clear
     - input
     - vdd logic
     - high resets both edge latches, the lines and every arbiter
   * - start, stop
     - input
     - vdd logic, rising edge
     - request and echo edges from 50 ohm drivers with 100 ps edges; stop stays high for at least 200 ps
   * - trim[3:0]
     - input
     - vdd logic, static
     - bias code
   * - therm[15:0]
     - output
     - vdd logic
     - bit k-1 is high when start reached cell k first, valid from 5 ns after stop until clear rises
   * - clk, rst_n, sample
     - input
     - vdd logic
     - encoder clock, asynchronous reset (low) and the strobe that registers therm
   * - code[4:0], valid
     - output
     - vdd logic
     - ones count of the registered therm word (16 is over range), two clk edges after sample

Operation
---------

en must stay low until vdd has reached 1.08 V, because with en high while the supply ramps up slowly
the forward bias passes 350 mV at the slow corner. We then raise en and wait 10 us for the rail and
the well bias to settle. With clear high both edge latches are reset, both lines are low and every
arbiter rests with both outputs high. The node's logic drops clear with start and stop low. The
first rising edge on each input sets its latch, which holds its line high for the rest of the
conversion. therm is read from 5 ns after stop until clear rises again. The node's logic then pulses
sample for one clk cycle, and code and valid follow on the next edge. valid is high for one cycle
per sample.

The thresholds T1 to T16 are intervals at the pins. Code k covers T(k) to T(k+1) with T0 = 0, so an
interval below T1 (stop before start included) gives code 0 and an interval beyond T16 gives code 16,
the over-range code.

A conversion draws charge from the rail while the lines run, which droops the rail within the
conversion, and again when clear rises. The reset's share must settle before the next start, which
sets the timing rules:

.. list-table::
   :header-rows: 1

   * - rule
     - minimum
   * - clear falling to the next start or stop
     - 0.4 ns
   * - clear high
     - 20 ns
   * - clear rising to the next start or stop
     - 100 ns
   * - one conversion to the next
     - 200 ns
   * - stop pulse width
     - 200 ps

The channel, sweep and supply_step benches each run one full-scale conversion at these minimums, one
cycle after a full-scale conversion, at every corner, and it gives code 15. Conversions run at 1 MHz
in use. A stop pulse narrower than 200 ps may leave the stop latch unset: 60 ps gives code 7, 14 and
7 at the centre of code 8 at tt, slow and fast, and 150 ps gives 8 at each (channel bench, extracted
core, clean-clone CI of 8a3a510).

Bias code
---------

The forward body bias is 65 mV + 17.33 mV x code below the rail. The code is set for each corner from
the trim search of the trim bench (extracted core, whole channel), which picks the code whose mean
step T16/16 lies nearest 8 ps.

.. list-table::
   :header-rows: 1

   * - corner
     - process, supply, temperature
     - code
     - step after trim
     - run
   * - tt
     - tt, 1.2 V, 27 C
     - 7
     - 7.97 ps
     - clean-clone CI of 8a3a510
   * - slow
     - ss, 1.08 V, -40 C
     - 10
     - 8.20 ps
     - clean-clone CI of 8a3a510
   * - fast
     - ff, 1.32 V, 85 C
     - 2
     - 7.85 ps
     - clean-clone CI of 8a3a510
   * - slow at 85 C
     - ss, 1.08 V, 85 C
     - 9
     - 7.83 ps
     - `signoff sim signoff/agrvernier.toml trim --corner slow --at temp=85`
   * - fast at -40 C
     - ff, 1.32 V, -40 C
     - 4
     - 7.86 ps
     - `signoff sim signoff/agrvernier.toml trim --corner fast --at temp=-40`

Area
----

.. list-table::
   :header-rows: 1

   * - part
     - size
     - source
   * - vernier_core (two edge captures, the array and 16 level shifters)
     - 368.5 x 49.9 um (18,399 um2)
     - drawn layout (layout/vernier_core.tcl), DRC and LVS clean in signoff/vernier_core.toml
   * - of which vernier_array (16 cells, line-start and end cells)
     - 345.3 x 46.1 um (15,911 um2)
     - drawn layout (layout/vernier_array.tcl)
   * - of which edge_capture, each of two
     - 18.0 x 15.6 um
     - drawn layout (layout/vernier_core.tcl)
   * - of which level_shifter, each of 16
     - 17.9 x 3.43 um
     - drawn layout (layout/vernier_core.tcl)
   * - rail capacitor, 26 cap_cmim of 68 x 68 um (182 pF)
     - 120,224 um2 of MIM
     - ldo schematic
   * - well capacitor, 2 cap_cmim of 58 x 58 um
     - 6,728 um2 of MIM
     - well_buffer schematic

The other blocks are schematics and are not drawn yet. The core is larger than planned because every
device is drawn as its own single-finger device (signoff/pending, core_area).

.. image:: vernier_core_layout.png
   :width: 100%

The layout picture of the timing core is generated by doc/plot_layout.py from the GDS that `make
layout` writes. The edge captures sit at the left as mirror images about the axis between the two
line tracks, and the level shifters in a row over the array.

Specification
-------------

Each row is held at the typical, slow and fast corners by `signoff run signoff/agrvernier.toml`. The
figures are from the clean-clone CI of 8a3a510 unless the text below says otherwise. Where a row is
judged at several loads or codes, or over mismatch samples, the worst is given.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
     - source
     - bench
   * - step
     - 6.5 to 9.5 ps
     - 7.97 ps
     - 8.20 ps
     - 7.85 ps
     - extracted core
     - trim
   * - nominal_code
     - 7 or 8
     - 7
     -
     -
     - extracted core
     - trim
   * - dnl
     - at most 0.6 LSB
     - 0.04 LSB
     - 0.04 LSB
     - 0.04 LSB
     - extracted core
     - sweep
   * - inl
     - at most 1 LSB at 3 sigma
     - 0.65 LSB
     - 0.75 LSB
     - 0.68 LSB
     - model, sigmas from the extracted cell
     - model_mc
   * - inl_hot (slow corner's process and supply at 85 C)
     - at most 1 LSB at 3 sigma
     -
     - 0.86 LSB
     -
     - model, sigmas from the extracted cell
     - model_mc
   * - code_error
     - at most 0.5 LSB
     - 0.02 LSB
     - 0.09 LSB
     - 0.08 LSB
     - extracted core
     - supply_step
   * - code_error_direct (stretch, recorded)
     - none
     - 1.08 LSB
     - 3.40 LSB
     - 2.41 LSB
     - extracted core
     - supply_step
   * - psrr
     - at least 20 dB at 10 MHz
     - 43.2 dB
     - 34.0 dB
     - 47.4 dB
     - schematic
     - psrr
   * - ldo_pm
     - at least 45 deg
     - 67.3 deg
     - 65.7 deg
     - 69.6 deg
     - schematic
     - ldo_ac
   * - supply_current
     - at most 80 uA at 1.2 V
     - 50.9 uA
     -
     -
     - extracted core
     - power
   * - noise (stretch)
     - at most 0.5 LSB rms
     - 0.175 LSB
     - 0.177 LSB
     - 0.170 LSB
     - model, estimate from .noise of the extracted cell
     - model
   * - function_tt
     - no wrong code
     - 0
     -
     -
     - extracted core
     - channel
   * - function
     - no wrong code
     - 0
     - 0
     - 0
     - extracted core
     - channel
   * - function_mismatch
     - at most 1 LSB over 5 samples at tt
     - 0 LSB
     -
     -
     - extracted core
     - channel
   * - fbb_low
     - at least 50 mV
     - 66.8 mV
     - 71.3 mV
     - 62.4 mV
     - schematic
     - bias
   * - fbb_high
     - at most 350 mV
     - 321.4 mV
     - 322.2 mV
     - 320.3 mV
     - schematic
     - bias
   * - well_buffer_pm
     - at least 45 deg
     - 89.3 deg
     - 88.0 deg
     - 89.7 deg
     - schematic
     - bias_ac
   * - startup
     - at most 10 us
     - 2.46 us
     - 2.72 us
     - 2.17 us
     - extracted core
     - startup
   * - rail
     - 0.97 to 1.03 V
     - 1.001 V
     - 0.992 V
     - 1.005 V
     - extracted core
     - startup
   * - startup_fbb
     - at most 350 mV
     - 321.4 mV
     - 322.2 mV
     - 318.2 mV
     - extracted core
     - startup
   * - model_agreement
     - at most 0.5 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - model against the extracted core
     - model
   * - logic_bench
     - no failure
     - 0 (142 checks)
     -
     -
     - RTL, Icarus
     - logic
   * - logic_reset
     - no unknown output
     - 0 (24 checks)
     -
     -
     - RTL, Icarus
     - logic
   * - logic_route
     - no violation
     - 0
     -
     -
     - ORFS layout of vernier_encoder
     - flow
   * - logic_slack
     - no negative slack, slow and fast, 5% derate
     - 0.164 ns (hold at fast)
     -
     -
     - ORFS layout of vernier_encoder
     - flow

"extracted core" means that the bench simulates the whole channel with the timing core's extracted
netlist (capacitance only), which holds the edge captures, the array and the level shifters, and the
other blocks as schematics with estimated wire loads. The logic rows run
once, at no corner. The flow's slacks are 1.795 ns (setup) and 0.462 ns (hold) at slow and 3.396
and 0.164 ns at fast, at a 5 ns clock.

The rail droops 36, 30 and 42 mV within a conversion at tt, slow and fast (channel bench), and a
conversion draws 10.9 pC from the supply through the rail at tt (power bench). The sweep's end-point
INL with no mismatch is 0.05, 0.07 and 0.04 LSB.

The supply_step figures (code_error and code_error_direct) compare conversions on a supply stepped
by a 100 mV square wave with one on a quiet supply at the corner's value. At tt the wave runs from
1.15 to 1.25 V, centred on the quiet supply, so the figure leaves out the shift with the supply's
mean level. At slow and fast, and at their crossings, the wave stays within the supply range, from
1.08 to 1.18 V and from 1.22 to 1.32 V, so its mean sits 50 mV above the quiet supply at slow
and 50 mV below it at fast.

Crossings run outside CI
------------------------

These runs hold the rows between the locked corners. The block benches ran with benches/crossings.toml
(`make crossings`, schematics of the LDO and the well bias), the others with `signoff sim` at the slow
corner's process and supply at 85 C and the fast corner's at -40 C, on the extracted core with the
4.25u slow pull-ups, one ngspice thread a run and no mismatch except in model_mc. The ff 85 C column was
run for the block benches only.

.. list-table::
   :header-rows: 1

   * - bench, figure
     - ss 85 C 1.08 V
     - ff -40 C 1.32 V
     - ff 85 C 1.08 V
     - limit
     - source
   * - ldo_ac, pm_deg
     - 76.9
     - 56.4
     - 76.7
     - at least 45
     - schematic, make crossings
   * - psrr, rejection_db
     - 33.9
     - 46.9
     - 30.2
     - at least 20
     - schematic, make crossings
   * - bias, fbb_low_mv / fbb_high_mv
     - 70.1 / 320.8
     - 63.9 / 320.4
     - 69.9 / 323.7
     - at least 50 / at most 350
     - schematic, make crossings
   * - bias_ac, pm_deg
     - 89.9
     - 88.4
     - 89.9
     - at least 45
     - schematic, make crossings
   * - trim, code and step
     - 9, 7.83 ps
     - 4, 7.86 ps
     - not run
     - 6.5 to 9.5 ps
     - extracted core, signoff sim trim
   * - sweep, dnl_lsb
     - 0.045 (LSB 7.87 ps)
     - 0.047 (LSB 7.88 ps)
     - not run
     - at most 0.6
     - extracted core, signoff sim sweep
   * - model_mc, inl_lsb (3 samples)
     - 0.76, 0.86, 0.77 (inl_hot in CI)
     - 0.48, 0.53, 0.49
     - not run
     - at most 1
     - model, signoff sim model_mc
   * - supply_step, error_lsb
     - 0.087 (direct 3.13)
     - 0.089 (direct 2.85)
     - not run
     - at most 0.5
     - extracted core, signoff sim supply_step
   * - channel, wrong codes at the 16 centres
     - 0 (droop 31 mV)
     - 0 (droop 41 mV)
     - not run
     - 0
     - extracted core, signoff sim channel
   * - channel, 60 ps stop pulse at code 8
     - 12
     - 7
     - not run
     - 8 (a case beyond the pins' 200 ps)
     - extracted core, signoff sim channel

Every row holds at both crossings. The channel runs took 724 and 838 s of CPU and the sweep 1126 and
1424 s, eight runs side by side on the eight cores with nothing else running; the earlier runs that
stopped at signoff's 120-minute limit had shared the machine with CI at nice 19.

Curves
------

The transfer curve after trim and the DNL of each code at tt, slow and fast, from the sweep bench's
16 thresholds, each bracketed to 0.05 LSB by conversions of the whole channel (extracted core,
clean-clone CI of 8a3a510).

.. image:: transfer_dnl.png
   :width: 80%

The step against the bias code on a short chain of the extracted cell, at tt and the four crossings
of ss and ff with -40 and 85 C (`make cell-chain`, 4.25u slow pull-ups). The step reaches 8 ps between
codes 0 and 15 at every point, with codes to spare at both ends.

.. image:: cell_chain_step.png
   :width: 80%

The LDO's loop gain at tt at no load, 10 uA and 50 uA, from voltage and current injection together
at the feedback tap (`make ldo-loop`, schematic). The crossover lies at 1.4 to 6.0 MHz with 67 to 85
deg of margin, and above ten times the crossover the gain stays below -22 dB. At ss/85 C the margin is
76.9 deg and at ff/-40 C 56.4 deg at 50 uA, each the lowest of its three loads. This is the ldo_pm
row's own bench, ldo_ac.

.. image:: ldo_loop_gain.png
   :width: 80%

Both pictures are generated by doc/plots.py from the named runs.
