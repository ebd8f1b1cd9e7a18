* Rail, bias current, enable and well load shared by the well-bias benches (bias, bias_ac).
* The LDO and the mirror draw from vdd_mirror, so i(vdd) is the well bias's own current.
* Each bench sets the trim sources trim0_source to trim3_source itself.

* SUPPLIES
vdd vdd 0 {vdd}
vmirror vdd_mirror 0 {vdd}
iref vdd_mirror ibias {ibias}

* RAIL
vref vref_source 0 {vref}
rref vref_source vref 10k
xmirror ibias en nbias vdd_mirror 0 bias_mirror
xldo vdd_mirror 0 en nbias vref ldo_fb ldo_fb rail ldo

* CONTROLS
ven en_source 0 {vdd}
ren en_source en 1k
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* WELL
xwell nwell 0 cparasitic c=1p
