=============================================
tuning_low, attempt 6: the second core
=============================================

The second core halves each inductor to 50 nH and doubles the varactors
(three 50 um instances a node), the band units (7.35 um) and every pair, so
the varactor keeps its share of the node capacitance, and its long, low-gm
pairs hold the swing within 0.41 to 0.50 V over the corners (design notes,
section 7). The slow_cold swing of 0.41 V does not widen the knee. With a
34.0 um trim the tuning bench's rule chose code 1 at slow_cold, 397.70 to
416.11 MHz, and a 34.1 um trim moved it to 397.02 to 415.34 MHz
(``build/dev/tune2_slow_cold`` and ``build/dev/tune3_slow_cold``), 18.3 MHz of
range with a largest slope of 43.7 MHz/V. ``tuning_high`` keeps 0.34 MHz and
``tuning_low`` misses by 2.0 MHz. At typical the same trim gives 392.7 to
416.7 MHz and at fast_hot 389.9 to 417.8 MHz, both rows met (clean-clone ``.ci/run`` of commit 95e3a0b). The range at
slow_cold did not change with the inductance, as the analysis predicts,
because it is set by the varactor's C-V width at the slow_cold swing.
