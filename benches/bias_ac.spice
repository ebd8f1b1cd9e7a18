Well buffer loop gain through fb

* CODE BITS
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}

.include $ROOT/benches/include/well_bias_rail.spice

* TRIM
vtrim0 trim0_source 0 {vdd*bit0}
vtrim1 trim1_source 0 {vdd*bit1}
vtrim2 trim2_source 0 {vdd*bit2}
vtrim3 trim3_source 0 {vdd*bit3}

* DEVICE UNDER TEST
* The loop opens at fb, a gate, so the injected source sees no load and the DC path stays closed.
xstring rail 0 trim0 trim1 trim2 trim3 tap vdd dac_string
xbuffer vdd 0 en nbias tap fb nwell rail well_buffer
vinject fb nwell dc 0 ac 1

.control
save v(nwell) v(fb) v(rail) v(xstring.tap)
op
let fbb_mv = (v(rail) - v(nwell))*1000
echo "fbb_mv = $&fbb_mv"
ac dec 20 1 1g
let loop = -v(nwell)/v(fb)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
let loop_gain_db = loop_db[0]
echo "loop_gain_db = $&loop_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
