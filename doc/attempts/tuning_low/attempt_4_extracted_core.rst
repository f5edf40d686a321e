===================================================
tuning_low, attempt 4: drawn and extracted core
===================================================

The tails were lengthened for the varactor's oxide rating at fast_hot
(design notes, section 3.12), the core was drawn and extracted, and the trim
was re-sized against the extracted wiring of about 117 fF a tank node
(section 3.19). The wiring is fixed capacitance, so the range at slow_cold fell
from 18.7 MHz on the schematic to 18 MHz.

At slow_cold, code 2 and vtune 0.2 V the extracted core read 397.39 MHz with a
50 ps step cap and 397.87 MHz with 10 ps (build/dev/stepcheck). With the
trapezoidal rule's phase loss added back the same runs read 397.90 and
397.89 MHz (section 3.26). ``tuning_high`` was met at 415.5 MHz.
