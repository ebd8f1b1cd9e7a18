LDO supply rejection

* BIAS
vsupply vdd 0 {vdd} ac 1
ibias vdd ibias {ibias}
renable vdd en 1k
vreference reference 0 {vref}
rreference reference vref 10k
xmirror ibias en nbias vdd 0 bias_mirror

* CLOSED LOOP
xldo vdd 0 en nbias vref fb fb rail ldo
iload rail 0 {iload}

.control
op
let rail_dc = v(rail)
echo "rail_v = $&rail_dc"

ac dec 20 100k 100meg
let rejection = -db(v(rail)/v(vdd))
meas ac rejection_db find rejection at=10meg
.endc
.end
