Design notes
============

Failures met on the way, each with its cause and fix.

Threshold bracketing cost
-------------------------

The first bracketing search took six conversions a threshold on a synthetic transfer curve with a
common 1.3 ps offset, against three or four in the plan. The cause is the bisection from a bracket of
plus and minus the reach. The fix, not yet made, is to take the common offset from one threshold and
then confirm each other threshold with two conversions at the predicted value plus and minus half the
resolution.

Well-buffer follower error
--------------------------

The five-transistor follower's systematic error came out near 23 mV at the slow corner on the first
sizing, against a 4 mV budget. The cause is the sg13_lv NMOS pair's low gm/gds (about 45 to 70 even at
long L, set by DIBL) together with a mirror diode node that sits far from the output. A 4u/16u input
pair and an 80u/2u weak-inversion PMOS load brought it to 7.1 mV at slow (code 0) and 8.3 mV at fast
(code 15), and 1.6 and 4.0 mV at tt (bias bench, schematic). Meeting 4 mV would need a cascoded pair or
more gain, which is no longer a five-transistor OTA. The larger errors pull the range ends inward, so
fbb_low and fbb_high still hold with margin, and the cost is up to about 0.5 LSB of trim span at one end.

Mirror scaling by width
-----------------------

A single 8u/2u finger mirrored 7.2 times the 2u/2u diode instead of 4 times, because of the
narrow-width effect. Every mirror of nbias is therefore built from 2u fingers (ng) or repeated copies of
the unit device.

Well-bias mismatch
------------------

The bias bench was run once with 100 fixed-seed mismatch samples at tt, outside CI
(`signoff sim signoff/agrvernier.toml bias --corner tt --samples 100 -j 2`, schematic):
fbb_low 63.8 to 69.3 mV and fbb_high 318.1 to 323.9 mV, each with a sigma near 1.05 mV, so 3 sigma
is about 3.2 mV against the 8 mV offset budget.

Start-up bench time step
------------------------

The startup bench runs 62 us of the whole channel with the array idle. Its 20 ns maximum time step was
checked against a 5 ns one on the same deck at tt: settle_us 2.3456 and 2.3883 against 2.3464 and
2.3887, fbb_peak_mv 322.48 in both. The PWL corners of the enable, code and supply edges are
breakpoints, so the edges stay resolved at the coarser step.

LDO rejection at ss/85 C
------------------------

At ss/85 C, 1.08 V and 50 uA the rejection at 10 MHz is 24.3 dB, against the 26 dB design target and
the 20 dB limit. The pass device has about 93 mV across it there, below the model's saturation voltage
of about 0.15 V, so its gm/gds is only 4.3. At minimum length that output conductance does not fall
with width. Three attempts were recorded: W of 72u and 90u (23.5 and 22.3 dB), L of 0.15u and 0.18u at
the same W/L (23.0 and 20.9 dB), and W of 44u and 36u (24.6 and 24.7 dB, with less margin). The
56u/0.13u device (W/L 430) is kept. A larger pass device lowered both the margin and the rejection,
because it added gate capacitance without lowering the output conductance.

LDO error amplifier gain
------------------------

The five-transistor OTA gives about 64 kohm and a gain near 10.5 at tt, against 50 kohm and a gain
near 8 in the plan. Shorter inputs and narrower loads did not take it below about 60 kohm. The margin is
still 57 deg or more at every corner and load (ff/-40 C, 50 uA is the lowest), so the sizes stand.

Rail offset from mismatch
-------------------------

A scratch run of 40 mismatch seeds at tt and 10 uA gave a rail sigma of 9.1 mV (0.984 to 1.020 V), so
3 sigma is about 27 mV, past the 2.5% that the well-bias budget assumes. The minimum-length mirror loads
and the 2.5 um^2 input pair set it. No row holds the rail over mismatch yet, so the case is listed.

Rail overshoot at enable
------------------------

The rail peaks at 1.12 V at tt and 1.22 V at fast about 60 ns after en rises, because the OTA pulls the
pass gate up slowly and only the divider drains the rail. It settles well inside the 10 us allowed
(startup bench: 2.1 to 2.7 us to 1% of the rail and 5 mV of the well bias).
