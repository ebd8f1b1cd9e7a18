agrvernier supply current with conversions at 1 MHz
.include $ROOT/spice/vernier_array.spice
.include $ROOT/spice/vernier_core.spice
.include $ROOT/spice/bias_dac.spice
.include $ROOT/spice/agrvernier.spice

xdut vdd 0 vref ibias en clear start stop trim0 trim1 trim2 trim3
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ agrvernier

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vref vref_source 0 {vref}
rref vref_source vref 10k
iibias 0 ibias {ibias}
ven en_source 0 {vdd}
ren en_source en 1k

* BIAS CODE
* Code 7, the nominal bias code at tt.
vtrim trim_source 0 {vdd}
rtrim0 trim_source trim0 1k
rtrim1 trim_source trim1 1k
rtrim2 trim_source trim2 1k
rtrim3 0 trim3 1k

* CONVERSIONS
* Once a microsecond, clear falls at 0.5 ns, start rises at 1 ns and stop 60 ps later, and clear rises
* again at 20 ns as start and stop fall. The next start comes 981 ns after clear rose.
vclear clear_source 0 pulse({vdd} 0 0.5n 100p 100p 19.4n 1u)
rclear clear_source clear 50
vstart start_source 0 pulse(0 {vdd} 1n 100p 100p 18.9n 1u)
rstart start_source start 50
vstop stop_source 0 pulse(0 {vdd} 1.06n 100p 100p 18.84n 1u)
rstop stop_source stop 50

* Nodesets near the settled rail and well help the operating point, which otherwise can fall back
* to a transient one on the array's latches.
.nodeset v(xdut.rail)=1.0 v(xdut.xchan.nwell)=0.814

* THERM LOADS
.include $ROOT/benches/include/therm_loads.spice

.control
save v(vdd) v(xdut.rail) i(vsupply) @iibias[current]
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
* Against a 0.25 ns run, a 1 ns maximum step moves the charge by 0.3% and 4 ns by 1.5%.
tran 0.1n 2u 0 1n

* CODE OF THE SECOND CONVERSION
* Read 5 ns after stop crosses half of vdd at its pin.
meas tran vdd_read find v(vdd) at=1.00611u
let code = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran bit find v(therm$k) at=1.00611u
  let code = code + (bit gt vdd_read/2)
end
echo "code = $&code"

* SECOND CYCLE
* The first cycle starts from the operating point, so the second one is measured. The supply current
* is back within 10 nA of its idle value 200 ns after clear rises, so the cycle's last 400 ns give the
* idle current.
let supply = -i(vsupply)
let pin = @iibias[current]
meas tran supply_cycle avg supply from=1u to=2u
meas tran pin_cycle avg pin from=1u to=2u
meas tran supply_idle avg supply from=1.6u to=2u
let idd = 1e6*(supply_cycle + pin_cycle)
let idle = 1e6*(supply_idle + pin_cycle)
let charge = 1e12*(supply_cycle - supply_idle)*1u
echo "idd_ua = $&idd"
echo "idle_ua = $&idle"
echo "charge_pc = $&charge"
.endc
.end
