Vernier array conversion at bias code 7 (another with --at code=N)

.include $ROOT/spice/vernier_array.spice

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

* CHANNEL
xstart start clear sin vddl 0 edge_capture
xstop stop clear fin vddl 0 edge_capture
xdut sin fin
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16
+ vddl nwell 0 vernier_array
xshift1 q1 qb1 therm0 vdd 0 level_shifter
xshift2 q2 qb2 therm1 vdd 0 level_shifter
xshift3 q3 qb3 therm2 vdd 0 level_shifter
xshift4 q4 qb4 therm3 vdd 0 level_shifter
xshift5 q5 qb5 therm4 vdd 0 level_shifter
xshift6 q6 qb6 therm5 vdd 0 level_shifter
xshift7 q7 qb7 therm6 vdd 0 level_shifter
xshift8 q8 qb8 therm7 vdd 0 level_shifter
xshift9 q9 qb9 therm8 vdd 0 level_shifter
xshift10 q10 qb10 therm9 vdd 0 level_shifter
xshift11 q11 qb11 therm10 vdd 0 level_shifter
xshift12 q12 qb12 therm11 vdd 0 level_shifter
xshift13 q13 qb13 therm12 vdd 0 level_shifter
xshift14 q14 qb14 therm13 vdd 0 level_shifter
xshift15 q15 qb15 therm14 vdd 0 level_shifter
xshift16 q16 qb16 therm15 vdd 0 level_shifter

* RESET STATE
* Both lines low with clear high: inner nodes, buffers and NAND outputs at the rail. Without it the
* operating point at slow falls back to a transient one and stops there.
.nodeset v(xdut.xlead1.fm)=1.0 v(xdut.xlead1.sm)=1.0 v(xdut.xlead1.start_buffer)=1.0 v(xdut.xlead1.stop_buffer)=1.0 v(xdut.xlead1.na)=1.0 v(xdut.xlead1.nb)=1.0
.nodeset v(xdut.xlead2.fm)=1.0 v(xdut.xlead2.sm)=1.0 v(xdut.xlead2.start_buffer)=1.0 v(xdut.xlead2.stop_buffer)=1.0 v(xdut.xlead2.na)=1.0 v(xdut.xlead2.nb)=1.0
.nodeset v(xdut.xcell1.fm)=1.0 v(xdut.xcell1.sm)=1.0 v(xdut.xcell1.start_buffer)=1.0 v(xdut.xcell1.stop_buffer)=1.0 v(xdut.xcell1.na)=1.0 v(xdut.xcell1.nb)=1.0
.nodeset v(xdut.xcell2.fm)=1.0 v(xdut.xcell2.sm)=1.0 v(xdut.xcell2.start_buffer)=1.0 v(xdut.xcell2.stop_buffer)=1.0 v(xdut.xcell2.na)=1.0 v(xdut.xcell2.nb)=1.0
.nodeset v(xdut.xcell3.fm)=1.0 v(xdut.xcell3.sm)=1.0 v(xdut.xcell3.start_buffer)=1.0 v(xdut.xcell3.stop_buffer)=1.0 v(xdut.xcell3.na)=1.0 v(xdut.xcell3.nb)=1.0
.nodeset v(xdut.xcell4.fm)=1.0 v(xdut.xcell4.sm)=1.0 v(xdut.xcell4.start_buffer)=1.0 v(xdut.xcell4.stop_buffer)=1.0 v(xdut.xcell4.na)=1.0 v(xdut.xcell4.nb)=1.0
.nodeset v(xdut.xcell5.fm)=1.0 v(xdut.xcell5.sm)=1.0 v(xdut.xcell5.start_buffer)=1.0 v(xdut.xcell5.stop_buffer)=1.0 v(xdut.xcell5.na)=1.0 v(xdut.xcell5.nb)=1.0
.nodeset v(xdut.xcell6.fm)=1.0 v(xdut.xcell6.sm)=1.0 v(xdut.xcell6.start_buffer)=1.0 v(xdut.xcell6.stop_buffer)=1.0 v(xdut.xcell6.na)=1.0 v(xdut.xcell6.nb)=1.0
.nodeset v(xdut.xcell7.fm)=1.0 v(xdut.xcell7.sm)=1.0 v(xdut.xcell7.start_buffer)=1.0 v(xdut.xcell7.stop_buffer)=1.0 v(xdut.xcell7.na)=1.0 v(xdut.xcell7.nb)=1.0
.nodeset v(xdut.xcell8.fm)=1.0 v(xdut.xcell8.sm)=1.0 v(xdut.xcell8.start_buffer)=1.0 v(xdut.xcell8.stop_buffer)=1.0 v(xdut.xcell8.na)=1.0 v(xdut.xcell8.nb)=1.0
.nodeset v(xdut.xcell9.fm)=1.0 v(xdut.xcell9.sm)=1.0 v(xdut.xcell9.start_buffer)=1.0 v(xdut.xcell9.stop_buffer)=1.0 v(xdut.xcell9.na)=1.0 v(xdut.xcell9.nb)=1.0
.nodeset v(xdut.xcell10.fm)=1.0 v(xdut.xcell10.sm)=1.0 v(xdut.xcell10.start_buffer)=1.0 v(xdut.xcell10.stop_buffer)=1.0 v(xdut.xcell10.na)=1.0 v(xdut.xcell10.nb)=1.0
.nodeset v(xdut.xcell11.fm)=1.0 v(xdut.xcell11.sm)=1.0 v(xdut.xcell11.start_buffer)=1.0 v(xdut.xcell11.stop_buffer)=1.0 v(xdut.xcell11.na)=1.0 v(xdut.xcell11.nb)=1.0
.nodeset v(xdut.xcell12.fm)=1.0 v(xdut.xcell12.sm)=1.0 v(xdut.xcell12.start_buffer)=1.0 v(xdut.xcell12.stop_buffer)=1.0 v(xdut.xcell12.na)=1.0 v(xdut.xcell12.nb)=1.0
.nodeset v(xdut.xcell13.fm)=1.0 v(xdut.xcell13.sm)=1.0 v(xdut.xcell13.start_buffer)=1.0 v(xdut.xcell13.stop_buffer)=1.0 v(xdut.xcell13.na)=1.0 v(xdut.xcell13.nb)=1.0
.nodeset v(xdut.xcell14.fm)=1.0 v(xdut.xcell14.sm)=1.0 v(xdut.xcell14.start_buffer)=1.0 v(xdut.xcell14.stop_buffer)=1.0 v(xdut.xcell14.na)=1.0 v(xdut.xcell14.nb)=1.0
.nodeset v(xdut.xcell15.fm)=1.0 v(xdut.xcell15.sm)=1.0 v(xdut.xcell15.start_buffer)=1.0 v(xdut.xcell15.stop_buffer)=1.0 v(xdut.xcell15.na)=1.0 v(xdut.xcell15.nb)=1.0
.nodeset v(xdut.xcell16.fm)=1.0 v(xdut.xcell16.sm)=1.0 v(xdut.xcell16.start_buffer)=1.0 v(xdut.xcell16.stop_buffer)=1.0 v(xdut.xcell16.na)=1.0 v(xdut.xcell16.nb)=1.0
.nodeset v(xdut.xend.fm)=1.0 v(xdut.xend.sm)=1.0 v(xdut.xend.start_buffer)=1.0 v(xdut.xend.stop_buffer)=1.0 v(xdut.xend.na)=1.0 v(xdut.xend.nb)=1.0
.nodeset v(xstart.setb)=1.0 v(xstart.pull)=1.0 v(xstop.setb)=1.0 v(xstop.pull)=1.0

* THERM LOADS
.include $ROOT/benches/include/therm_loads.spice

.control
save vdd vrail#branch start stop sin fin xdut.xcell1.start_tap xdut.xcell1.stop_tap xdut.xcell16.start_tap xdut.xcell16.stop_tap
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
* MAX STEP
* Against a 1 ps run, 3 ps moves t16 by 0.09 ps and 5 ps by 0.33 ps, so 3 ps it is.
tran 1p 6.2n 0 3p

* ARRIVALS
meas tran start_pin when v(start)=v(vdd)/2 rise=1
meas tran stop_pin when v(stop)=v(vdd)/2 rise=1
meas tran start_line when v(sin)=0.5 rise=1
meas tran stop_line when v(fin)=0.5 rise=1
meas tran start_tap1 when v(xdut.xcell1.start_tap)=0.5 rise=1
meas tran stop_tap1 when v(xdut.xcell1.stop_tap)=0.5 rise=1
meas tran start_tap16 when v(xdut.xcell16.start_tap)=0.5 rise=1
meas tran stop_tap16 when v(xdut.xcell16.stop_tap)=0.5 rise=1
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
