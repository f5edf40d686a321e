=============================
tuning_low, analysis
=============================

The specification fixes the varactor as the kit's thin-oxide sg13_lv_pmos
with its gate on the tank and its source, drain and n-well on ``vtune``. Its
accumulation knee sits near ``vtune`` = vdd less 0.9 V, so at slow_cold
(1.08 V) the upper half of the range holds only a fifth of the capacitance
change. The ratio of the range to the steepest local slope, the C-V width,
is 0.39 to 0.40 V at 0.4 V of swing, 0.43 to 0.44 V at 0.5 V and 0.46 V at
0.6 V at slow_cold, and it does not depend on the varactor's length from 0.25
to 2 um at equal gate area.

The tuning rows need 395 MHz at 0.2 V and 415 MHz at 1.0 V, 20 MHz of range,
with the largest local slope at most 45 MHz/V. At 0.42 to 0.45 V of width the
gain row allows at most 18.9 to 20.3 MHz, and the band code must still place
both ends inside that range. A larger swing widens the knee, but the swing is
bounded above by the varactor's oxide at fast_hot (the gate-to-well voltage is
the swing plus 1.1 V at ``vtune`` 0.2 V, against the kit's 1.65 V rating) and
by the fold of the tuning curve near ``vtune`` 1.0 V at the slow corners,
where the gate reaches inversion. The resistive tails tie the swing at
fast_hot to the swing at slow_cold by a ratio of 0.75 to 0.80.

With 18.2 MHz of range at slow_cold one end must miss, and the trim is set so
that the binding ``tuning_high`` is met and ``tuning_low`` misses by 2.5 MHz.
More varactor area (attempt 3) moves the miss to ``tuning_high`` and spends
the gain margin. Design notes, sections 1.1, 1.2, 3.12, 3.19, 3.27 and 3.28.
