=============================================
tuning_low, attempt 5: trim re-centred
=============================================

With the exact frequencies the tuning bench's rule chose code 3 at slow_cold,
394.54 to 412.28 MHz, which met ``tuning_low`` and missed the binding
``tuning_high`` by 2.7 MHz (design notes, section 3.27). A 20.79 um trim left
``tuning_high`` 0.18 MHz. The trim is now 20.74 um square. Code 2 then reads
397.50 to 415.64 MHz at slow_cold and code 3 394.15 to 411.83 MHz
(build/dev/ends_sc2), so the rule picks code 2 and ``tuning_high`` keeps
0.64 MHz. In the clean-clone ``.ci/run`` of commit 47acde5 the row read
397.5 MHz at slow_cold, 393.0 MHz at typical and 390.8 MHz at fast_hot, with
18.2 MHz of range at slow_cold.
