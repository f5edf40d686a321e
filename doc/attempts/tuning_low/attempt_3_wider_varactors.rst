=================================================
tuning_low, attempt 3: three 27.5 um varactors
=================================================

Each of the three varactors a node was widened from 25 to 27.5 um, 10% more
gate area, to buy range at slow_cold (``signoff sim ... tuning``,
build/dev_tuning3, schematic core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f at 0.2 V (MHz)
     - f at 1.0 V (MHz)
     - Steepest (MHz/V)
   * - typical
     - 2
     - 392.0
     - 417.8
     - 44.6
   * - slow_cold
     - 0
     - 393.7
     - 413.6
     - 44.3

The range at slow_cold grew to 19.9 MHz and ``tuning_low`` was met there,
but ``tuning_high`` then missed at 413.6 MHz, and the steepest slope at
typical left only 0.4 MHz/V of margin on 45 MHz/V. The larger varactor moves
the miss from one end to the other and spends the gain margin, so the design
returned to attempt 2. Design notes, section 1.2.
