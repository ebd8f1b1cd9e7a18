Well buffer loop gain through fb

* CODE BITS
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}

* SUPPLIES
vdd vdd 0 {vdd}
vmirror vdd_mirror 0 {vdd}
iref vdd_mirror ibias {ibias}
* RAIL
vref vref_source 0 {vref}
rref vref_source vref 10k
xldo vdd_mirror 0 en nbias vref ldo_fb ldo_fb rail ldo

* CONTROLS
ven en_source 0 {vdd}
ren en_source en 1k
vtrim0 trim0_source 0 {vdd*bit0}
vtrim1 trim1_source 0 {vdd*bit1}
vtrim2 trim2_source 0 {vdd*bit2}
vtrim3 trim3_source 0 {vdd*bit3}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* DEVICE UNDER TEST
* The loop opens at fb, a gate, so the injected source sees no load and the DC path stays closed.
xmirror ibias en nbias vdd_mirror 0 bias_mirror
xstring rail 0 trim0 trim1 trim2 trim3 tap vdd dac_string
xbuffer vdd 0 en nbias tap fb nwell rail well_buffer
vinject fb nwell dc 0 ac 1
* WELL
xwell nwell 0 cparasitic c=1p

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
