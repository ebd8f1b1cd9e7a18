# agrvernier

agrvernier is a Vernier time-to-digital converter for the ranging receiver of an impulse-radio UWB
sensor-node chip in IHP SG13G2. It measures the interval between a request edge (start) and a
thresholded echo edge (stop) in 8 ps steps over 16 codes. The start edge runs down a slow line and the
stop edge down a fast line, and cell k compares the two after k stages. Both lines and their arbiters
run from a local 1.0 V rail made by a capless LDO, so supply steps from the node's logic do not reach
the step. The slow line's PMOS n-well is driven below the rail by a 4-bit resistor-string DAC, and the
forward body bias that this gives trims the step at each corner.

```
 vdd (1.08-1.32 V) ─┬──────────────┬──────────────────────────┐
 vref ──────────────┤  ldo         │ rail 1.0 V (182 pF)      │
 ibias ─ bias_mirror┼─ nbias ─────►│                          │
 en ────────────────┘              └──┬─────────────┬─────────┘
 trim[3:0] ─► dac_string ─ tap ─► well_buffer ─ nwell (rail - 65..325 mV)
         ┌ vernier_core (drawn) ──────────────────────────────────────────────────────────────┐
 start ─►│ edge_capture ─ slow line ─►┌────────────────────────┐  q,qb  level_shifter      │─► therm[15:0] ─► vernier_encoder ─► code[4:0]
 stop ──►│ edge_capture ─ fast line ─►│ vernier_array 16 cells │──────► (rail to vdd)      │
 clear ─►│ (both, reset)              └────────────────────────┘                           │
         └────────────────────────────────────────────────────────────────────────────────────┘
```

## Results

Figures from `bash .ci/run` on a clean clone of commit 8a3a510 (`make test`, which runs `signoff run
signoff/agrvernier.toml` and `signoff run signoff/vernier_core.toml`). Where a row is judged at
several loads or codes, or over mismatch samples, the worst of them is given. The timing core (the two
edge captures, the array and the 16 level shifters) is drawn as one, and every transistor row
simulates its extracted netlist (capacitance only); the other blocks are schematics with estimated
wire loads. The model's rows take their line figures and input offset from runs of the drawn core, and
their sigmas from runs of the drawn cell and of the edge-capture schematic, at each corner
(doc/design_notes.rst). The datasheet for integration, with the bias code for each corner, the area, the timing rules,
the crossings and the main curves, is doc/datasheet.rst.

| row | limit | tt | slow | fast | source | bench |
|---|---|---|---|---|---|---|
| step | 6.5 to 9.5 ps after trim | 7.97 ps | 8.20 ps | 7.85 ps | extracted core | trim |
| dnl | at most 0.6 LSB | 0.04 LSB | 0.04 LSB | 0.04 LSB | extracted core | sweep |
| inl | at most 1 LSB at 3 sigma | 0.65 LSB | 0.75 LSB | 0.68 LSB | model, sigma from the extracted cell | model_mc |
| inl_hot | at most 1 LSB at 3 sigma, ss and 1.08 V at 85 C | | 0.86 LSB | | model, sigma from the extracted cell | model_mc |
| code_error | at most 0.5 LSB | 0.02 LSB | 0.09 LSB | 0.08 LSB | extracted core | supply_step |
| code_error_direct (stretch) | recorded | 1.08 LSB | 3.40 LSB | 2.41 LSB | extracted core | supply_step |
| psrr | at least 20 dB at 10 MHz | 43.2 dB | 34.0 dB | 47.4 dB | schematic | psrr |
| ldo_pm | at least 45 deg | 67.3 deg | 65.7 deg | 69.6 deg | schematic | ldo_ac |
| supply_current | at most 80 uA | 50.9 uA | | | extracted core | power |
| noise (stretch) | at most 0.5 LSB rms | 0.175 LSB | 0.177 LSB | 0.170 LSB | model, estimate from .noise of the extracted cell | model |
| function_tt | no wrong code at tt | 0 | | | extracted core | channel |
| function | no wrong code | 0 | 0 | 0 | extracted core | channel |
| function_mismatch | at most 1 LSB over 5 samples | 0 LSB (samples 0, 0, 0, 0, 0) | | | extracted core | channel |
| fbb_low | at least 50 mV | 66.8 mV | 71.3 mV | 62.4 mV | schematic | bias |
| fbb_high | at most 350 mV | 321.4 mV | 322.2 mV | 320.3 mV | schematic | bias |
| nominal_code | 7 or 8 | 7 | | | extracted core | trim |
| well_buffer_pm | at least 45 deg | 89.3 deg | 88.0 deg | 89.7 deg | schematic | bias_ac |
| startup | at most 10 us | 2.46 us | 2.72 us | 2.17 us | extracted core | startup |
| rail | 0.97 to 1.03 V | 1.001 V | 0.992 V | 1.005 V | extracted core | startup |
| startup_fbb | at most 350 mV | 321.4 mV | 322.2 mV | 318.2 mV | extracted core | startup |
| model_agreement | at most 0.5 LSB | 0 LSB | 0 LSB | 0 LSB | model against the extracted core | model |
| logic_bench | no wrong output | 0 (142 vectors) | | | RTL, Icarus | logic |
| logic_reset | no unknown output bit after reset | 0 (24 checks) | | | RTL, Icarus | logic |
| logic_route | no violation after detailed routing | 0 | | | ORFS layout of vernier_encoder | flow |
| logic_slack | no negative slack at slow and fast, 5% derate | 0.164 ns (hold at fast) | | | ORFS layout of vernier_encoder | flow |

The supply_step figures (code_error and code_error_direct) compare conversions on a supply stepped
by a 100 mV square wave with one on a quiet supply at the corner's value. At tt the wave runs from
1.15 to 1.25 V, centred on the quiet supply, so the figure leaves out the shift with the supply's
mean level. At slow and fast, and at their crossings, the wave stays within the supply range, from
1.08 to 1.18 V and from 1.22 to 1.32 V, so its mean sits 50 mV above the quiet supply at slow
and 50 mV below it at fast.

The inl row's samples read 0.57, 0.65 and 0.58 LSB at tt, 0.68, 0.75 and 0.67 at slow and 0.60, 0.68
and 0.63 at fast, and inl_hot's 0.76, 0.86 and 0.77 LSB. The trim search sets the bias code to 7 at
tt, 10 at slow and 2 at fast. The channel bench also gives the rail droop within a conversion (36, 30
and 42 mV at tt, slow and fast) and runs one full-scale conversion at the shortest timing at each
corner, which gives code 15. A stop pulse of 60 ps, narrower than the 200 ps the pins ask for, gives
code 7, 14 and 7 at the centre of code 8 at tt, slow and fast, and 150 ps gives 8 at each (listed). The
sweep gives an end-point INL with no mismatch of 0.05, 0.07 and 0.04 LSB, within the 0.1 LSB of the
mismatch budget, and the power bench 10.9 pC from the supply through the rail per conversion at tt. The core's
own configuration (signoff/vernier_core.toml) passes DRC, LVS and extraction on the core and its four
cells, and puts T1 on the core bench, from the pins through the drawn edge captures, at 0.86, 0.88 and
0.84 LSB at tt, slow and fast at code 7. The faults check plants three faults in copies of the project
for agrvernier (a DAC string resistor, caught by fbb_high, an arbiter input device at a quarter of its
width, caught by inl_hot, and an encoder that takes the highest set bit, caught by logic_bench) and
two in the core's layout (a slow pull-up in the vddl row and a strip of well joining a level shifter's
well to the rail's, each caught by LVS), and catches each. The CI took 63.2 minutes of wall time and
380.6 CPU-minutes on the eight cores of this machine, and that of 69d84b6 (docs only beyond 8a3a510)
55.1 minutes and 338.6 CPU-minutes with the same figures, within the 80 minutes held for the drawn core
and over the 30 minutes and 150 CPU-minutes it aims at (signoff/pending, ci_budget); the same benches
took 130.2 minutes on the slower machine of 25 December (clean clone of 1058d43). The CIs of 2e3b020
and c876caa (documents only) gave the same figures in 64.0 and 84.4 minutes (392.9 and 535.6
CPU-minutes) on eight cores of the same kind, so the 80 minutes are not held on every run.

Design runs outside CI are recorded in doc/design_notes.rst and doc/design_review.rst. The runs on
one cell were rerun on the drawn 42-device cell, extracted: the step on a short chain of cells reaches
8 +/- 0.5 ps at tt and the four crossings (`make cell-chain`, with the 4.25u slow pull-ups that the
drawn core needed), the cell's mismatch run gives 0.73 ps a stage pair, 0.82 ps a tap path and 0.65 ps
an arbiter at ss/85 C (`make cell-mismatch`, same cell), and the input offset
settles within 0.4 ns of clear (`make input-recovery`). Over 30 fixed-seed mismatch samples at tt no
code centre was off by more than 1 LSB (`make channel-samples`), on the schematic array before it was
drawn; that run was not repeated on the drawn core. The rail's mismatch runs are on its schematic, and
the extracted core is compared with the parts it replaces in doc/design_notes.rst (timing core layout).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | the node's digital supply |
| vref | input | 0.5 V | bandgap reference, through up to 10 kohm |
| ibias | input | 1 uA into the pin | bias current |
| en | input | vdd logic | high turns on the rail and the well bias, held low until vdd is within 1.08 to 1.32 V |
| clear | input | vdd logic | high resets both edge latches, the lines and every arbiter |
| start, stop | input | vdd logic, rising edge | request and echo edges; stop stays high for at least 200 ps |
| trim[3:0] | input | vdd logic, static | bias code |
| therm[15:0] | output | vdd logic | bit k-1 is high when start reached cell k first, valid from 5 ns after stop until clear; undefined from power-up to the end of the first conversion |
| code[4:0], valid | output | vdd logic | ones count of therm (16 is over range), registered by vernier_encoder |

## Operation

en must stay low until vdd has reached 1.08 V, because with en high while the supply ramps up slowly
the forward bias passes 350 mV at the slow corner. After en rises, the rail and the well bias settle
within 10 us. With clear high the edge latches are reset, both lines are low and every arbiter rests
with both outputs high. The node's logic drops clear with start and stop low, and the first rising
edge on each input sets its latch, which holds its line high for the rest of the conversion. therm
is read from 5 ns after stop until clear rises again.

A conversion draws about 10.9 pC from the supply through the rail at tt (power bench). Part of it is
drawn while the lines run, which droops the rail by about 36 mV within the conversion (channel bench), and the rest
when clear rises. The reset's share must settle before the next start, so the timing has two minimums:

| rule | minimum |
|---|---|
| clear falling to the next start or stop | 0.4 ns |
| clear high | 20 ns |
| clear rising to the next start or stop | 100 ns |
| one conversion to the next | 200 ns |

A 3 pC draw leaves the rail 12 to 15 mV low 5 ns later and within 0.36% of its value 100 ns later at
tt, slow and fast (reset_droop bench on the LDO schematic, 0.54% at ss/85 C and 1.08 V), which is why
start may not follow clear more closely. The edge captures and the line-start cells need 0.4 ns
after clear falls to settle from reset. From there on the input offset's sigma stays within 5% of its
settled value at slow and at ss/85 C, while 0.2 ns triples it at slow (`make input-recovery`,
doc/design_notes.rst). The channel, sweep and supply_step benches each run one full-scale conversion
at these minimums, one cycle after a full-scale conversion, at every corner.

The forward body bias is 65 mV + 17.33 mV x code below the rail. Code 7 or 8 is nominal at tt, and the
code for each corner comes from the project's trim search.

## Tools

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim and Icarus Verilog 13 (the runtime that d_cosim loads), xschem,
Magic, KLayout's Python module (for the layout picture), OpenROAD-flow-scripts under $FLOW_HOME with
Yosys's slang front end (for the encoder's flow), matplotlib (for the datasheet's curves) and the IHP
SG13G2 PDK under $PDK_ROOT.
`signoff run signoff/agrvernier.toml` runs every bench at the typical, slow and fast corners and holds
each figure to its limit. `signoff run signoff/vernier_core.toml` checks the drawn timing core (DRC, LVS,
extraction) and holds its T1 on the core bench, extracted, at the same corners. Only a last line of SIGNOFF PASS means
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every
row and part not yet built or not yet met, with its reason.

## Commands

On a fresh machine with the tools below, the tests and the sign-off run with

```
bash .ci/run
```

and one conversion sweep at typical, which trims the channel and prints the code at each of the 16 code
centres (`code_at_0` to `code_at_15`) as the encoder gives it, runs with

```
python3 -m venv build/venv && build/venv/bin/pip install numpy pytest
PATH="$PWD/build/venv/bin:$PATH" make codes
```

The packages go into a virtual environment because a distribution's own python3 refuses a system-wide
pip install. `.ci/run` makes the same environment. `make codes` runs its 16 code-centre conversions and
the three listed conversions side by side, one ngspice thread each, on as many workers as `nproc` gives
(`make codes JOBS=N` sets the count). On this machine it took 10 min 52 s with its 28 runs one after
another, and 5 min 4 s with eight workers (26 runs, while three other jobs of up to two cores each shared the
machine). In CI the channel bench keeps one worker, because signoff already runs the benches side by
side.

Design runs outside CI:

| command | what it runs |
|---|---|
| `make codes` | the channel bench at tt without mismatch samples |
| `make layout` | the array's and then the timing core's layout in build/layout/ (Magic, layout/vernier_array.tcl and layout/vernier_core.tcl) |
| `make devices` | extraction, then the extracted core's device count and sizes against the schematic (also run by `make test`) |
| `make layout-picture` | doc/vernier_core_layout.png from the GDS (doc/plot_layout.py) |
| `make ldo-loop` | the ldo_ac bench (voltage and current injection together) at tt, ss/85 C and ff/-40 C at each load, with the curve in each run's folder (benches/crossings.toml) |
| `make plots` | the datasheet's curves in doc/ from a sign-off run, the cell-chain runs and the ldo-loop run (doc/plots.py) |
| `make cell-chain` | step at codes 0, 7 and 15 on a short chain of cells, at tt and the four crossings of ss and ff with -40 and 85 C, each in build/cell_chain/ |
| `make core-corners` | T1 and the arrival difference at cell 1's arbiter for a 60 ps interval at the pins, at each corner |
| `make cell-mismatch` | stage-pair, tap-path and arbiter sigma with each device group's share, at tt and ss/85 C (16 fixed seeds) |
| `make capture-mismatch` | the two edge captures' output-arrival sigma with each device's share, at tt and ss/85 C |
| `make input-recovery` | the input offset's sigma against the time from clear falling to the pin edge (0.2 to 2 ns), at slow and ss/85 C |
| `make rail-mismatch` | the rail over 40 fixed-seed mismatch samples at tt |
| `make channel-samples` | the channel bench at tt over 30 fixed-seed mismatch samples |
| `make crossings` | each block's shortest bench once at each crossing of the specification's ranges (benches/crossings.toml) |
| `signoff sim signoff/agrvernier.toml BENCH --corner tt` | one bench at one corner |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | the SPICE levels above the leaves |
| benches/ | ngspice benches, one per row group, and the design runs; benches/include/ holds the parts that several benches share |
| layout/ | the Magic scripts that draw the array and the timing core around it |
| rtl/ | vernier_encoder |
| flow/ | the encoder's ORFS configuration and constraints |
| agrvernier/ | deck builder, trim search and measurements for the conversion benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes, and the scripts that draw their pictures |
| tests/ | unit tests of the measurements, the encoder's testbenches (tests/bench/), and planted faults |
