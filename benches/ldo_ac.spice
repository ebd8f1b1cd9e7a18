LDO loop gain by voltage and current injection

* BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
renable vdd en 1k
vreference reference 0 {vref}
rreference reference vref 10k
xmirror ibias en nbias vdd 0 bias_mirror

* LOOP OPENED AT THE FEEDBACK TAP
* vinject carries the voltage injection and iinject the current one, each in its own analysis. The
* loop stays closed for the operating point in both. A voltage source alone would also read the
* signal that passes forward through the OTA's and the pass device's capacitances as loop gain above
* the crossover; the two injections together do not.
xldo vdd 0 en nbias vref fb_tap fb_in rail ldo
vinject fb_in fb_tap dc 0 ac 1
iinject 0 fb_tap dc 0 ac 0
iload rail 0 {iload}

.control
op
let rail_dc = v(rail)
echo "rail_v = $&rail_dc"

* VOLTAGE INJECTION
ac dec 40 1k 10g
let voltage_ratio = -v(fb_tap)/v(fb_in)

* CURRENT INJECTION
* i(vinject) runs from fb_in through the source to fb_tap, so the injected current that enters the
* OTA's side is -i(vinject) and the rest enters the divider's side.
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1k 10g
let into_input = -i(vinject)
let current_ratio = (1 - into_input)/into_input

* LOOP GAIN
* Both ratios err where the two sides' impedances are alike; their combination does not.
let tv = ac1.voltage_ratio
let loop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let voltage_db = db(tv)
* Curve for the datasheet's loop-gain plot (doc/plots.py), in the run's folder
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_phase
let loop_real = real(loop)
meas ac loop_gain_db find loop_db at=1k
meas ac voltage_gain_db find voltage_db at=1k
meas ac loop_real_low find loop_real at=1k

* A missed crossing leaves these at values that fail the row.
let ugf = 0
let phase_at_ugf = -360
if loop_gain_db > 0
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_at_ugf find loop_phase when loop_db=0 fall=1
end
if loop_real_low <= 0
  echo "loop gain is not negative feedback at 1 kHz"
  let phase_at_ugf = -360
end
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
* Highest gain from ten times the crossover up, to show that no second crossing follows
let above = 10*ugf
meas ac high_peak_db max loop_db from=above to=10g
echo "loop_gain_db = $&loop_gain_db"
echo "voltage_gain_db = $&voltage_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "high_peak_db = $&high_peak_db"
.endc
.end
