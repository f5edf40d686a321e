====================
Akavco Design Notes
====================

1. Varactor and band plan
=========================

1.1 Large-signal capacitance
----------------------------

The varactor is the kit's sg13_lv_pmos with its gate on the tank node (at the
supply) and source, drain and n-well on ``vtune``. The ``varactor`` bench drives
the gate of one instance (W 25 um in 10 fingers, L 0.5 um) with a 403 MHz sine
of 0.3, 0.5 and 0.8 V peak about the supply and takes the capacitance from the
fundamental of the gate current, over ``vtune`` 0.2 to 1.0 V in 0.1 V steps.
The table gives the figures of that bench (``make varactor``, run
``build/varactor``) for one instance. The two halves are the capacitance lost
from 0.2 to 0.6 V and from 0.6 to 1.0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (V)
     - C at 0.2 V (fF)
     - C at 1.0 V (fF)
     - Lower half (fF)
     - Upper half (fF)
     - Steepest (fF/V)
     - Flattest (fF/V)
   * - typical
     - 0.3 / 0.5 / 0.8
     - 119.0 / 116.0 / 113.5
     - 48.0 / 49.6 / 63.4
     - 53.4 / 44.6 / 34.3
     - 17.6 / 21.9 / 15.8
     - 148 / 119 / 89
     - 20.7 / 27.0 / 0.3
   * - slow_cold
     - 0.3 / 0.5 / 0.8
     - 95.3 / 96.7 / 98.7
     - 45.0 / 46.3 / 59.9
     - 41.5 / 38.6 / 31.7
     - 8.8 / 11.9 / 7.0
     - 145 / 115 / 86
     - 11.8 / 8.6 / -24.4
   * - fast_hot
     - 0.3 / 0.5 / 0.8
     - 139.4 / 135.0 / 129.1
     - 53.3 / 56.5 / 71.2
     - 53.8 / 45.9 / 35.5
     - 32.3 / 32.7 / 22.5
     - 145 / 118 / 90
     - 42.4 / 54.9 / 22.1

The accumulation knee sits near ``vtune`` = vdd less 0.9 V, so at slow_cold the
upper half of the range holds only a fifth of the capacitance change. A larger
swing smears the knee, but at 0.8 V and 1.08 V the gate reaches inversion near
``vtune`` = 1.0 V and the slope changes sign (the negative flattest slope).

1.2 Sizing and attempts on the tuning range
-------------------------------------------

The tank moves about 130 MHz/pF at 403 MHz. The ``tuning`` bench chooses at each
corner the band code that maximises the smaller end margin, then measures the
frequency from 20-cycle runs of a running tank at ``vtune`` 0.2 to 1.0 V in
0.1 V steps. The steepest step is the gain figure. Attempt 1 ran with Gear
integration and attempts 2 and 3 with trapezoidal integration (section 2.8).

The swing in the core is 0.5 V or more at every corner, more than the 0.3 V that
the plan assumed for slow_cold, so the knee is smeared more than the 0.3 V
column suggests. At slow_cold the ratio of the range to the steepest slope is
0.45 V in the runs below. With the gain held at 45 MHz/V this allows at most
about 20.3 MHz, and the band code would then have to place 395 and 415 MHz inside
that range with 0.3 MHz to spare, with no gain margin at any corner. Each half
of the range also stays short of 12.5 MHz at slow_cold in every attempt. The
attempts are recorded below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Varactor a node
     - Corner
     - Code
     - f at 0.2 V (MHz)
     - f at 1.0 V (MHz)
     - Steepest (MHz/V)
     - Run
   * - 1
     - 2 x 25 um
     - typical / slow_cold / fast_hot
     - 3 / 0 / 6
     - 396.3 / 397.6 / 395.9
     - 412.1 / 409.9 / 414.4
     - 27.5 / 27.5 / 27.4
     - ``signoff run`` of this design, build/signoff/akavco
   * - 2
     - 3 x 25 um
     - typical / slow_cold / fast_hot
     - 3 / 0 / 6
     - 392.8 / 397.0 / 389.6
     - 416.4 / 415.5 / 416.7
     - 40.7 / 40.9 / 40.4
     - ``signoff sim ... tuning``, build/dev_tuning2
   * - 3
     - 3 x 27.5 um
     - typical / slow_cold
     - 2 / 0
     - 392.0 / 393.7
     - 417.8 / 413.6
     - 44.6 / 44.3
     - ``signoff sim ... tuning``, build/dev_tuning3

Attempt 3 gave 19.9 MHz of range at slow_cold, which moved the miss to
``tuning_high`` (413.6 MHz), and left 0.4 MHz/V of gain margin at typical.
Attempt 2 is the design. It meets ``tuning_high`` and ``tuning_gain`` at every
corner and ``tuning_low`` at typical and fast_hot, and misses ``tuning_low`` at
slow_cold by 2 MHz. The varactor connection is fixed by the specification, so
the row stays open with this record.

1.3 Band bank
-------------

Each bit is a pair of cap_cmim units from the two tank nodes to a differential
NMOS switch with pull-downs. One 5.2 um unit gives 41 fF on and about 10 fF off,
so the least significant bit is about 31 fF a node, a step of 4 to 6 MHz.
Off switch nodes are biased at half the supply through 200 kohm rppd from a
divider that ``en`` gates. The trim cmim (23 um square, 0.8 pF) puts code 4 near
403 MHz at typical, so that the corners stay inside the bank. The start-up
bench chose code 2 at slow_cold and code 7, the top of the bank, at fast_hot.

2. Design failures
==================

Each failure met while building the first cut is listed with its cause and fix.

2.1 Band bank with no effect
----------------------------

All band codes gave the same frequency to six digits. The band switches' source
and drain areas were written as ``ws*0.29`` with ``ws`` in metres, which is a
million times the intended area, so the junction capacitance tied the switch
nodes to ground whether the bit was on or off. The areas are now ``ws*0.29e-6``.

2.2 First frequency 15% high
----------------------------

The first core ran at 462 MHz with 0.38 pF of trim a node. The off-state residue
of the bank and the varactor at 0.6 V were smaller than the plan's budget. The
trim was raised to 0.86 pF a node after the bank was repaired.

2.3 No start-up without a step limit
------------------------------------

With Gear integration and no maximum time step the 10 uV kick never grew, and
the tank stayed at the supply. The solver's steps grew to nanoseconds and damped
the growing mode. Every transient now caps the step at 50 ps, about 50 points a
period.

2.4 Whole-macro run too slow
----------------------------

The first whole-macro netlist carried three full TSPC toggle stages and a spare
flip-flop as dummy loads, five varactor instances a node and bit inverters in
each bank, about 380 transistors. It simulated 0.23 us per CPU minute in normal
mode and 0.07 us per CPU minute in test mode, so the 12 us sequence would have
taken over an hour. The dummies were replaced by ``tspc_load``, a copy of the
divider's clock input stage, the varactors became two larger instances a node
(the same gate area, so the same mismatch), and the bit inverters are shared by
both banks. The same sequence now runs near 0.4 us per CPU minute in normal mode.

2.5 Squarer bias loop
---------------------

A single inverter with rppd feedback had 11 to 55 degrees of phase margin. Its
loop gain was about 17, and the resistor's own capacitance added lag near the
loop's unity-gain frequency. A diode-connected load cut the gain to 2 to 4 and
gave 88 degrees or more. A skewed second inverter gave only 40 to 44% duty at
0.3 V input, because the loop left too little gain to park the output at a rail,
so the offset now comes from a NAND stage whose series enable device raises its
trip point, followed by an output inverter. A 98 kohm feedback resistor moved
the input capacitance by 1.65 fF between on and off at slow_cold; 146 kohm in
four segments holds it below 1 fF.

2.6 Floating nodes in the gated TSPC stages
-------------------------------------------

With the header off, several dynamic nodes of the toggle stage held 0.2 to
0.7 V, because a PMOS passing a falling level stops near its threshold. Minimum
NMOS clamps driven by the inverted enable now hold every internal node at vss.

2.7 Order flip-flop window
--------------------------

The first flip-flop had a setup plus hold window of 221 ps at slow_cold. The
first stage's PMOS pair rose too slowly and a 0.5 um keeper held the output
node back. A wider two-finger pair, a longer data NMOS and 1 um keepers brought
the window to 132 ps; a longer header for leakage then gave 141 ps against the
150 ps budget.

2.8 Logic bridges double the run time
-------------------------------------

The first whole-macro run carried the test logic from the enable edge to the
end. Runs of the same netlist with and without the logic showed that even one
adc_bridge doubles the time points (642 rejected of 2,608 against 25 of 1,273
in 60 ns), whatever its thresholds, delays or the XSPICE convergence options.
The whole-macro bench now runs the enable edge and normal mode without the
logic, and test mode with the logic from a running tank. Trapezoidal
integration took 30% less CPU than Gear at the same 50 ps step cap, with the
frequency within 0.15%, and is used by every command bench.

2.9 Phase noise estimate above the stretch target
-------------------------------------------------

The ``noise`` bench estimates -100.6 dBc/Hz at 100 kHz at typical against the
-110 dBc/Hz stretch target (``signoff sim ... noise``, build/dev_noise, first
design). The loaded tank Q from the AC run is 23.8, but the noise factor taken
from ``.noise`` at the core's operating point is 75. That operating point has
every device at its balanced bias, which overstates the noise of a switching
pair, and the contributions have not been broken down yet. The 8 kohm lag
resistors at the coupling gates are a likely large term, because their noise
reaches the tank through the full gain of the coupling pairs. Capacitive source
degeneration of the coupling pairs would give the lag without a resistor at the
gates. The row is a stretch row and gates nothing.

2.10 Dead-oscillator count at fast_hot (open)
---------------------------------------------

In the ``.ci/run`` of this design the dead-oscillator measurement read 61 counts
at fast_hot and 0 at typical and slow_cold. The tank had stopped 200 ns after
``en`` fell, and squared I sat at 53 mV. An isolated start at fast_hot with
``en`` low and ``test_en`` high showed ``div_out`` rising 0.78 us after the
enable edge with its clock still, so the dynamic nodes of the TSPC stages are
not held at 85 C when the clock stops slightly above ground. The fix belongs in
the squarer (a hard rail when idle) or in the divider (a held state with a
stopped clock). The row ``dead_count`` stays on the pending list until then.

2.11 Divider deck without its upper level
-----------------------------------------

The divider bench instantiates ``tspc_div8``, which is not a listed leaf cell,
so signoff did not supply it and every run stopped with an unknown subcircuit.
The deck now includes ``cells/tspc_div8.spice`` itself.
