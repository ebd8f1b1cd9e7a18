Well bias at the ends of the code range
.include $ROOT/spice/bias_dac.spice
.include $ROOT/benches/include/well_bias_rail.spice

* TRIM
* Code 0 first; the control block steps it to 15 and then 7.
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0

* DEVICE UNDER TEST
xbias trim0 trim1 trim2 trim3 nwell rail vdd 0 en nbias bias_dac

.control
save v(rail) v(nwell) v(vdd) v(xbias.tap) i(vdd)

* CODE 0
op
let fbb_low_mv = (v(rail) - v(nwell))*1000
let error_low_mv = (v(nwell) - v(xbias.tap))*1000
echo "fbb_low_mv = $&fbb_low_mv"
echo "follower_error_low_mv = $&error_low_mv"
let level = v(vdd)
alter vtrim0 dc = $&level
alter vtrim1 dc = $&level
alter vtrim2 dc = $&level
alter vtrim3 dc = $&level

* CODE 15
op
let fbb_high_mv = (v(rail) - v(nwell))*1000
let error_high_mv = (v(nwell) - v(xbias.tap))*1000
echo "fbb_high_mv = $&fbb_high_mv"
echo "follower_error_high_mv = $&error_high_mv"
alter vtrim3 dc = 0

* CODE 7
* No latch sits in the well bias, so the operating point gives its idle current.
op
let fbb_mid_mv = (v(rail) - v(nwell))*1000
let idd_ua = -i(vdd)*1e6
echo "fbb_mid_mv = $&fbb_mid_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
