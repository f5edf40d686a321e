==============================================
tuning_low, attempt 1: two varactors a node
==============================================

Each tank node carried two sg13_lv_pmos varactors of 25 um (10 fingers,
0.5 um long). The tuning bench ran with Gear integration and 0.1 V steps on
the schematic core (``signoff run signoff/akavco.toml``, build/signoff/akavco,
first design).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f at 0.2 V (MHz)
     - f at 1.0 V (MHz)
     - Steepest (MHz/V)
   * - typical
     - 3
     - 396.3
     - 412.1
     - 27.5
   * - slow_cold
     - 0
     - 397.6
     - 409.9
     - 27.5
   * - fast_hot
     - 6
     - 395.9
     - 414.4
     - 27.4

The range was 12.2 to 18.4 MHz over the corners against the 20 MHz that the
two tuning rows need, with the gain far inside 45 MHz/V. Both ends missed at
slow_cold, so the varactor area was raised (attempt 2). Design notes,
section 1.2.
