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
integration and attempts 2 and 3 with trapezoidal integration (section 3.8).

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
divider that ``en`` gates. Each bit reaches the divider through its own
transmission gate, which is open only while the bit is off, so the pull-downs
of the on bits no longer load the divider (section 3.14). The trim cmim
(20.69 um square, about 0.66 pF on the extracted core) places code 2 at
slow_cold so that the tuning bench's choice meets ``tuning_high`` (section
3.19). The band-step table is in section 4.

2. Drawn core
=============

``layout/qvco_core.py`` draws ``qvco_core`` from the PDK's PCells and reads
every device size from ``cells/qvco_core.spice`` when it runs, so a resized
device is redrawn without editing the script. The I half is on the left and
the Q half is its mirror image on the right. From the bottom the rows are:

* resistors (tails, coupling-gate lags, the bias divider) and the four trim
  cmim, with the divider at the centre;
* the transistors, with the shared enable and bit logic at the centre in a
  vdd n-well and, outward in each half, the coupling pair as
  dummy-ABBAAB-dummy, the cross-coupled pair as dummy-ABBAABBA-dummy and the
  tail switches (dummies have gate, source and drain on vss);
* the varactors in one n-well on vtune, p n n p p n in each half between
  dummies tied to vtune, with a well tap after every unit;
* each bank bit's switch, pull-downs and bias resistors directly under its
  cmim units, and the bank's cmim units above them.

A ptap guard ring surrounds the cell, with two full-width ptap strips inside
for latch-up. Every port is labelled on the metal that carries it. The cell
measures 277.3 x 197.4 um. DRC finds no error, LVS matches 105 devices and 11
ports, and the extracted tank nodes carry about 115 to 121 fF of wiring each,
with the n node of each tank 3.7 to 5.6 fF above the p node.

The extraction is taken from ``layout/extract.toml``, because the sign-off
configurations name the joined netlist, which must exist before they can be
read (section 3.17). The coupling pair has three fingers and each node three
varactors, so their centroids sit a third of a unit off, and bit 0 of the bank
(one unit a node) cannot be common-centroid.

3. Design failures
==================

Each failure met while building the first cut is listed with its cause and fix.

3.1 Band bank with no effect
----------------------------

All band codes gave the same frequency to six digits. The band switches' source
and drain areas were written as ``ws*0.29`` with ``ws`` in metres, which is a
million times the intended area, so the junction capacitance tied the switch
nodes to ground whether the bit was on or off. The areas are now ``ws*0.29e-6``.

3.2 First frequency 15% high
----------------------------

The first core ran at 462 MHz with 0.38 pF of trim a node. The off-state residue
of the bank and the varactor at 0.6 V were smaller than the plan's budget. The
trim was raised to 0.86 pF a node after the bank was repaired.

3.3 No start-up without a step limit
------------------------------------

With Gear integration and no maximum time step the 10 uV kick never grew, and
the tank stayed at the supply. The solver's steps grew to nanoseconds and damped
the growing mode. Every transient now caps the step at 50 ps, about 50 points a
period.

3.4 Whole-macro run too slow
----------------------------

The first whole-macro netlist carried three full TSPC toggle stages and a spare
flip-flop as dummy loads, five varactor instances a node and bit inverters in
each bank, about 380 transistors. It simulated 0.23 us per CPU minute in normal
mode and 0.07 us per CPU minute in test mode, so the 12 us sequence would have
taken over an hour. The dummies were replaced by ``tspc_load``, a copy of the
divider's clock input stage, the varactors became two larger instances a node
(the same gate area, so the same mismatch), and the bit inverters are shared by
both banks. The same sequence now runs near 0.4 us per CPU minute in normal mode.

3.5 Squarer bias loop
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

3.6 Floating nodes in the gated TSPC stages
-------------------------------------------

With the header off, several dynamic nodes of the toggle stage held 0.2 to
0.7 V, because a PMOS passing a falling level stops near its threshold. Minimum
NMOS clamps driven by the inverted enable now hold every internal node at vss.

3.7 Order flip-flop window
--------------------------

The first flip-flop had a setup plus hold window of 221 ps at slow_cold. The
first stage's PMOS pair rose too slowly and a 0.5 um keeper held the output
node back. A wider two-finger pair, a longer data NMOS and 1 um keepers brought
the window to 132 ps; a longer header for leakage then gave 141 ps against the
150 ps budget.

3.8 Logic bridges double the run time
-------------------------------------

The first whole-macro run carried the test logic from the enable edge to the
end. Runs of the same netlist with and without the logic showed that even one
adc_bridge doubles the time points (642 rejected of 2,608 against 25 of 1,273
in 60 ns), whatever its thresholds, delays or the XSPICE convergence options.
The whole-macro bench now runs the enable edge and normal mode without the
logic, and test mode with the logic from a running tank. Trapezoidal
integration took 30% less CPU than Gear at the same 50 ps step cap, with the
frequency within 0.15%, and is used by every command bench.

3.9 Phase noise estimate above the stretch target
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

3.10 Dead-oscillator count at fast_hot
--------------------------------------

In the first ``.ci/run`` of the macro the dead-oscillator measurement read 61
counts at fast_hot and 0 at typical and slow_cold. A dead start rebuilt by hand
with the first cells at fast_hot, with the divider's clock parked at 53 mV,
showed the cause. Node b of the first toggle stage floated at 0.52 to 0.63 V
and q sagged from 1.25 V, so the stage output drifted up and gave the next
stage a slow false clock edge about 0.96 us after enable. Every node of a
TSPC stage floats in one clock phase or the other, and the ripple stages park
with their clocks high or low depending on the count, so both phases must
hold. Two fixes were made at the cause.

* The squarer's output parked 53 mV above ground at fast_hot, because the
  offset left its second stage near 0.83 V. A weak PMOS (0.15/0.5 um) from the
  second stage to vdd, gated by the output, lifts that stage once the output
  is low, so an idle input now parks the output at 0.84 mV at fast_hot. At
  0.15/0.13 um its hysteresis gave 0% duty at slow_cold, and at 1 um the idle
  level was 3.7 mV. The duty at slow_cold fell from 50% to 45%.
* Each toggle stage has weak keepers (0.15/0.5 um) on q and b, both fed from
  the gated rail. The pull-downs return through the stacks' inner nodes, so
  they act only in the phase where the stack conducts and never fight the
  precharge. Node a, which is only ever left floating low, has a 0.15/10 um
  leaker of about 2 uA. A keeper on a gated by the output was tried first and
  discharged a before b had evaluated on the slow clock edges of the third
  stage, which then missed toggles. The divider's running current rose from
  16.2 to 25.0 uA at fast_hot.

The ``divider`` deck now parks its clock at 1 mV and at 60 mV for 4 us after a
run and after a restart, and counts edges on every stage output. It read 10
edges at fast_hot with the first cells and 0 with the new ones at every
corner and crossing that was run (row ``divider_idle_hold``). The
dead-oscillator measurement became its own bench, ``dead``, which judges
``dead_count`` as before.

3.11 Divider deck without its upper level
-----------------------------------------

The divider bench instantiates ``tspc_div8``, which is not a listed leaf cell,
so signoff did not supply it and every run stopped with an unknown subcircuit.
The deck now includes ``cells/tspc_div8.spice`` itself.

3.12 Varactor oxide at the tuning ends
--------------------------------------

The stress figures were first taken at ``vtune`` 0.6 V only. At vtune 0.2 V the
varactor's gate-to-well voltage is the supply plus the swing less 0.2 V, which
reached 1.659 V at fast_hot with code 6, above the PDK's 1.65 V rating
(SG13G2 Process Specification, sections 2.1 and 2.2). The ``tuning`` bench now
measures every stress term at both ends of the range with its chosen code, at
every corner, and two rows judge the largest: ``oxide_rating`` against the
rating and ``oxide_stress_ends`` against the project's 1.5 V derating.

The varactor sees 1.12 V plus the swing at fast_hot, so the rating allows at
most 0.53 V of swing there and the derating 0.38 V. The resistive tails tie
the fast_hot swing to the slow_cold swing, which must stay above 0.3 V. Three
attempts lengthened all four tails. Each ran the ``tuning`` bench at fast_hot
and slow_cold on the schematic, from a copy of the configuration whose core
netlist had the scaled tails (``signoff sim build/f1a/akavco.toml tuning`` and
so on). Attempt 3 ran the ``startup`` bench at slow_cold in place of the
slow_cold tuning run. The swing is the amplitude at the chosen code at vtune
0.2 V (fast_hot) and 0.6 V (slow_cold).

.. list-table::
   :header-rows: 1

   * - Tails
     - fast_hot swing (V)
     - slow_cold swing (V)
     - Ratio
     - Largest stress (V)
     - Steepest slope (MHz/V)
     - Result
   * - First cut, 15 and 19 um
     - 0.561
     - 0.519
     - 1.08
     - 1.659
     - 40.6
     - misses the rating
   * - 1: 18 and 22.8 um
     - 0.527
     - 0.470
     - 1.12
     - 1.628
     - 42.9
     - the design, meets the rating
   * - 2: 21 and 26.6 um
     - 0.497
     - 0.425
     - 1.17
     - 1.599
     - 45.3
     - misses ``tuning_gain`` at slow_cold
   * - 3: 27 and 34.2 um
     - 0.444
     - 0.335
     - 1.33
     - 1.549
     - 46.0
     - misses ``tuning_gain`` at fast_hot, 0.335 V at slow_cold
   * - 4: 21 and 26.6 um, extracted core
     - 0.523
     - 0.435
     - 1.20
     - 1.626
     - 42.4
     - the design, meets the rating

Lengthening the tails moves the circuit out of voltage limiting, so the
fast_hot swing falls more slowly than the slow_cold swing. Carried on to 0.38 V
at fast_hot, the trend of the table leaves about 0.27 V at slow_cold, below the
0.3 V start-up row. A smaller swing also sharpens the varactor's knee. At
slow_cold the tuning range over the steepest 0.1 V slope was 0.451 V with the
first cut (swing 0.50 V at vtune 0.2 V), 0.437 V with attempt 1 (0.45 V) and
0.417 V with attempt 2 (0.41 V), against the 0.444 V that 20 MHz within
45 MHz/V needs. The 1.5 V derating at the tuning ends is therefore out of reach
with resistive tails and the fixed varactor connection, and
``oxide_stress_ends`` stays listed with its best figure.

Attempt 1 was the design on the schematic. On the extracted core (attempt 4,
``signoff sim signoff/akavco.toml tuning`` at each corner, build/ext4_tuning_*)
the tuning bench chose code 7 at fast_hot, whose swing of 0.557 V with
attempt 1's tails took the varactor to 1.659 V again. The extracted wiring is
fixed capacitance, which lowered the steepest slope at slow_cold to 40.3
MHz/V, so attempt 2's tails now fit inside 45 MHz/V. They are the design, at
1.626 V at fast_hot and 42.4 MHz/V at slow_cold, with every row that was met
before still met.

3.13 Flat top of the tuning curve
---------------------------------

At slow_cold the first cut's curve flattened to 0.89 MHz/V between vtune 0.9
and 1.0 V with code 0 (``signoff sim ... tuning --corner slow_cold``,
build/dev_tuning_slow_cold). At 1.08 V supply and vtune 1.0 V the negative
swing takes the gate 0.4 V below the well, which starts to invert the channel
and raises the capacitance again. The smaller swing of attempt 1 raised the
smallest slope to 4.2 MHz/V on the schematic. Row ``kvco_min`` holds it at
1 MHz/V or more at every corner.

3.14 Band bias with the code
----------------------------

The shared off-bit bias node was loaded by the 200 kohm resistors of every on
bit, whose switch nodes sit at ground, so it fell to a sixth of the supply at
code 4. Each bit now has its own bias node, joined to the divider by a
transmission gate driven by the bit's control, so an on bit leaves the divider
alone.

3.15 Start state of the short runs
----------------------------------

The short runs started from ``.ic`` node voltages without ``uic``. The
operating point then held ip 0.4 V above the supply across the inductor's
8.44 ohm, about 47 mA, and the first nanoseconds swung the tank far outside the
rails. The short runs now start from the operating point with every node
consistent, and a differential charge kick on each tank, Q a quarter cycle
after I, sets the I-leading mode at about 0.3 V. Row ``start_state`` holds the
largest excursion from the supply in the first 10 ns at 1.2 times the settled
amplitude or less. On the schematic it read 0.75 at slow_cold and 0.91 at
fast_hot.

3.16 Step cap of the long start-up runs
---------------------------------------

The trapezoidal rule adds no damping, so the step cap only sets the sampling of
the waveform and a small frequency error. The same start-up deck at typical
(``build/dev_step``, run by hand from the bench's deck) gave 0.5505 V, 63.4 ns
and 90.000 degrees at a 50 ps cap and 0.5504 V, 63.6 ns and 90.000 degrees at
80 ps, with 34% less CPU. The frequency read 0.2% lower at 80 ps. The long
runs of ``startup`` and ``wrongmode``, which judge no frequency, use 80 ps.
Every run whose frequency is judged keeps 50 ps.

3.17 Extracted core split into fingers
--------------------------------------

Magic writes every gate finger as its own device, so the extracted core held
246 MOS instances against 60 in the schematic (each varactor node alone
carries 30 fingers), and the ``core`` bench took 265 s of CPU against 60 s on
the schematic. ``layout/merge_fingers.py`` joins fingers with the same model,
length and four nets into one device with the summed width, junction areas and
perimeters and ``ng`` set to the finger count, and copies every other line,
the wiring capacitance included. The joined netlist is the core's
``extracted`` netlist in both configurations, and the same bench took 83 s.
It describes the devices as the schematic does, through the PDK model's own
``ng``. The three varactors of a node become one device of three times the
area, which has the same mismatch as the three averaged. With the fingers
apart the frequency read 0.7% lower, because each finger then carries its own
gate-edge terms.

3.18 Band steps lost in the first layout
----------------------------------------

On the first extracted core the band steps shrank to about 40% of the
schematic's (1.7 MHz for the least significant bit at slow_cold against
3.9 MHz). Each bit's switch nodes x and y ran on adjacent tracks across the
cell, with 17 to 26 fF between them and 38 to 67 fF on each. With the switch
off, the x-to-y coupling joins the two units in series across the tank, so the
off state kept much of the on-state capacitance. The bank was redrawn with
each bit's switch, pull-downs and bias resistors directly under its units and
x and y apart, which brought the x-to-y coupling to 0.7 to 1.6 fF and each
switch node to 7 to 14 fF, and cut the tank nodes' wiring from about 130 fF to
about 117 fF. The cell grew from 259 x 175 um to 277 x 197 um.

3.19 Trim against the extracted wiring
--------------------------------------

The schematic carried 25 fF of estimated wiring on each tank node and the
extracted core about 117 fF. The extracted range at slow_cold is 18 MHz
against 18.7 MHz on the schematic, because the wiring is fixed capacitance,
so at slow_cold one end of the range must miss and the trim decides which.
The tuning bench picks the code whose worse end margin is largest. With a
20.6 um trim and attempt 4's tails it picked code 3 at slow_cold (394.7 to
412.5 MHz), which would have traded the met ``tuning_high`` for
``tuning_low``. The trim is 20.69 um square, which lowers every frequency by
about 0.4 MHz. The bench then picks code 2 at slow_cold (397.4 to 415.5 MHz)
with a worse end margin 0.9 MHz better than code 3's, and ``tuning_high``
stays met with 0.5 MHz to spare.

3.20 Cost of the live test-mode run
-----------------------------------

With the test path enabled, the four squarers switch rail to rail at the
oscillation frequency and the divider and the logic's bridges follow, so the
solver takes far more steps than in normal mode. On the extracted core the
live run of the whole bench took about 11 to 13 CPU minutes for each
simulated microsecond, against about 3.5 in normal mode. The same 0.6 us of
the live run at typical took 267 s, 176 s without the logic, and more than
353 s when the run ended on ngspice's ``stop when`` condition on ``done``
(build/ab, decks run by hand). The live run therefore has a fixed length,
23.5 reference cycles after ``start`` plus 100 ns, and a later ``done`` fails
the bench. Both whole-bench runs cap the step at 80 ps.

3.21 Dead-oscillator bench too long
-----------------------------------

The first ``dead`` bench repeated the whole 4.8 us live measurement at 5 MHz
before its dead one, and at fast_hot it had covered 2.8 us of its 9.9 us after
30 minutes, on course for its 90-minute limit. The good count that must come
first is not judged, so it now runs on a 20 MHz reference (about 40 counts).
A standard-cell mux returns the reference to 5 MHz while the logic holds its
result, at an instant when both clocks are low, and the dead measurement runs
on 5 MHz exactly as before, 1.2 to 4.4 us after ``en`` falls as in the first
bench. A first measurement below 10 counts fails the bench.

3.22 Band-switch stress not measured on the extracted core
----------------------------------------------------------

The extraction flattens the bank's inner nets (``xbki.xbit0.x`` becomes
``xbki_xbit0_x``), so the band-switch stress probes named nets that no longer
existed. ngspice rejected each such ``let`` line and carried on, and the
measure after it reused the previous term's vector, so the band-switch figures
read about 0.02 V in the first clean-clone run on the extracted core. The
probes now take the flattened names when the netlist has them, and any
``not available`` or ``invalid`` message from ngspice fails the run. A short
run at fast_hot with code 7 and vtune 0.2 V then gave 1.333 V gate to drain on
the band switches, below the varactor's 1.626 V.

3.23 First model 0.6 to 0.85% low
-----------------------------------

The first model took the coupling pair's fundamental current as (2/pi) times
its tail current at the operating point, as for a pair that switches fully.
It read 402.0, 397.5 and 403.4 MHz against the core's 404.9, 400.9 and
406.0 MHz at typical, slow_cold and fast_hot, 0.72%, 0.85% and 0.63% low.
The core was then driven at its settled amplitude with the four tank nodes on
sinusoids (I leading Q), once with Q driven and once with Q held at its DC
level. The Q-held run gave 1.603 pF a node at typical, within 0.2% of the
model's large-signal tank capacitance (1.607 pF), so the capacitance was
right. The difference of the two runs gave a coupling current of 187 uS times
the amplitude, 93 uA, against the 60 uA of the estimate. The resistive tails
let the pairs' current rise with the swing, because the common source node
follows the higher gate. The model now takes the coupling's magnitude and lag
from those two driven runs, and its error is under 0.12% at every corner.

3.24 Model divider starting unknown
-----------------------------------

The model's divider and order sampler were cleared only by a falling
``test_en``. With ``test_en`` high from the start of a logic run, ``div_out``
stayed unknown, and the test logic read a count of 0 with ``done`` raised and
no error. The model's divider now starts at 0, and the logic testbench also
lowers ``test_en`` during reset.

3.25 Logic and flow figures under a doubled name
------------------------------------------------

The logic and flow benches printed ``logic.failures`` and
``flow.route_violations``, and ``signoff`` puts the bench's name in front of
each figure it reads, so neither row found a value. Both benches now print
the bare names (``failures``, ``route_violations``).

3.26 Every frequency 0.12% low
------------------------------

The trapezoidal rule turns a resonance at w by 2 atan(w h / 2) in a step h,
not w h, so a record runs slow by about (w h)^2 / 12. The short runs capped
the step at 50 ps, and every judged frequency read about 0.12% low. At
slow_cold, code 2 and vtune 0.2 V the extracted core read 397.386, 397.766
and 397.872 MHz at 50, 25 and 10 ps (``build/dev/stepcheck``, a copy of the
short run with the cap varied). ``measure.figures.trapezoid_frequency`` now
adds the lost phase back from the record's own time points, which are the
solver's accepted steps, over the whole cycles of the window. The same three
runs then read 397.903, 397.895 and 397.893 MHz. A second set at the
re-centred trim (``build/dev/stepcheck2``, code 2) read 397.512, 397.494 and
397.488 MHz at 80, 40 and 10 ps at vtune 0.2 V, and 415.663, 415.640 and
415.632 MHz at 1.0 V, so an 80 ps cap stays within 0.008% of a 10 ps one.
The tuning bench caps its short runs at 80 ps, 35% cheaper than 50 ps, and
repeats the point at vtune 1.0 V at 40 ps. Row ``step_error`` holds that
difference at 0.02% or less. Every short run, the band search, the supply
trim and the model bench's core frequency use the corrected frequency.

The correction does not apply to a count. The whole bench compares the
test-mode count with the normal-mode frequency of the simulated record
(``record_frequency``), because the logic counts the simulated waveform, and
both runs share one step cap.

The short runs also carry a small settling error. Their running kick leaves
the swing about 25% low, and it is still growing by 0.3% at 100 ns. At
slow_cold, code 2 and vtune 0.2 V a 330 ns run (``build/dev/settle_sc``) read
397.497 MHz over cycles 25 to 45, the window of every short run, and
397.469 MHz over cycles 110 to 130, so the short runs read about 0.007% high.
A kick sized from the node capacitance is left to the second core, whose node
capacitance changes.

3.27 Band code flipped by the exact frequency
---------------------------------------------

With every frequency 0.5 MHz higher, the tuning bench's rule (the code whose
worse end margin is largest) chose code 3 at slow_cold: 394.54 to 412.28 MHz,
which meets ``tuning_low`` and misses the binding ``tuning_high`` by 2.7 MHz,
against code 2's miss of ``tuning_low`` by 2.9 MHz (``build/dev/tuning_slow_cold``).
The trim had been centred against the frequencies that read low (section
3.19). A trim of 20.79 um lowered every frequency by about 0.85 MHz and left
``tuning_high`` only 0.18 MHz (``build/dev/ends_sc``). The trim is now 20.74 um
square: code 2 reads 397.50 to 415.64 MHz at slow_cold and code 3 394.15 to
411.83 MHz (``build/dev/ends_sc2``), so the rule picks code 2 by 0.67 MHz and
``tuning_high`` keeps 0.64 MHz.

3.28 Tuning gain from 0.1 V secants
-----------------------------------

The gain rows took 0.1 V secants, which missed the top of the curve. At
slow_cold the curve flattens to 3.7 MHz/V at vtune 1.0 V and folds between
1.025 and 1.05 V, and at typical it folds between 1.025 and 1.05 V as well
(``build/dev/tuning_typical``, before the trim). The tuning bench now runs
points 50 mV apart from 0.2 to 0.9 V and 25 mV apart from 0.9 to 1.05 V, and
takes every gain from adjacent points. ``tuning_gain`` judges the largest
local slope and ``kvco_min`` the smallest, both inside 0.2 to 1.0 V. Row
``tuning_fold`` holds the highest vtune up to which every slope from 0.2 V is
positive at 1.025 V or more. The fold follows vdd less the swing plus the
varactor's inversion threshold, so it cannot be raised without a smaller
swing, which the start-up row and the range do not allow (section 3.12). At
the slow and hot crossing it comes below 1.0 V (section 4.2).

The code search climbs from code 4 toward the code whose worse end margin is
largest, because both ends fall with the code. It ran 2 to 4 codes in place
of all 8.

3.29 No floor on vtune
----------------------

The varactor's gate-to-well voltage is the swing plus vdd less vtune. At
fast_hot with code 7 it is 1.626 V at vtune 0.2 V and passes the PDK's 1.65 V
below about 0.18 V, and nothing stopped a loop from driving vtune there, or
from enabling the macro with a discharged loop filter at 0 V. The datasheet
now gives absolute maximum ratings with a vtune floor of 0.2 V while ``en`` is
high, and states what the loop's charge pump and filter must guarantee.
``oxide_rating`` is judged at that floor at every corner.

3.30 Wrong-mode records longer than the start-up
------------------------------------------------

The ``wrongmode`` bench ran each case for 1.5 us after enable. In every case
the four nodes settled within 37 ns of enable at fast_hot and 62 ns at
slow_cold, and the lag at 0.5 us matched the lag at 1.6 us within 0.001
degrees (90.153 and 90.251 degrees). Each record now ends 0.4 us after
enable, and a case passes only when every node has settled before its final
150 ns window, so a mode still changing at the end fails. The bench took 146
to 203 CPU s a corner against 419 to 474 s (``signoff sim``, folders
``build/short/wm_*``).

These runs also showed that the enable edge alone puts 2 to 7 mV of
differential swing on both tanks within a nanosecond, with I already leading.
The two 10 uV Q-only kicks therefore read the same to four digits, and the
Q-leading seed of about 1 mV never puts Q ahead of I. The wrong-mode rows test
less than their descriptions say, and the case stays open in
``signoff/pending`` (``wrong_mode_seed``) until its seeds outweigh the enable
edge's own kick.

3.31 Order and supply searches on the whole macro
-------------------------------------------------

The ``order`` and ``supply`` benches chose their band code, and ``supply`` its
vtune, with short runs of the whole macro, which took 27 to 39 s each against
13 to 22 s on the core fixture. With test_en low both fixtures gave the same
frequency to 1 kHz for every code tried at all three corners, so both searches
run on the core fixture (``nearest_band`` and ``trim_vtune`` take the fixture
as an argument). The order runs also lasted 200 ns for a sample window at 150
to 200 ns, although order_out reached its final level within 10 ns of test_en
at slow_cold. They now end at 100 ns with the window at 50 to 100 ns. The
order bench took 104 to 137 CPU s against 192 to 250 s, and the planted
sampler fault still reads 0 as built and 1 exchanged at slow_cold and
fast_hot.

3.32 Divider hold at a 1 ns step cap
------------------------------------

The ``divider`` deck capped the step at 1 ns through each 4 us hold, about
4,000 of the 6,200 to 6,800 time points of each idle run. With the first
toggle cells, which had no keepers, the deck counted the same 10 idle edges at
fast_hot with a 5 ns or 10 ns cap as with 1 ns, and the current cells counted
none, so the cap is now 5 ns. The first run lasted 250 ns only to read the
leakage at 230 to 250 ns, although the supply current settles within 10 ns of
``en`` falling at 140 ns. The window is now 160 to 180 ns and the run ends at
180 ns. The deck took 96 to 106 CPU s against 139 to 143 s. Larger caps in the
first run were rejected because they moved the clock input capacitance by 4%.

3.33 Sampler window at every corner
-----------------------------------

The ``sampler`` deck ran its nine bisection runs with all six flip-flops at
every corner, although only slow_cold judges the window. The window now has
its own deck, ``benches/sampler_window.sp``, with the four window instances,
and signoff runs it only at the row's corner. The capture deck keeps the two
capture instances. The window read 141.384 ps at slow_cold as before, the
capture figures moved by at most 0.2%, and the two decks take 11 to 15 CPU s
a corner plus 50 s at slow_cold, against about 118 s a corner before.

3.34 Squarer idle run at the start-up step
------------------------------------------

The idle run of the ``squarer`` deck used the start-up run's step of 1/200 of
a cycle for 150 ns, although nothing switches in it. The step is now five
times larger. The idle output and current are unchanged to six digits at all
three corners, and the deck takes 14 to 16 CPU s against 19 to 20.

3.35 Model bench steps
----------------------

The model bench's core run capped the step at 50 ps and its two driven runs
at 10 ps. With the trapezoidal loss added back (section 3.26) the core run
keeps an 80 ps cap, and the driven runs' fundamentals need no more than a
20 ps cap. At typical the core read 405.11 against 405.10 MHz, the driven
coupling 187.2 uS at 29.3 degrees in both, and the driven node capacitance
1.6066 against 1.6063 pF (``build/dev/model_typ2`` against ``build/model``).

3.36 Logic runs at trtol 1
--------------------------

Every run with the test logic took twice the time points of the same run
without it (section 3.8). ngspice lowers trtol from 7 to 1 for the whole
circuit as soon as the deck holds an XSPICE device ("Reducing trtol to 1 for
xspice 'A' devices"). A 0.4 us excerpt of the live run at typical took 8,807
accepted and 3,316 rejected points and 175 CPU s with the logic, against 5,089
and 6 points and 90 s without it, and a 0.2 us excerpt with the adc_bridge
alone stepped exactly as one with the whole logic. With ``set xtrtol=7`` in
each run's ``.spiceinit`` the 0.2 us excerpt took 2,572 and 3 points and 45 s,
against 86 s before. The live and normal-mode runs now share trtol as well as
the step cap, and the I cycles in the window moved from 1,296 to 1,293 against
1,293.1 from the normal-mode frequency (``build/cpu/ex``,
``build/cpu/base_whole_typ``, ``build/cpu/fin_whole_typ``).

3.37 Reference at 20 MHz outside the count window
-------------------------------------------------

The live run spent 0.9 us before the window and 0.6 us after it at 5 MHz.
The bench's reference is now a PWL clock at 20 MHz before and after the
window and at 5 MHz across its 16 cycles, with edges in whole picoseconds, and
the bench fails unless the window lasts exactly 3.2 us. test_en and start rise
together at 0.075 us, and the 225 ns to the window outlast the squarers'
200 ns start-up limit. The window itself is the tester's, and the logic's own
sequence at 5 MHz is covered by its testbench. The live run fell from 4.9 to
3.75 us. With section 3.36 the whole bench went from 2,909 to 1,370 CPU s at
typical and took 1,318 s at fast_hot, with every row's figure unchanged within
its count (``build/cpu/base_whole_typ``, ``fin_whole_typ``, ``fin_whole_fh``).
Its band search now runs on the core fixture, as in section 3.31.

3.38 Dead count depends on where the divider parks
--------------------------------------------------

Where each divider stage stops depends on the I cycles counted before the tank
dies, and a leaky stage gives false edges in one phase only. With the first
squarer and toggle stage at fast_hot the earlier dead bench read 63 counts. A
shortened single sequence read 0 with those cells at a 1 ns and a 100 ps cap,
at code 7 and at trtol 1, 9 with en falling 7 I cycles later, and 0 with 1
cycle later. The bench therefore runs its sequence twice, en falling 7 I cycles
later the second time, so that every stage parks once in each phase, and
``dead_count`` is the larger read. It reads 6 with the first cells at fast_hot
and 0 with the current ones at typical and fast_hot (``build/cpu/old3_dead_fh``,
``fin3_dead_typ``, ``fin3_dead_fh``).

3.39 Dead bench shortened
-------------------------

The good count, which is not judged, runs on a 40 MHz reference (about 20
counts), and en falls at 0.675 us. The band search is dropped because en low
cuts every tail and the bank bias, so the bench runs at code 4. The dead
window stays 1.2 to 4.4 us after en falls, on the 5 MHz reference. With a
1 ns step cap both sequences together took 510 CPU s at typical and 575 s at
fast_hot, against 1,066 s for the earlier single sequence at typical
(``build/cpu/base_dead_typ``, ``fin3_dead_typ``, ``fin3_dead_fh``), but that
cap did not hold at slow_cold (section 3.41).

3.40 d_cosim back-ups with a long step
--------------------------------------

With a 1 ns cap the dead run stopped at fast_hot with "Timestep too small" at
0.28 us. d_cosim backs up any step in which the co-simulated output came more
than its output delay (100 ps) before the step's end. The logic's output
delay is now the longer of 100 ps and the run's step cap, and the same deck
then ran to the end (``build/cpu/fin2_dead_fh``).

3.41 Dead run stopped at slow_cold
----------------------------------

In the clean-clone ``.ci/run`` of commit 7996d26 the dead bench, with a 1 ns
step cap, a 1 ns output delay on the logic and trtol 7, stopped at slow_cold
with "Timestep too small" 0.46 ns after test_en rose (typical and fast_hot
ran). Hand runs of that deck showed the stop whatever the
reference's phase and with a 200 ps cap. Gear integration, reltol 1e-4 and
trtol 1 each ran past it. A 1 ns ramp on test_en's source let slow_cold run
to the end but stopped typical at 0.42 us and fast_hot 0.7 ns after test_en
(``build/dev/deadH_*``). trtol 1 ran at every corner but took 723 to 986 CPU s
a corner and read 0 with the first squarer and toggle cells at fast_hot, where
trtol 7 had read 6, so the bench would no longer show that defect
(``build/dev/deadE_*``, and a copy of the project with the first cells). The
bench now runs on
the whole bench's numerics, an 80 ps cap, a 100 ps output delay and trtol 7,
which the whole bench's live run had held at every corner. It read 0 in both
sequences at every corner, with good counts of 20 and 21, in 1,239 to
1,335 CPU s a corner on a machine loaded by a CI run (``build/dev/dead80_*``).
With the first cells at fast_hot it also read 0 in both sequences, where the
bench before this work (one sequence at 5 MHz, a 100 ps cap and trtol 1) read
63, so the shortened bench no longer shows that defect. The case is listed in
``signoff/pending`` (``dead_count_sensitivity``).

3.42 Plain stage above Leeson's formula
--------------------------------------

The ``isf`` bench's first check of the method ran the I stage alone, with the
Q pair and every coupling device left out, and compared its tank loss through
the measured ISF with Leeson's formula with F = 1. At typical on the extracted
core it read -115.93 dBc/Hz against -117.25 dBc/Hz, 1.32 dB above
(``build/dev/isf_smoke16``). The stage's ISF at ip is not the pure sensitivity
of a linear tank: beside the part in phase with the voltage's slope it holds a
part 0.66 times as large in phase with the voltage itself, so a charge that
raises the swing also retards the phase. That is amplitude-to-phase conversion
by the varactors, whose mean capacitance moves with the swing. With a 13 um
cap_cmim in place of each node's varactors the quadrature part fell to 0.29 and
the same comparison read -117.29 against -117.48 dBc/Hz, 0.18 dB apart
(``build/dev/plain_linear``). The bench uses 10 um, which puts the stage near
the core's frequency. The check of the method now runs that linear-tank
stage, whose answer Leeson's formula gives, and the stage with its varactors
is run and printed beside it. Its 1.3 dB excess is the AM-to-PM part of the
design's own estimate, and it is listed in ``signoff/pending``
(``isf_stage_varactors``), because the stage with its varactors does not meet
the 1 dB agreement.

3.43 Deck numbers to six digits
-------------------------------

The first full ``isf`` run stopped on reading its reference record, "truncated
at 1.57665e-06 s, the run ends at 1.57665e-06 s". The deck's stop and the
injection times were written with Python's ``g`` format, six significant
digits, so the run stopped short of the time that the bench expected, and an
injection near 1 us sat up to 5 ps from the time that its phase was computed
for, about 0.7 degrees. The stop now sits on a 0.1 ns grid, and the injection
times are rounded to 1 ps and written with twelve digits.

3.44 Tank nodes off their images on the drawn core
---------------------------------------------------

The first full ``isf`` run injected at ip alone and gave in, qp and qn ip's
sensitivity half, a quarter and three quarters of a cycle later. One run each
at qp and in with the same schedule, charge and reference checked that map.
On the schematic the measured mean square ISFs lay 0.3% from the mapped ones
(``build/dev/sym_sch``), but on the extracted core qp read 9.4% and in 10.5%
below ip's images, with the same shape (``build/dev/sym_ext``). The drawn
core's tank nodes carry equal wiring within 5 fF, but its coupling gates do
not (gqp 18.0, gqn 16.5, gin 18.3 and gip 16.5 fF of wiring), so the two
halves of each stage see lags that differ by about a degree and a half. Each
tank node now gets injections of its own, and the bench prints how far the
four lie from the map. The other nodes still share by the map, and their
terms carry an error of that order, stated with the results (section 6.3).

3.45 Ringing longer at slow_cold
--------------------------------

The ``isf`` bench first read each step 25 to 35 cycles after its injection,
checked against 15 to 25 cycles, with 36 cycles a slot. At typical the two
windows gave -113.341 and -113.312 dBc/Hz, but at slow_cold -113.178 and
-113.065 dBc/Hz, 0.11 dB apart, so the bench stopped there before fast_hot
ran (``make isf`` of commit 7682b32). The slower corner restores its
amplitude and its quadrature more slowly, and the ringing had not died out.
The slots are now 46 cycles and the windows 25 to 35 and 35 to 45 cycles,
which costs 28% more CPU.

3.46 Gate noise on a driven pin
-------------------------------

A ``make isf`` of commit 0314f42 stopped after its typical corner's 43 runs
with a KeyError on ``xfix.en``. The induced gate noise looked up the ISF of
every MOS gate, and the enable buffer's input sits on a pin that the bench's
driver holds, which carries no counted source and so got no injection. The
sum now leaves out gates without an ISF, with the drivers, and the bench
writes every node's steps to ``steps.txt`` before it sums, so that a later
fault does not lose them.

4. Corners, mismatch and crossings
==================================

4.1 Band steps
--------------

The table gives the frequency of every band code at vtune 0.6 V on the
extracted core, from the ``tuning`` bench's own runs at each corner
(``signoff sim signoff/akavco.toml tuning --corner NAME``, folders
``build/final_tuning_NAME``, which repeated the figures of the first
clean-clone run on the extracted core). The code that the bench chose is
marked.

.. list-table::
   :header-rows: 1

   * - Code
     - typical (MHz)
     - slow_cold (MHz)
     - fast_hot (MHz)
   * - 0
     - 426.8
     - 420.5
     - 433.6
   * - 1
     - 423.2
     - 416.5
     - 430.3
   * - 2
     - 418.2
     - 411.3 (chosen)
     - 425.6
   * - 3
     - 414.7
     - 407.6
     - 422.4
   * - 4
     - 408.2 (chosen)
     - 400.9
     - 416.0
   * - 5
     - 405.0
     - 397.5
     - 413.1
   * - 6
     - 400.5
     - 392.9
     - 408.9
   * - 7
     - 397.5
     - 389.7
     - 406.0 (chosen)

The steps fall with code at every corner. They are 3.0 to 3.9 MHz where only
bit 0 changes, 4.4 to 5.2 MHz where bit 1 takes over from bit 0 and 6.4 to
6.7 MHz where bit 2 takes over from bits 0 and 1, because the larger bits'
switches leave a smaller share of off-state capacitance. The largest step is
a third of the tuning range, so every target frequency has a code.

4.2 Crossings
-------------

Each block's shortest bench was run once at the four crossing corners of
``benches/crossings.toml``: slow_hot (ss, wcs passives, 1.08 V, 85 C),
fast_cold (ff, bcs passives, 1.32 V, -20 C), slow_bcs (ss, bcs passives,
1.20 V, 27 C) and fast_wcs (ff, wcs passives, 1.20 V, 27 C). The squarer,
divider and sampler decks ran with their final cells, one corner a run
(``signoff sim benches/crossings.toml BENCH --corner NAME``, folders
``build/h2/*_x*`` and ``build/cross_sampler_*``). Their figures are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Squarer margin (deg)
     - Squarer settle (ns)
     - Squarer duty (%)
     - Input C on less off (fF)
     - Divider ratio
     - Idle edges
     - Sampler window (ps)
   * - slow_hot
     - 100.0
     - 12.4
     - 47.5
     - -0.40
     - 8
     - 0
     - 104.9
   * - fast_cold
     - 108.7
     - 7.4
     - 48.5
     - -0.77
     - 8
     - 0
     - not found (search voided)
   * - slow_bcs
     - 99.6
     - 9.9
     - 47
     - -1.16
     - 8
     - 0
     - 54.6
   * - fast_wcs
     - 110.3
     - 9.9
     - 48.5
     - -0.19
     - 8
     - 0
     - 27.8

Every row of these blocks holds at the crossings. Two figures are listed
rather than mended. The squarer's input capacitance moves by 1.16 fF between
on and off at slow_bcs, just over the 1 fF that the design aims at; no row
judges it, and ``testmode_count_normal`` bounds its effect on the count at the
locked corners. At fast_cold the sampler's window search voided, because one
search bound never moved (the flip-flop captured at every offset tried), so
no window is given there; the row is set at slow_cold and the capture check
passed at fast_cold.

The core's ``tuning`` bench ran again on the extracted core at the four
corners after the exact frequency and the 20.74 um trim (sections 3.26 to
3.28), with its local slopes (``signoff sim benches/crossings.toml tuning
--corner NAME``, folders ``build/crossings/NAME``). Each run chose its own
band code. Its figures are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f at 0.2 V (MHz)
     - f at 1.0 V (MHz)
     - Steepest (MHz/V)
     - Smallest (MHz/V)
     - Gain keeps its sign to (V)
     - Largest stress (V)
   * - slow_hot
     - 2
     - 395.03
     - 414.38
     - 40.0
     - -1.07
     - 0.975
     - 1.277
   * - fast_cold
     - 7
     - 391.86
     - 418.95
     - 41.7
     - 15.4
     - 1.05 (top of the sweep)
     - 1.649
   * - slow_bcs
     - 7
     - 398.67
     - 421.94
     - 39.1
     - 8.6
     - 1.05 (top of the sweep)
     - 1.503
   * - fast_wcs
     - 1
     - 392.83
     - 417.08
     - 43.6
     - 4.1
     - 1.000
     - 1.445

The ``startup`` bench ran at the same corners before these changes, on the
20.69 um trim, and was not run again, because it judges no frequency. It
started with I leading at every crossing, with a settled swing of 0.420,
0.558, 0.535 and 0.468 V at slow_hot, fast_cold, slow_bcs and fast_wcs.

The gain, the start state and the PDK's oxide rating hold at every crossing.
Five cases are listed rather than mended. At slow_hot the range is 19.3 MHz,
and the bench's code misses both ends, 395 MHz by 0.03 MHz and 415 MHz by
0.62 MHz, which the biased measurement had hidden (394.9 MHz read as a
pass). At slow_hot the curve also folds inside the range: it peaks at
414.41 MHz at vtune 0.975 V and falls by 1.07 MHz/V up to 1.0 V, because the
hot slow varactor inverts at a lower gate-to-well voltage and the 1.08 V
supply leaves the least room above the swing (section 3.28). At fast_wcs the
fold sits between 1.0 and 1.025 V (-0.17 MHz/V), just past the operating range.
At slow_bcs even the top code 7 meets 415 MHz and misses 395 MHz by 3.7 MHz,
because slow devices with low-side passives run the bank out of capacitance.
At fast_cold the varactor's gate-to-well voltage reaches 1.649 V at vtune
0.2 V, 1 mV inside the PDK's 1.65 V rating, because the cold fast devices
give the largest swing, and the 1.5 V derating is missed there and at
slow_bcs (1.503 V) as at fast_hot.

4.3 Rows on the extracted core
------------------------------

The table compares the worst corner of each moved row between the first cut's
schematic (its second clean-clone ``.ci/run``) and the drawn core's extraction
(the clean-clone ``.ci/run`` of this design). No met row moved by more than its
margin. The swing and current fell with the 40% longer tails (section 3.12),
and the frequency rows moved with the trim and the extracted wiring (sections
3.18 and 3.19).

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic, first cut
     - Extracted core
     - Margin before
   * - tuning_low (slow_cold)
     - 397.0 MHz
     - 397.4 MHz
     - missed
   * - tuning_high (slow_cold)
     - 415.5 MHz
     - 415.5 MHz
     - 0.5 MHz
   * - tuning_gain (slow_cold)
     - 40.9 MHz/V
     - 42.4 MHz/V
     - 4.1 MHz/V
   * - startup_amplitude (slow_cold)
     - 0.509 V
     - 0.421 V
     - 0.209 V
   * - phase_error (3 sigma span)
     - -1.33 to +1.07 deg
     - -1.05 to +1.38 deg
     - 2.67 deg
   * - supply_current
     - 0.656 mA
     - 0.481 mA
     - 0.544 mA
   * - squarer_startup (slow_cold)
     - 12.4 ns
     - 14.9 ns
     - 188 ns

The start-up phase error now has a mean of +0.16 degrees with no mismatch
(+0.15 to +0.25 degrees at the three corners), from the layout's small
differences between the p and n nodes of each tank.

4.4 Mismatch
------------

The 20 fixed seeds of the ``startup`` bench at typical ran on the extracted
core in the clean-clone ``.ci/run`` of this design. Their spread is given
below (``python3 -m benches.spread`` on that run's folder).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Amplitude (V)
     - 0.4957
     - 0.0010
     - 0.4937
     - 0.4977
   * - Settling from enable (us)
     - 0.0475
     - 0.0008
     - 0.0466
     - 0.0490
   * - Phase error (deg)
     - +0.164
     - 0.406
     - -0.550
     - +0.821
   * - I leads Q
     - 1
     - 0
     - 1
     - 1
   * - Frequency (MHz)
     - 404.10
     - 0.06
     - 404.02
     - 404.23

``make mc`` also runs 20 seeds at slow_cold and at fast_hot, with the command
that the target runs (``signoff sim signoff/akavco.toml startup --corner NAME
--samples 20``, folders ``build/mc/slow_cold`` and ``build/mc/fast_hot``), and
``python3 -m benches.spread`` on each folder. The table gives both corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold mean / sigma / worst
     - fast_hot mean / sigma / worst
   * - Amplitude (V)
     - 0.4203 / 0.0010 / 0.4185
     - 0.5255 / 0.0015 / 0.5220
   * - Settling from enable (us)
     - 0.0630 / 0.0016 / 0.0658
     - 0.0377 / 0.0010 / 0.0390
   * - Phase error (deg)
     - +0.244 / 0.366 / +1.34 at 3 sigma
     - +0.055 / 0.579 / +1.79 at 3 sigma
   * - I leads Q
     - 1 in all 20
     - 1 in all 20

At fast_hot the 3-sigma range of the phase error is -1.68 to +1.79 degrees,
the widest of the three corners and well inside 4 degrees. The fast_hot seeds
took 98 to 126 CPU seconds each, 2207 s in all.

5. Model and test logic
=======================

5.1 Model parameters
--------------------

The real-number model (``model/akavco_model.sv``) takes its parameters at
each corner from block runs in the ``model`` bench, on the extracted core with
its squarers, pads and mixer gates. The tank capacitance a node is the sum of
three parts. The rest of the node (core, squarers, bank and wiring) comes from
an AC run at the operating point for every band code, with the varactors' and
loads' own small-signal capacitance taken out. The varactor's C-V (one
instance, gate against well) and the node load's C-V (pad and mixer gates)
come from AC runs of those devices alone, and the model takes their
large-signal value over the swing as a describing function. The inductor
half's parallel inductance and loss come from its own AC run at 403 MHz. The
loss of a node with the pairs off gives the loaded Q, and the coupling's
current and lag come from the two driven runs of section 3.23. The growth
rate is the small-signal one of the I-leading mode, from the AC runs with I
and with Q driven, and the final amplitude is the core's own in the same
bench. No parameter is taken from a measured frequency.

The parameters of each corner are listed below, from ``make model`` of the
core with the 20.74 um trim and the model bench's steps of section 3.35
(folders ``build/model/spec/model/CORNER``).
Capacitances are a node's.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Band code nearest 403 MHz
     - 5
     - 4
     - 7
   * - Node at the operating point (pF)
     - 1.566
     - 1.616
     - 1.581
   * - Model tank, large signal (pF)
     - 1.610
     - 1.639
     - 1.611
   * - Driven core with Q held (pF)
     - 1.607
     - 1.631
     - 1.613
   * - Loaded Q
     - 21.09
     - 21.49
     - 21.26
   * - Coupling, small signal (uS)
     - 521
     - 442
     - 593
   * - Coupling, driven (uS)
     - 187
     - 166
     - 225
   * - Coupling lag (deg)
     - 29.3
     - 29.3
     - 29.1
   * - Coupling ratio m
     - 0.869
     - 0.760
     - 1.045
   * - Growth rate (1/us)
     - 235
     - 196
     - 257

5.2 Agreement
-------------

The model against the extracted core at vtune 0.6 V is given below, from the
same runs. The core's frequency carries the trapezoidal rule's phase loss
added back (section 3.26), and it rose by about 0.13% with that correction,
so the model, which takes no parameter from a measured frequency, now reads
0.05 to 0.26% below the core where it read -0.12 to +0.09% beside the biased
figure. The start-up time and amplitude are printed beside the core's and
gate nothing. The amplitude is the core's own, taken as a parameter.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Core frequency (MHz)
     - 405.11
     - 401.01
     - 406.23
   * - Model frequency (MHz)
     - 404.54
     - 399.99
     - 406.03
   * - Error (%)
     - -0.141
     - -0.252
     - -0.048
   * - Core start-up (us)
     - 0.047
     - 0.063
     - 0.038
   * - Model start-up (us)
     - 0.055
     - 0.065
     - 0.051
   * - Amplitude (V)
     - 0.497
     - 0.421
     - 0.527

The model starts up 5 to 40% slower than the core. Its envelope grows at the
small-signal rate from the I-leading mode's share of the 10 uV kick, while the
core's enable edge adds a larger kick of its own. The datasheet compares the
model's band sweep with the tuning bench's every code at vtune 0.6 V. The ``band_steps`` row holds the smallest step between
adjacent codes of the small-signal tank at 1 MHz or more (3.07 MHz at
typical).

5.3 Test logic
--------------

The self-checking testbench runs the model at the typical corner with the test
logic in Icarus. It checks counts at five frequencies against the model's
frequency times 0.4 us within 1, the order bit with I and with Q leading, a
dead oscillator after a good count without a reset, saturation at 255 from a
bench clock above the macro's range, ``start`` pulsed during a window, reset
inside a window and ``start`` on a reference edge. All 12 cases passed, and
the reset test found no unknown output bit at the first reference edge after
reset (``signoff sim signoff/akavco.toml logic``, 20 CPU seconds). With the
planted short window the 11 count checks fail, reading 10 to 12 counts low.

The logic goes through the PDK's stock OpenROAD flow with the reference at
200 ns and the divided clock at 14 ns, 25% above the 56 MHz that the 450 MHz
top of the range gives, as asynchronous clocks with a 5% derate. It places 149
cells (36 flip-flops) in 4,899 um2 of core. The router left no violation, and
the worst slacks were 12.04 ns setup and 0.39 ns hold at the slow corner and
13.08 ns setup and 0.13 ns hold at the fast corner (``signoff sim
signoff/akavco.toml flow``, about 65 CPU seconds). The slacks are timed on
the flow's one nominal extraction at each corner's Liberty.

6. Phase noise by the impulse sensitivity function
==================================================

6.1 Method
----------

The ``isf`` bench (``make isf``) gives a large-signal estimate of the phase
noise beside the specification's, after Hajimiri and Lee (A general theory of
phase noise in electrical oscillators, IEEE Journal of Solid-State Circuits,
1998). It runs the core fixture, with its squarers and the tanks' mixer loads,
at the band code nearest 403 MHz at vtune 0.6 V, chosen by the short runs as
in the ``noise`` bench. The core starts from the running kick and is taken as
settled 150 ns later.

The noise sources are read from the netlist that signoff hands the bench. Each
MOS channel is a current between drain and source with PSP's own density
``sid``, each rppd a current of 4kT over its ``r_ac``, and each plain resistor
of the mixer loads 4kT/R. The inductors' series resistance is the tank's own
loss, and the varactors (source and drain on ``vtune``), dummy devices, the
extraction's 1e15 ohm ties of floating nets and the bench's drivers carry no
counted source. A run to 158 ns saves every node voltage, ``sid``, ``sfl`` and
``sig`` of every MOS and ``r_ac`` of every rppd, and its last two cycles are
the settled cycle over which every density is taken. Each node's capacitance
comes from two AC points at 4 and 8 GHz at the core's operating point, which
cancel the inductors' susceptance.

Every node where a counted source connects gets a run of its own. A current
source there delivers 16 pulses of 30 ps with 5 ps edges, each holding 1% of
the node's charge swing (its capacitance times its swing over the settled
cycle, or 50 mV where it moves less), one every 46 cycles, at phases a
sixteenth of a cycle apart. A reference run has the same source with no
current and so the same breakpoints and time points, and the bench stops
unless the two records agree to 1e-9 rad before the first pulse. The edges of
the I and Q differential voltages, rising and falling, each from a cubic
through four points, are paired one by one. A slot's phase step is the mean
lead from 35 to 45 cycles after its pulse less that of the slot before, and
the total read instead from 25 to 35 cycles must agree within 0.1 dB (section
3.45). The 16
steps over the charge give each node's ISF as a Fourier series up to the
seventh harmonic.

The I to Q map (ip to qp to in to qn, with the stage's own nodes, the bank's
switch nodes, the tank loads and the squarers alike) takes the circuit onto
itself a quarter cycle later, so a node's images share its sensitivity with
quarter-cycle shifts. The bench checks that the map takes every counted
source onto a source of the same group and kind. The tank nodes are injected
each (section 3.44). A mixer load's four switch nodes share one sensitivity,
because its two switches are one circuit and each switch's drain and source
see the same 1 kohm. Nodes that the map holds fixed (enable, band and bias
nodes) are injected each. At typical on the extracted core that leaves 36
nodes.

The phase noise at 100 kHz is the sum over sources of the cycle mean of the
squared ISF difference across the source times its density, over
2 (2 pi df)^2, with the ISF in radians per coulomb so that the normalising
charge cancels. The tank's own loss is 4kT/Rp from the core-off AC run less
the counted sources' noise current at the I tank in a core-off ``.noise`` run
at the tank's peak (the MOS channel terms and each resistor whole). What is
left, the inductors, the varactors' and pairs' gate resistance and the
junctions, stands as a current across each tank with the tank nodes' ISF
difference. The noise factor is the total over the whole 4kT/Rp through the
same tank ISF, and the ISF's rms at ``ip`` is normalised by the charge swing
of ``ip``. The FoM takes the supply power from the ``vdd`` source's mean
current over the settled cycle. The runs fan out on ``ISF_WORKERS`` threads,
by default every core, each in its own folder with one ngspice thread.

6.2 Checks of the method
------------------------

One stage alone, with the Q pair and every coupling device left out and a
10 um cap_cmim in place of each node's varactors, is a plain LC oscillator
whose tank loss must give Leeson's figure with F = 1 within 1 dB. The same
stage with its varactors is run beside it, and the bench prints both (section
3.42). The phase step at the sharpest phase of ``ip`` is read again at half
and double the charge in runs with the same schedule, and the two must agree
within 3%. A run with the charge at ``si`` reversed at typical gave steps
within 1% rms of the bench's with their sign changed, so even the smallest
steps stand well above the solver's noise (``build/dev/si_neg``). The
measurement code has short tests on synthetic sines with known steps of both
signs, a truncated, missing or unpaired record, a known Fourier series and an
ideal tank whose sum must give Leeson's figure within 0.01 dB
(``tests/test_isf.py``).

6.3 Results
-----------

The figures below come from ``make isf`` of commit fab164c on 2026-12-21
(``doc/isf_record.toml``, folders ``build/isf/CORNER``), each at the band code
nearest 403 MHz at vtune 0.6 V. The frequency is the 50 ps record's own. The
noise factor is the total over the tank's whole loss through the same ISF, and
the FoM uses the ``vdd`` source's power.

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Code
     - f (MHz)
     - Differential swing (V)
     - Phase noise at 100 kHz (dBc/Hz)
     - Noise factor
     - FoM (dB)
     - CPU (s, units)
   * - typical
     - extracted
     - 5
     - 404.56
     - 0.995
     - -113.3
     - 3.69
     - -187.9
     - 6955, 55.5
   * - slow_cold
     - extracted
     - 4
     - 400.46
     - 0.843
     - -113.1
     - 2.80
     - -189.2
     - 5932, 47.4
   * - fast_hot
     - extracted
     - 7
     - 405.68
     - 1.055
     - -113.0
     - 5.01
     - -186.0
     - 4531, 36.2
   * - typical
     - schematic
     - 7
     - 412.26
     - 0.976
     - -111.1
     - 6.45
     - -185.6
     - 4203, 33.6

The schematic lacks the extracted wiring, about 117 fF a tank node, that the
trim is sized against, so even its top code runs at 412.3 MHz. There the tails
give 40.4% of the total and the lag network 22.4%, against 15.9% and 20.2% on
the extracted core at 404.6 MHz, and the tank nodes lie within 0.25% of the
I to Q map.

The units are the typical start-up run of the same ``make isf``, 125.2 s,
which ran beside the typical corner. Three start-up runs on this machine
within the same two hours took 88, 125 and 153 CPU s, so a figure in units
carries about 30% here. The specification's estimate at typical on the
extracted core is -101.4 dBc/Hz with F of 43, so the large-signal estimate is
11.9 dB lower. The pairs switch, and their noise arrives when the tank is
least sensitive, so the cross-coupled pairs give 12.6% of the total and the
coupling pairs 25.2%, where the specification's estimate charges both pairs
at their balanced operating point, at their largest gain.

The shares of each group at the three corners are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - typical
     - slow_cold
     - fast_hot
   * - tank loss
     - 18.9%
     - 25.0%
     - 14.0%
   * - cross-coupled pairs
     - 12.6%
     - 11.2%
     - 16.2%
   * - coupling pairs
     - 25.2%
     - 19.6%
     - 22.4%
   * - lag network
     - 20.2%
     - 18.4%
     - 28.6%
   * - tails
     - 15.9%
     - 17.9%
     - 12.6%
   * - band bank
     - 3.3%
     - 3.6%
     - 2.9%
   * - mixer loads
     - 2.4%
     - 2.5%
     - 2.1%
   * - squarers
     - 1.5%
     - 1.9%
     - 1.1%

The checks of the method held at every corner. The linear-tank stage read
+0.23, +0.24 and +0.06 dB from Leeson's figure (typical, slow_cold, fast_hot)
and the stage with its varactors +1.31, +0.93 and +0.51 dB. The linearity
spread was 0.22%, 0.03% and 0.03%, and the two windows lay 0.003, 0.014 and
0.014 dB apart. The tank nodes lay within 10.6%, 4.5% and 11.3% of their
images under the I to Q map in mean square (section 3.44), and each is
injected on its own. The other nodes share by the map, and an error of that
size on the whole Q half would move the total by about 0.2 dB. The ISF's rms
at ``ip`` is 0.198 at typical, against 0.35 for a lone tank with the same
normalisation, because a kick to one tank moves the common phase of the two
coupled tanks by about half.

6.4 What the estimate leaves out
--------------------------------

The total is the white noise at 100 kHz. The parts below are left out of it,
each with the estimate that could be made.

- Flicker noise. The bench sums PSP's flicker density at 1 Hz (``sfl``) over
  the same cycle, weighted by the cycle mean of each channel's ISF difference
  times the density's root, since only the mean of the effective ISF turns
  noise near DC into phase. At typical on the extracted core this gives
  -116.8 dBc/Hz at 100 kHz, 82.1% of it from the coupling pairs and 17.3% from
  the cross-coupled pairs, so the 1/f^3 region reaches up to about 45 kHz and
  the flicker part would raise the total at 100 kHz by 1.6 dB, to
  -111.7 dBc/Hz. At slow_cold it gives -120.7 dBc/Hz (corner 17 kHz, total
  -112.4 dBc/Hz), and at fast_hot -111.8 dBc/Hz (corner 132 kHz, total
  -109.3 dBc/Hz), 96% from the coupling pairs. The rppd tails add no flicker
  of their own, but the coupling pairs' devices, 6/0.2 um, do, and they are
  the first place to look in the second core.
- Induced gate noise. PSP's ``sig``, which the model's code evaluates at
  1 kHz although its label says 1 Hz, scaled by the square of the frequency to
  the oscillation and weighted by each gate's squared ISF, gives -154.6 dBc/Hz
  at typical, without its correlation to the channel noise. Gates on pins that
  the bench drives carry no ISF and are left out of that figure.
- The fixture's vtune resistor. The bench drives vtune through 1 kohm with
  100 pF at the pin, whose pole at 1.6 MHz leaves its noise unfiltered at
  100 kHz. At the model's local gain of 35.1 MHz/V at vtune 0.6 V and code 5 at
  typical (``make sweep``), 4kT times 1 kohm gives
  Kv^2 4kTR / (2 df^2) = -119.9 dBc/Hz. In the product the loop filter sets
  this term.
- Gate resistance and junction noise of the MOS devices, and the varactors'
  loss, are counted as the tank's own loss at the core-off bias, not at their
  running bias.
- The bench's drivers of en, test_en and the band pins, and the mixer's
  source and drain at vmix, which is ideal.

7. Second core
==============

7.1 Noise breakdown of the first core
-------------------------------------

The ``noise`` bench breaks its Leeson estimate down by group from ngspice's
per-device ``.noise`` output at the tank's peak, with the core at its
operating point. Each device's own total is summed as a power, so the shares
add up to the whole output noise, and the bench stops when they miss it by
more than 1% or when more than 1% comes from devices in no group. The table
below gives the first core at typical (``signoff sim signoff/akavco.toml noise
--corner typical``, schematic in ``build/dev/noise_sch``, extracted core in
``build/dev/noise_ext``).

===================== ========= =========
Group                 Schematic Extracted
===================== ========= =========
Lag network            66.8%     63.0%
Cross-coupled pairs    16.6%     18.4%
Coupling pairs         12.8%     14.2%
Inductors               3.1%      3.5%
Band bank               0.2%      0.3%
Mixer loads             0.2%      0.3%
Squarers                0.2%      0.3%
Tails, varactors        under 0.01%
Noise factor            59.8      43.0
Signal power, I tank    37.9 uW   46.4 uW
Loaded Q                24.2      20.9
Estimate at 100 kHz     -100.2    -101.4 dBc/Hz
===================== ========= =========

The four lag resistors give 14.5 to 18.9% each. The tails give almost nothing
because their noise is common to both sides of a pair at the balanced
operating point. The inductors give 1.8 times the tank's own 4kT/Rp on the
schematic, because the Q tank's inductors reach the I tank through the
coupling at the operating point (1.9% of the noise against 1.4% from the I
tank's own).

7.2 Growth rates of the two modes
---------------------------------

The start-up bench seeds each mode from the operating point with 100 uV on
each tank, the second tank a quarter cycle after the first, and reads the
poles of the I and Q differential voltages by the matrix pencil while both
stay under 40 mV. The largest pole near the running frequency is the seeded
mode, and its Q residue must lie a quarter cycle behind (I leading) or ahead
of its I residue. Both runs also show the other mode's pole, and the two runs
agree on both to within 1.5%. An envelope fit of the two modes' projections
was tried first and dropped, because the I-leading part in the run seeded
with Q leading overtook the seeded mode after 3 to 4 cycles at fast_hot, too
few to fit. The first core on the extracted netlist reads the following
(``signoff sim build/dev/dev.toml`` in ``build/dev/modes_*``, a development
copy of the bench, and ``build/dev/startup_sc``).

=========== =============== ============= ======= ==================
Corner      I leading       Q leading     Ratio   Small-signal modes
=========== =============== ============= ======= ==================
typical     247.4 per us    67.0 per us   3.69    422.1, 378.5 MHz
slow_cold   203.4 per us    49.5 per us   4.11    412.2, 376.6 MHz
fast_hot    273.1 per us    78.7 per us   3.47    423.3, 373.3 MHz
=========== =============== ============= ======= ==================

On the schematic at typical the ratio is only 2.01 (233.1 and 116.2 per us,
code 7), so the extraction's wiring at the lag nodes adds to the lag. The
first core's coupling devices cut off over every cycle (least current
0.06 pA at slow_cold), as a switching pair does.

7.3 Model tuning gain 4 to 10% steep
------------------------------------

The model's tuning gain between vtune 0.3 and 0.9 V was 9 to 11% steeper
than the extracted core's (at typical, code 4, 33.2 against 30.5 MHz/V from
the last model parameters). A varactor driven by a 0.5 V sinusoid gave the
same large-signal capacitance as the model's describing integral over the
small-signal C-V table to within 0.1%, and the recorded tank waveform, with
its 1.4 to 4.3% second harmonic, moved the varactor's swing by only 2%. The
core driven at the settled amplitude (the model bench's driven fixture)
changed by 147.5 fF a node from vtune 0.3 to 0.9 V against the model's
155.4 fF. The cause is the kit's ``pre_layout`` switch: the schematic's
varactors take its default of 1, the extraction writes 0, and 0 shortens the
PSP charge length (``dlq``) by 30 nm, so the drawn varactor's swing is 5.4%
smaller (147.0 fF for the merged 75 um varactor against 3 x 51.8 fF). The
model bench now characterises the varactor from the netlist under test, and
the model's gain error fell to +4.0%, +3.8% and +3.3% at typical, slow_cold
and fast_hot (``build/dev/model_*``). Row ``model_gain`` holds it at 5%.

7.4 Attempts on the coupling's phase shift
------------------------------------------

Three ways of shifting the coupling's phase were sized on the schematic at
typical with the first core's 100 nH tank, each as its own attempt with the
``noise`` bench's method and the start-up bench's growth rates (development
configurations in ``build/dev/trials``, one folder an attempt, every run
listed there with its figures). The core current was held at 0.55 mA or
less, so that the inductance step of section 7.5 stays within 1.0 mA. The
table gives each attempt's final circuit at typical, the mode ratio at its
worst corner and the phase error over 20 mismatch seeds (mean and 3 sigma).

==================== ============ ============== ============== ==============
Attempt              First core   1. RC lag      2. Capacitive  3. Lower m
                                  re-sized       degeneration   with the lag
==================== ============ ============== ============== ==============
Noise factor F       59.8         9.34           5.22           5.58
Loaded Q             24.2         18.0           24.6           24.1
Signal power         37.9 uW      47.2 uW        35.8 uW        37.8 uW
Leeson estimate      -100.2       -106.9         -110.9         -110.7 dBc/Hz
Mode ratio, worst    2.01 (typ)   2.18 (ff)      2.37 (ff)      2.66 (typ)
Growth, I leading    233 per us   120 to 151     95 to 104      75 to 81
Phase error, 3 sigma -1.1 to 1.4  -1.20 to 1.12  -2.90 to 3.06  -1.81 to 1.45
Core current         0.494 mA     0.499 mA       0.381 mA       0.385 mA
f less core-off f_LC +0.33%       +0.16%         -3.14%         -2.57%
Coupling ratio m     0.79         1.39           2.0 (split)    0.54
==================== ============ ============== ============== ==============

Attempt 1 keeps the lag with a 45 fF cap_cmim at each coupling gate and a
5.5 kohm resistor (38 degrees), a 5.5/0.3 um cross-coupled pair and 1/0.5 um
coupling devices at high overdrive. The cap_cmim loads the tank while the
core is off too, so the loaded Q fell to 18, and the attempt held the mode
above the core-off f_LC, which cost it the lower-noise sizes it had found
first (F 7.3, -108.7 dBc/Hz, 0.9% below). Attempt 2 puts each coupling device
on its own 11 kohm tail with 25.6 fF between the pair's sources (about
45 degrees of lead) and exchanges the couplings' gates. Its noise is the
lowest, but the weak, switching coupling turns the quadrature by 0.87 degrees
for each fF of tank mismatch, so its phase error reaches 3.06 degrees against
the specification's 4, and its mode runs 3% under f_LC, which reverses the
band and trim rules. Attempt 3 keeps the first core's topology with long
devices: a 4/1 um cross-coupled pair at 2.4 times the tank loss, 1.5/2 um
coupling devices at 0.54 of the pair's current and a 12.4 kohm lag against
their 27 fF gates (about 50 degrees with the channel's own). Its noise comes
from the cross-coupled pairs (41.8%), the lag (23.5%), the inductors
(16.8%) and the coupling pairs (13.7%).

In every attempt the lowest F came from less small-signal gain, not from
the phase-shift network alone. The noise factor counts the Q stage's noise at
the I tank through the coupling, weighted by the square of the coupling over
the net excess conductance, so a pair with no excess gain raised F (27.8 in
attempt 2's second trial, where the Q-leading mode decayed). The long
channels and the varactors at full swing add capacitance only while the core
runs, so each low-gain attempt runs below the core-off tank peak even with a
lag. In attempt 3 the running core with its couplings' drains moved to vdd
ran at 403.57 MHz against 403.55 MHz as a QVCO, so the lag still holds the
mode at its own running LC frequency, where the first core ran 1.8% above it.

Attempt 3 was chosen: its estimate is within 0.2 dB of attempt 2's, its
phase error and mode ratio keep margin at every corner, and it keeps the
first core's topology, frequency sense, band rule and floorplan. Its lag
capacitance is the coupling gates' own, which the core-off tank run does not
see (attempt 1's trial with a 3.6/2 um gate and no cap_cmim read Q 23.6
against 17.8 for the same lag in cap_cmim), so the choice was also judged by
the large-signal estimate of section 6 (section 7.6).

7.5 Inductance and current
--------------------------

The chosen attempt was scaled to 50 nH halves with Q 30 at 403 MHz
(4.22 ohm), which halves Rp, so the same swing needs twice the current and
gives twice the signal power, while F and the FoM stay as they were. Every
pair, switch and varactor was doubled in width, every tail and lag resistor
halved by doubling its width, and the band units went from 5.2 to 7.35 um
square. The band switches kept their widths, so an on bit's Q fell from about
95 to about 48, which costs the tank about 2.6% of its Q at code 7. The pad,
the mixer gates and the squarers do not scale, so the trim grew from 20.74 to
34.1 um square. On the schematic at typical the scaled core drew 0.763 mA in
the core, with F 5.70, 77.7 uW and -114.0 dBc/Hz (``build/dev/trials/c50``).
At fast_hot its amplitude read 0.539 V against the 0.53 V aim, and both tails
were lengthened by 3.3% (19.2 and 24.8 um), which gave 0.504 V on the
extracted core. The trim was set on the extracted core by the tuning bench at
slow_cold: 34.5 um gave 394.3 to 412.3 MHz with code 1 and missed
``tuning_high``, 34.0 um gave 397.7 to 416.1 MHz, and 34.1 um gives 397.0 to
415.3 MHz (the sixth of ``tuning_low``'s attempt records).

7.6 The attempts by the large-signal estimate
---------------------------------------------

The two lowest attempts were run through the ISF bench of section 6 at
typical on the schematic with the 100 nH tank (``signoff sim ... isf
--schematic`` with four workers each, ``build/dev/isf_mixed`` and
``build/dev/isf_degeneration``). Both read -114.8 dBc/Hz at 100 kHz, 3.7 dB
under the first core's -111.1 dBc/Hz on the schematic, with effective noise
factors of 2.82 (attempt 3) and 2.33 (attempt 2). In attempt 3 the tank loss
gives 27.8% of the noise, the cross-coupled pairs 22.2%, the coupling pairs
21.5%, the tails 14.8% and the lag only 3.4%, because the coupling devices
conduct least while their gate noise matters most. Attempt 2's tails give
32.4%, most of it from the four coupling tails. The flicker estimate is
-125.8 dBc/Hz (corner 8.0 kHz) for attempt 3 and -129.2 dBc/Hz (3.6 kHz) for
attempt 2, against the first core's -116.8 dBc/Hz at 45 kHz on the extracted
core, because the long coupling channels carry little flicker noise. The
method's checks held in both runs: the plain stage with cap_cmim in place of
its varactors read 0.29 and 0.06 dB above Leeson's figure, and the step was
linear to 0.19 and 0.15%. The two estimates agree on the choice: attempt 3
loses 0.2 dB to attempt 2 by the specification's method and nothing by the
large-signal one. The runs took 3,836 and 3,729 CPU s.

7.7 The second core
-------------------

The second core keeps the first core's topology, floorplan and matching, and
the layout script drew it from the new sizes with no change but the shared
netlist reader: 348.3 by 198.7 um against 277.3 by 197.4 um, with zero DRC
errors and an LVS match on the first run (``signoff run
signoff/qvco_core.toml``). The noise bench's breakdown at typical is listed
below, beside the first core's extracted figures of section 7.1
(``build/dev/noise3_sch`` and ``build/dev/noise3``).

===================== ========= ========= ===========
Group                 Schematic Extracted First core
===================== ========= ========= ===========
Cross-coupled pairs    41.7%     42.3%     18.4%
Lag network            23.4%     23.2%     63.0%
Inductors              17.3%     17.5%      3.5%
Coupling pairs         13.7%     13.5%     14.2%
Band bank               2.4%      1.9%      0.3%
Mixer loads             0.7%      0.7%      0.3%
Squarers                0.7%      0.7%      0.3%
Noise factor            5.57      5.10      43.0
Signal power, I tank    74.7 uW   74.3 uW   46.4 uW
Loaded Q                24.6      23.3      20.9
Estimate at 100 kHz     -113.9    -113.7    -101.4 dBc/Hz
===================== ========= ========= ===========

The lag's share fell with the coupling devices' gm, through which its
resistors' noise reaches the tank. The inductors give 0.89 of the extracted
noise factor of 5.10, 14.8% of the noise from the I tank's own and 2.7% from
the Q tank's through the coupling, where the first core's Q tank gave more
than the I tank's own.

7.8 The second core at the crossings
------------------------------------

The tuning and start-up benches ran once at the four crossings of section 4.2
on the extracted second core (``signoff sim benches/crossings.toml tuning
startup``, folder ``build/crossings2``, 22 CPU minutes). The squarer, divider
and sampler decks do not load the core and were not run again. The figures
are listed below.

=========== ==== ============= ========= ====== ======== ========= =====
Crossing    Code Tuning (MHz)  Fold (V)  Oxide  Ampl.    Growth    Ratio
=========== ==== ============= ========= ====== ======== ========= =====
slow_hot    1    393.9-414.2   1.025     1.215  0.345 V  33.7/us   30.1
fast_cold   5    392.1-419.2   1.05      1.676  0.584 V  128.8/us  1.99
slow_bcs    7    392.3-415.3   1.05      1.467  0.499 V  76.9/us   2.65
fast_wcs    0    390.6-415.2   1.025     1.434  0.455 V  77.0/us   2.46
=========== ==== ============= ========= ====== ======== ========= =====

The fold now stays at 1.025 V or above at every crossing, where the first
core folded at 0.975 V at slow_hot. Three cases miss and are listed, not
mended. At fast_cold the swing reaches 0.584 V, so the varactor's gate to well
passes the PDK's 1.65 V at vtune 0.2 V (1.676 V, against the first core's
1.649 V), and the modes' growth ratio is 1.99. At slow_hot the I-leading mode
grows at 33.7 per us against the 34 that the model bench's window needs, and
``tuning_high`` reads 414.16 MHz, as the first core's 414.38 MHz did. The
resistive tails and long pairs move the swing and gain by more between the
fast and cold crossing and the slow and hot one than between the locked
corners, so a repair must narrow that spread, not shift it.

7.9 Two build steps that stopped
--------------------------------

``make model`` stopped at once after a datasheet build, because ``make
sweep`` writes ``build/model/sweep.csv`` into the folder that the model run
takes as its output, and signoff refuses a folder that holds files it did
not write. The target now removes ``build/model`` before the model run. The
first clean-clone ``.ci/run`` of the second core (commit 95e3a0b) passed
every sign-off check and then stopped in the datasheet build, because the
datasheet held the drawn core's outline as the first core's 277.3 by
197.4 um, which no longer gave the area that the core's run reports. The
outline is now the redrawn core's 348.3 by 198.7 um, and the check stays.
