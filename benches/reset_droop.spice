rail recovery after a reset's charge draw
xmirror ibias en nbias vdd 0 bias_mirror
xldo vdd 0 en nbias vref fb fb rail ldo

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vref vref_src 0 {vref}
rref vref_src vref 10k
iibias 0 ibias {ibias}
ven en_src 0 {vdd}
ren en_src en 1k

* RESET CHARGE
* 3 pC in 1 ns at 1 us, the upper end of a reset's draw from the rail
iswitch rail 0 pwl(0 0 1u 0 1.0002u 3m 1.0008u 3m 1.001u 0)

.control
save v(rail)
tran 0.1n 1.3u 0 1n
meas tran rail_before avg v(rail) from=0.9u to=0.999u
meas tran rail_low min v(rail) from=1u to=1.1u
meas tran rail_5n find v(rail) at=1.005u
meas tran rail_100n find v(rail) at=1.1u
let droop = 1000*(rail_before - rail_low)
let early = 1000*(rail_before - rail_5n)
let late = 100*abs(rail_before - rail_100n)/rail_before
echo "droop_mv = $&droop"
echo "error_5ns_mv = $&early"
echo "error_100ns_pct = $&late"
.endc
.end
