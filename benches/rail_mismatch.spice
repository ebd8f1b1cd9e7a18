LDO rail over mismatch

* BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias}
renable vdd en 1k
vreference reference 0 {vref}
rreference reference vref 10k
xmirror ibias en nbias vdd 0 bias_mirror

* REGULATOR AT 10 UA
xldo vdd 0 en nbias vref fb fb rail ldo
iload rail 0 10u

.control
op
let rail_dc = v(rail)
let offset_mv = 1000*(v(fb) - v(vref))
echo "rail_v = $&rail_dc"
echo "offset_mv = $&offset_mv"
.endc
.end
