================================================
tuning_low, attempt 2: three varactors a node
================================================

Each tank node carried three separate 25 um varactors, which is the design.
The tuning bench ran with trapezoidal integration on the schematic core
(``signoff sim ... tuning``, build/dev_tuning2).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f at 0.2 V (MHz)
     - f at 1.0 V (MHz)
     - Steepest (MHz/V)
   * - typical
     - 3
     - 392.8
     - 416.4
     - 40.7
   * - slow_cold
     - 0
     - 397.0
     - 415.5
     - 40.9
   * - fast_hot
     - 6
     - 389.6
     - 416.7
     - 40.4

``tuning_high`` and ``tuning_gain`` were met at every corner and
``tuning_low`` at typical and fast_hot. At slow_cold the low end read
397.0 MHz against at most 395 MHz, with 18.5 MHz of range. Design notes,
section 1.2.
