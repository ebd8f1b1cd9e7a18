LDO loop gain

* BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
renable vdd en 1k
vreference reference 0 {vref}
rreference reference vref 10k
xmirror ibias en nbias vdd 0 bias_mirror

* LOOP BROKEN AT THE FEEDBACK TAP
xldo vdd 0 en nbias vref fb_tap fb_in rail ldo
vinject fb_in fb_tap dc 0 ac 1
iload rail 0 {iload}

.control
op
let rail_dc = v(rail)
echo "rail_v = $&rail_dc"

ac dec 40 1k 10g
let loop = -v(fb_tap)/v(fb_in)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
* Curve for the datasheet's loop-gain plot (doc/plots.py), in the run's folder
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_phase
let loop_real = real(loop)
meas ac loop_gain_db find loop_db at=1k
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
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
