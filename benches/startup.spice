agrvernier start-up, enable, code changes and supply steps
.include $ROOT/spice/vernier_array.spice
.include $ROOT/spice/vernier_core.spice
.include $ROOT/spice/bias_dac.spice
.include $ROOT/spice/agrvernier.spice

xdut vdd vss vref ibias en clear start stop trim0 trim1 trim2 trim3
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ agrvernier

* SUPPLY
* Steps go up from the corner's supply, or down where that would leave the 1.08 to 1.32 V range.
.param vstep = {vdd > 1.25 ? -0.1 : 0.1}
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
vsteps vdd_src vdd_ramp pulse(0 {vstep} 60u 1n 1n 9n 20n 50)
rsupply vdd_src vdd 0.5
vground vss 0 0

* CHIP REFERENCES
vref vref_src 0 {vref}
rref vref_src vref 10k
iibias 0 ibias {ibias}

* CONTROLS
* en rises at 2 us, drops at 20 us and rises again at 25 us; the code is 15 except from 40 to 50 us
ven en_src 0 pwl(0 0 2u 0 2.0001u {vdd} 20u {vdd} 20.0001u 0 25u 0 25.0001u {vdd})
ren en_src en 1k
vtrim trim_src 0 pwl(0 0 1u {vdd} 40u {vdd} 40.0001u 0 50u 0 50.0001u {vdd})
rtrim0 trim_src trim0 1k
rtrim1 trim_src trim1 1k
rtrim2 trim_src trim2 1k
rtrim3 trim_src trim3 1k
vclear clear_src 0 pwl(0 0 1u {vdd})
rclear clear_src clear 50
rstart start 0 50
rstop stop 0 50

* THERM LOADS
.include $ROOT/benches/include/therm_loads.spice

* TOLERANCES
* As the rail comes up the array's lines pass through states that clear has not yet set, and at the
* default tolerances the deck stopped there with "timestep too small" (2.08 us at tt). A looser
* current tolerance lets it through.
.option abstol=1e-10 chgtol=1e-16

.control
save v(vdd) v(xdut.rail) v(xdut.xchan.nwell) i(vsteps)
tran 2n 62u 0 20n

let rail = v(xdut.rail)
let well = v(xdut.xchan.nwell)
let fbb = rail - well

* RAIL AFTER START-UP
meas tran rail_end avg rail from=18u to=19.9u
meas tran fbb_end avg fbb from=18u to=19.9u
echo "rail_v = $&rail_end"

* SETTLING AFTER EACH ENABLE
* last time the rail leaves its 1% band and the well bias its 5 mV band, counted from en
let rail_off = abs(rail - rail_end) - 0.01*rail_end
let fbb_off = abs(fbb - fbb_end) - 5m
meas tran rail_in1 when rail_off=0 cross=last from=2u to=19.9u
meas tran fbb_in1 when fbb_off=0 cross=last from=2u to=19.9u
let settle_first = (max(rail_in1, fbb_in1) - 2u)/1u
echo "settle_us = $&settle_first"
meas tran rail_back avg rail from=37u to=39.9u
meas tran fbb_back avg fbb from=37u to=39.9u
let rail_off2 = abs(rail - rail_back) - 0.01*rail_back
let fbb_off2 = abs(fbb - fbb_back) - 5m
meas tran rail_in2 when rail_off2=0 cross=last from=25u to=39.9u
meas tran fbb_in2 when fbb_off2=0 cross=last from=25u to=39.9u
let settle_second = (max(rail_in2, fbb_in2) - 25u)/1u
echo "settle_us = $&settle_second"

* CODE CHANGES
meas tran fbb_code0 avg fbb from=48u to=49.9u
let fbb_off3 = abs(fbb - fbb_code0) - 5m
meas tran fbb_in3 when fbb_off3=0 cross=last from=40u to=49.9u
let code_down = (fbb_in3 - 40u)/1u
echo "code_settle_us = $&code_down"
meas tran fbb_code15 avg fbb from=58u to=59.9u
let fbb_off4 = abs(fbb - fbb_code15) - 5m
meas tran fbb_in4 when fbb_off4=0 cross=last from=50u to=59.9u
let code_up = (fbb_in4 - 50u)/1u
echo "code_settle_us = $&code_up"

* EXTREMES
let fbb_peak = 1000*vecmax(fbb)
echo "fbb_peak_mv = $&fbb_peak"
let well_low = vecmin(well)
echo "nwell_min_v = $&well_low"
* The supply is the largest voltage on any device unless the well falls below ground, which would put
* more than vdd across the follower's output PMOS.
let largest = vecmax(v(vdd))
let across_well = vecmax(v(vdd) - well)
if across_well > largest
  let largest = across_well
end
echo "largest_device_v = $&largest"
meas tran rail_hi max rail from=60u to=62u
meas tran rail_lo min rail from=60u to=62u
let rail_move = 1000*(rail_hi - rail_lo)
echo "rail_step_move_mv = $&rail_move"

* IDLE CURRENT
meas tran idle_current avg i(vsteps) from=18u to=19.9u
let idd_idle = -1e6*idle_current
echo "idle_ua = $&idd_idle"
.endc
.end
