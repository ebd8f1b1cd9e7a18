Vernier core conversion at bias code 7 (another with --at code=N)

.include $ROOT/spice/vernier_array.spice
.include $ROOT/spice/vernier_core.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vrail rail_source 0 1.0
rrail rail_source vddl 1
* the well of bias code N, as the well buffer sets it from the string (0.814 V at code 7)
.param code=7
vwell well_source 0 {1.0 - 0.065 - 0.01733*code}
rwell well_source nwell 1k
cwell nwell vddl 10p

* PINS
* clear falls at 0.3 ns; start rises at 1 ns and stop 60 ps later.
vclear clear_source 0 pwl(0 {vdd} 200p {vdd} 300p 0)
rclear clear_source clear 50
vstart start_source 0 pwl(0 0 1n 0 1.1n {vdd})
rstart start_source start 50
vstop stop_source 0 pwl(0 0 1.06n 0 1.16n {vdd})
rstop stop_source stop 50

* CORE
xdut start stop clear
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ vddl nwell vdd 0 vernier_core

* RESET STATE
* Both lines low with clear high: inner nodes, buffers and NAND outputs at the rail. Without it the
* operating point at slow falls back to a transient one and stops there.
.nodeset v(xdut.xarray.xlead1.fm)=1.0 v(xdut.xarray.xlead1.sm)=1.0 v(xdut.xarray.xlead1.start_buffer)=1.0 v(xdut.xarray.xlead1.stop_buffer)=1.0 v(xdut.xarray.xlead1.na)=1.0 v(xdut.xarray.xlead1.nb)=1.0
.nodeset v(xdut.xarray.xlead2.fm)=1.0 v(xdut.xarray.xlead2.sm)=1.0 v(xdut.xarray.xlead2.start_buffer)=1.0 v(xdut.xarray.xlead2.stop_buffer)=1.0 v(xdut.xarray.xlead2.na)=1.0 v(xdut.xarray.xlead2.nb)=1.0
.nodeset v(xdut.xarray.xcell1.fm)=1.0 v(xdut.xarray.xcell1.sm)=1.0 v(xdut.xarray.xcell1.start_buffer)=1.0 v(xdut.xarray.xcell1.stop_buffer)=1.0 v(xdut.xarray.xcell1.na)=1.0 v(xdut.xarray.xcell1.nb)=1.0
.nodeset v(xdut.xarray.xcell2.fm)=1.0 v(xdut.xarray.xcell2.sm)=1.0 v(xdut.xarray.xcell2.start_buffer)=1.0 v(xdut.xarray.xcell2.stop_buffer)=1.0 v(xdut.xarray.xcell2.na)=1.0 v(xdut.xarray.xcell2.nb)=1.0
.nodeset v(xdut.xarray.xcell3.fm)=1.0 v(xdut.xarray.xcell3.sm)=1.0 v(xdut.xarray.xcell3.start_buffer)=1.0 v(xdut.xarray.xcell3.stop_buffer)=1.0 v(xdut.xarray.xcell3.na)=1.0 v(xdut.xarray.xcell3.nb)=1.0
.nodeset v(xdut.xarray.xcell4.fm)=1.0 v(xdut.xarray.xcell4.sm)=1.0 v(xdut.xarray.xcell4.start_buffer)=1.0 v(xdut.xarray.xcell4.stop_buffer)=1.0 v(xdut.xarray.xcell4.na)=1.0 v(xdut.xarray.xcell4.nb)=1.0
.nodeset v(xdut.xarray.xcell5.fm)=1.0 v(xdut.xarray.xcell5.sm)=1.0 v(xdut.xarray.xcell5.start_buffer)=1.0 v(xdut.xarray.xcell5.stop_buffer)=1.0 v(xdut.xarray.xcell5.na)=1.0 v(xdut.xarray.xcell5.nb)=1.0
.nodeset v(xdut.xarray.xcell6.fm)=1.0 v(xdut.xarray.xcell6.sm)=1.0 v(xdut.xarray.xcell6.start_buffer)=1.0 v(xdut.xarray.xcell6.stop_buffer)=1.0 v(xdut.xarray.xcell6.na)=1.0 v(xdut.xarray.xcell6.nb)=1.0
.nodeset v(xdut.xarray.xcell7.fm)=1.0 v(xdut.xarray.xcell7.sm)=1.0 v(xdut.xarray.xcell7.start_buffer)=1.0 v(xdut.xarray.xcell7.stop_buffer)=1.0 v(xdut.xarray.xcell7.na)=1.0 v(xdut.xarray.xcell7.nb)=1.0
.nodeset v(xdut.xarray.xcell8.fm)=1.0 v(xdut.xarray.xcell8.sm)=1.0 v(xdut.xarray.xcell8.start_buffer)=1.0 v(xdut.xarray.xcell8.stop_buffer)=1.0 v(xdut.xarray.xcell8.na)=1.0 v(xdut.xarray.xcell8.nb)=1.0
.nodeset v(xdut.xarray.xcell9.fm)=1.0 v(xdut.xarray.xcell9.sm)=1.0 v(xdut.xarray.xcell9.start_buffer)=1.0 v(xdut.xarray.xcell9.stop_buffer)=1.0 v(xdut.xarray.xcell9.na)=1.0 v(xdut.xarray.xcell9.nb)=1.0
.nodeset v(xdut.xarray.xcell10.fm)=1.0 v(xdut.xarray.xcell10.sm)=1.0 v(xdut.xarray.xcell10.start_buffer)=1.0 v(xdut.xarray.xcell10.stop_buffer)=1.0 v(xdut.xarray.xcell10.na)=1.0 v(xdut.xarray.xcell10.nb)=1.0
.nodeset v(xdut.xarray.xcell11.fm)=1.0 v(xdut.xarray.xcell11.sm)=1.0 v(xdut.xarray.xcell11.start_buffer)=1.0 v(xdut.xarray.xcell11.stop_buffer)=1.0 v(xdut.xarray.xcell11.na)=1.0 v(xdut.xarray.xcell11.nb)=1.0
.nodeset v(xdut.xarray.xcell12.fm)=1.0 v(xdut.xarray.xcell12.sm)=1.0 v(xdut.xarray.xcell12.start_buffer)=1.0 v(xdut.xarray.xcell12.stop_buffer)=1.0 v(xdut.xarray.xcell12.na)=1.0 v(xdut.xarray.xcell12.nb)=1.0
.nodeset v(xdut.xarray.xcell13.fm)=1.0 v(xdut.xarray.xcell13.sm)=1.0 v(xdut.xarray.xcell13.start_buffer)=1.0 v(xdut.xarray.xcell13.stop_buffer)=1.0 v(xdut.xarray.xcell13.na)=1.0 v(xdut.xarray.xcell13.nb)=1.0
.nodeset v(xdut.xarray.xcell14.fm)=1.0 v(xdut.xarray.xcell14.sm)=1.0 v(xdut.xarray.xcell14.start_buffer)=1.0 v(xdut.xarray.xcell14.stop_buffer)=1.0 v(xdut.xarray.xcell14.na)=1.0 v(xdut.xarray.xcell14.nb)=1.0
.nodeset v(xdut.xarray.xcell15.fm)=1.0 v(xdut.xarray.xcell15.sm)=1.0 v(xdut.xarray.xcell15.start_buffer)=1.0 v(xdut.xarray.xcell15.stop_buffer)=1.0 v(xdut.xarray.xcell15.na)=1.0 v(xdut.xarray.xcell15.nb)=1.0
.nodeset v(xdut.xarray.xcell16.fm)=1.0 v(xdut.xarray.xcell16.sm)=1.0 v(xdut.xarray.xcell16.start_buffer)=1.0 v(xdut.xarray.xcell16.stop_buffer)=1.0 v(xdut.xarray.xcell16.na)=1.0 v(xdut.xarray.xcell16.nb)=1.0
.nodeset v(xdut.xarray.xend.fm)=1.0 v(xdut.xarray.xend.sm)=1.0 v(xdut.xarray.xend.start_buffer)=1.0 v(xdut.xarray.xend.stop_buffer)=1.0 v(xdut.xarray.xend.na)=1.0 v(xdut.xarray.xend.nb)=1.0
.nodeset v(xdut.xstart.setb)=1.0 v(xdut.xstart.pull)=1.0 v(xdut.xstop.setb)=1.0 v(xdut.xstop.pull)=1.0

* THERM LOADS
.include $ROOT/benches/include/therm_loads.spice

.control
save vdd vrail#branch start stop xdut.sin xdut.fin xdut.xarray.xcell1.start_tap xdut.xarray.xcell1.stop_tap
+ xdut.xarray.xcell16.start_tap xdut.xarray.xcell16.stop_tap
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
* MAX STEP
* Against a 1 ps run, 3 ps moves t16 by 0.09 ps and 5 ps by 0.33 ps, so 3 ps it is.
tran 1p 6.2n 0 3p

* ARRIVALS
meas tran start_pin when v(start)=v(vdd)/2 rise=1
meas tran stop_pin when v(stop)=v(vdd)/2 rise=1
meas tran start_line when v(xdut.sin)=0.5 rise=1
meas tran stop_line when v(xdut.fin)=0.5 rise=1
meas tran start_tap1 when v(xdut.xarray.xcell1.start_tap)=0.5 rise=1
meas tran stop_tap1 when v(xdut.xarray.xcell1.stop_tap)=0.5 rise=1
meas tran start_tap16 when v(xdut.xarray.xcell16.start_tap)=0.5 rise=1
meas tran stop_tap16 when v(xdut.xarray.xcell16.stop_tap)=0.5 rise=1
let pin_ps = (stop_pin - start_pin)*1e12
let line_ps = (stop_line - start_line)*1e12
let d1 = (stop_tap1 - start_tap1)*1e12
let d16 = (stop_tap16 - start_tap16)*1e12
* T1 and T16: pin interval less the arrival difference at the cell's arbiter inputs, taking the
* arbiter's own offset as zero.
let t1 = pin_ps - d1
let t16 = pin_ps - d16
let step = (t16 - t1)/15
echo "pin_interval_ps = $&pin_ps"
echo "line_interval_ps = $&line_ps"
echo "d1_ps = $&d1"
echo "t1_ps = $&t1"
echo "d16_ps = $&d16"
echo "t16_ps = $&t16"
echo "step_ps = $&step"
let t1_lsb = t1/step
echo "t1_lsb = $&t1_lsb"

* CHARGE
* drawn from the rail through the conversion, both edge captures included
meas tran rail_charge integ vrail#branch from=0.9n to=6.1n
let charge_pc = -rail_charge*1e12
echo "charge_pc = $&charge_pc"

* CODE
* Read 5 ns after stop crosses half of vdd at its pin.
meas tran vdd_read find v(vdd) at=6.11n
let code = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bit find v(therm$k) at=6.11n
  let code = code + (bit gt vdd_read/2)
end
echo "code = $&code"
.endc
.end
