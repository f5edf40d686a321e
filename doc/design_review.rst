=========================
Akavco Plan Review Record
=========================

1. Scope
========

The plan of the macro was reviewed before design by reviewers who had no part in
it. They worked concrete failing cases by hand from the specification, the plan
and the PDK's model files, and simulated nothing. A second reading of the plan
added four cases on the test path. Each case below held for the plan as it was
read. The table gives the fix that the design carries and the bench or later
part that covers the case.

2. Serious findings
===================

The serious findings, their fixes and their coverage are listed in the table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With no phase shift in the coupling path the I-leading and I-lagging modes
       need the same gain, so a kick on I or a tail mismatch at the enable edge
       can settle in the wrong order.
     - Serious
     - An rppd in series with each coupling gate lags the coupling by about 25
       degrees at 403 MHz. The coupling from I into Q is crossed, so the
       I-leading mode (above the tank's resonance) needs the least gain.
     - ``startup`` rows at every corner and over 20 seeds; ``wrongmode``
       project rows (Q-only kicks of both signs, and a start with Q ringing a
       quarter cycle ahead of I) at every corner.
   * - R2
     - The thin-oxide PMOS varactor has its accumulation knee inside the tuning
       range, so its curve is steep in the lower half and flat in the upper half.
       Range and gain cannot both be met by sizing alone.
     - Serious
     - The varactor is sized from the ``varactor`` bench so that the steepest
       slope stays below 45 MHz/V at every corner. The range that this leaves is
       recorded with its analysis in the design notes. The connection is fixed
       by the specification and is not changed.
     - ``varactor`` bench at every corner; ``tuning`` rows, which print the
       smallest slope as well.
   * - R3
     - The resistive tails nearly double the current at fast_hot, so the pairs
       see large gate-drain voltages, and an off band switch biased to the supply
       would see about 2 V.
     - Serious
     - Off switch nodes are biased near mid-supply from an rppd divider gated by
       ``en``. The largest gate-drain, gate-source and drain-source voltage of
       every pair device, all four tail switches and both banks' switches and
       pull-downs, and each varactor's gate-to-well voltage, are printed (F1
       below).
     - ``startup`` and ``whole`` print ``stress_*`` figures at vtune 0.6 V and
       ``tuning`` at vtune 0.2 and 1.0 V, at every corner.
   * - R4
     - With the code chosen at 0.6 V the frequency can sit half a step off
       target, and the knee makes the halves unequal, so the band can still miss
       415 MHz.
     - Serious
     - The ``tuning`` bench chooses the code that maximises the smaller of the
       two end margins, not the code nearest 403 MHz.
     - ``tuning`` rows at every corner.
   * - R5
     - The oscillation sits off the tank's resonance by about m/2Q, so a model
       built from capacitance alone misses the 1% agreement.
     - Serious
     - The trim cmim centres the I-leading mode, not the resonance. The model
       takes the coupling ratio and loaded Q from block runs at each corner,
       the coupling from the core driven at its settled amplitude, because the
       small-signal coupling is nearly three times the large-signal one.
     - ``model_agreement`` at every corner: -0.003%, -0.116% and +0.090% at
       typical, slow_cold and fast_hot (design notes, sections 3.23 and 5.2).
   * - R6
     - Band searches, a long whole-macro run and fault reruns do not close in
       CI time on 2 cores.
     - Serious
     - The phase error is taken from the settled end of the start-up run, band
       searches use 20-cycle runs from a running tank, the whole run uses
       replica loads in place of full dummy stages, and the README records each
       bench's CPU time.
     - The README's CPU table; CI time of each landing.
   * - R7
     - A count compared with a frequency taken from another interval can read an
       error above 1.
     - Serious
     - The expected count comes from I crossings between the two reference
       edges that open and close the window.
     - ``testmode_count`` at every corner.
   * - R8
     - With ``en`` low and ``test_en`` high the squarers sit at their trip points
       and the divider can ring, so a dead oscillator reads a count.
     - Serious
     - Each squarer's second stage has a raised trip point, so an idle input
       leaves its output low.
     - ``dead`` project rows ``dead_count`` and ``dead_done`` at every corner
       (F2 below).

3. Minor findings
=================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - ``start`` rising on a reference edge can delay ``done`` past the end of
       the run.
     - Minor
     - ``start`` rises half a reference cycle from a rising edge, and a missing
       ``done`` fails the bench.
     - ``whole`` (``done_live``).
   * - M2
     - The order sampler has little timing margin at 415 MHz.
     - Minor
     - Setup plus hold of the flip-flop is kept within 150 ps at slow_cold, and
       squared Q carries a replica of the divider's clock input.
     - ``sampler`` bench; ``testmode_order`` at every corner.
   * - M3
     - Supply pushing equals the tuning gain, because the varactor gate sits at
       the centre-tap supply.
     - Minor
     - Stated in the datasheet; the centre taps need a filtered supply.
     - ``tuning`` prints ``pushing_mhz_v``.

4. Test path cases
==================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - No bench gives the order sampler the opposite order, so a sampler stuck
       at its good value passes, and the meaning of the bit was not defined.
     - Serious
     - ``order`` = 1 means I leads Q. The sampler's data is squared qn, so the
       raw sample is already 1 for I leading.
     - ``order`` project row ``swap_ok``: a second run with the Q inputs of the
       squarers exchanged must read 0, at every corner.
   * - T2
     - A squarer whose input is clamped when off loads the tank with the whole
       50 fF, so test mode moves the frequency it reports.
     - Serious
     - The squarer's input stays on its feedback resistor when off, and its
       input capacitance moves by less than 1 fF between on and off.
     - ``whole`` project row ``testmode_count_normal``: the count against the
       normal-mode frequency times 0.4 us, at every corner.
   * - T3
     - A counter cleared only on its own clock returns the previous count when
       the oscillator has stopped.
     - Serious
     - The counter and its window synchroniser are cleared asynchronously from
       a reference-domain register before each window.
     - ``dead``: the dead-oscillator measurement follows a good one without a
       reset (``dead_count``).
   * - T4
     - A kick on Q alone seeds both modes equally, so the Q-only start-up cases
       repeat the standard run.
     - Serious
     - A start with Q ringing a quarter cycle ahead of I, plus a 10% I-leading
       part, is added.
     - ``wrongmode`` project row ``q_leading_i_leads`` at every corner.

5. Review of the first cut
==========================

The first cut, with every row judged on the schematic at the three corners,
was read by one reviewer who had no part in it, using short runs of single
benches. The findings and what the design now carries are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The varactor's gate-to-well voltage reaches 1.658 V at fast_hot with
       vtune 0.2 V, above the PDK's 1.65 V rating, and the stress figures were
       taken at vtune 0.6 V only and missed the Q bank and Q tails.
     - Serious
     - Every stress term is printed at both tuning ends at every corner. The
       tails are 20% longer, which brings the fast_hot swing inside the
       rating. The 1.5 V derating at the tuning ends is out of reach with
       resistive tails (three attempts and the analysis in the design notes),
       so ``oxide_stress_ends`` is listed with its best figure.
     - ``tuning`` rows ``oxide_rating`` (1.65 V) and ``oxide_stress_ends``
       (1.5 V); ``oxide_stress`` at vtune 0.6 V as before.
   * - F2
     - A dead oscillator reads 61 counts at fast_hot, because the dynamic
       divider toggles with its clock parked slightly above ground.
     - Serious
     - Mended in the squarer and the divider (design notes, dead count).
     - ``dead`` bench rows ``dead_count`` and ``dead_done`` at every corner;
       ``divider`` prints the edges with an idle clock. The shortened dead
       bench no longer reads the first cells' defect, which stays open in
       ``signoff/pending`` (design notes, section 3.41).
   * - F3
     - CI takes 61 minutes on 8 cores; a start-up run spends 39% of its time on
       the idle test path's loads.
     - Serious
     - Core benches load the core with its four squarers and the mixer gates
       only, through SPICE fixtures under ``benches/include/``. The live test
       run ends 100 ns after ``done``, the dead-oscillator run is its own bench,
       and the long start-up runs cap the step at 80 ps.
     - The README's CPU table, from the clean-clone CI run.
   * - F4
     - The tuning curve flattens to 0.8 MHz/V at the top of the range at
       slow_cold, and no row holds the smallest slope.
     - Serious
     - Row ``kvco_min`` (at least 1 MHz/V over every 0.1 V step). The smaller
       swing of F1 also reduces the varactor's inversion at vtune 1.0 V.
     - ``tuning`` at every corner and at the four crossings (design notes,
       section 4.2).
   * - F5
     - The short runs start from ``.ic`` without ``uic``, so the operating point
       drives 47 mA through the inductors and the tank swings far outside the
       rails in the first 10 ns.
     - Minor
     - Short runs start from the true operating point, and a differential kick
       on each tank, Q a quarter cycle after I, sets the I-leading mode.
     - Row ``start_state``: the largest excursion in the first 10 ns over the
       settled amplitude, at every corner.
   * - F6
     - The shared off-bit bias node sags with every on bit, to vdd/6 at code 4.
     - Minor
     - Each bit reaches the bias divider through its own transmission gate,
       open only while the bit is off.
     - The band-step table in the design notes; stress figures.
   * - F7
     - The start-up and whole benches measure the settled oscillation with
       separate code, and the whole bench repeats the logic's sequence to place
       the count window.
     - Minor
     - One function, ``measure.oscillation.settled``, with tests. The logic
       drives a ``window`` output and the expected count is taken between its
       edges.
     - ``tests/test_oscillation.py``; ``whole`` and ``dead`` benches.
   * - F8
     - Decks include the standard cells from a fixed path and the Python falls
       back to it when ``PDK_ROOT`` is unset.
     - Minor
     - The standard-cell netlist is given once in each configuration's
       ``[spice] include`` through ``$PDK_ROOT``, and a command bench stops with
       a message when ``PDK_ROOT`` is unset.
     - Every bench.

6. Review of the drawn design
=============================

The drawn design, with the core extracted and the model, test logic and flow
in place, was read by one reviewer who had no part in it, using short runs of
the project's benches on the extracted core at single corners. The findings on
the tuning figures and their coverage are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The tuning gain changes sign inside the range. At the slow and hot
       crossing with code 2 the core gives 413.92, 414.21, 414.27, 414.24 and
       413.99 MHz at vtune 0.90, 0.95, 0.975, 1.00 and 1.04 V, and at
       slow_cold the curve folds above 1.04 V. ``kvco_min`` took 0.1 V secants
       and saw none of it.
     - Serious
     - Every gain comes from local slopes, 50 mV apart over the range and
       25 mV apart from 0.9 to 1.05 V. The fold stays above 1.0 V at every
       locked corner, and the datasheet gives the highest vtune at which the
       gain keeps its sign. At the slow and hot crossing the fold is listed
       with its figure and cause (design notes, sections 3.28 and 4.2).
     - ``tuning`` rows ``tuning_gain``, ``kvco_min`` and ``tuning_fold`` at
       every corner; ``make crossings``.
   * - G2
     - The varactor's gate-to-well voltage passes the PDK's 1.65 V below vtune
       of about 0.18 V at fast_hot (1.626, 1.730 and 1.833 V at 0.2, 0.1 and
       0 V with code 7), and the datasheet set no floor on vtune.
     - Moderate
     - The datasheet's absolute maximum ratings set a vtune floor of 0.2 V
       while ``en`` is high, and state that the loop's charge pump and filter
       must hold vtune at or above it, also when ``en`` rises.
     - ``oxide_rating`` judged at vtune 0.2 V at every corner; the
       datasheet's ratings table, built from the tuning bench's figures.
   * - G3
     - Every frequency read about 0.12% low, because the trapezoidal rule's
       phase error at a 50 ps step cap is about (w h)^2 / 12. At slow_cold,
       code 2 and vtune 0.2 V: 397.39 MHz at 50 ps, 397.81 at 20 ps and 397.87
       at 10 ps.
     - Moderate
     - The measured frequency adds the rule's phase loss back from the
       record's own steps (design notes, section 3.26). The tuning rows, the
       model, the crossings and the pending list were rerun or corrected, and
       the trim was re-centred against the exact figures (section 3.27).
     - ``tests/test_figures.py`` on trapezoidal records of known frequency;
       row ``step_error`` (one point again at half the step cap, at most
       0.02%) at every corner.
   * - G4
     - The phase-noise estimate was -100.2 dBc/Hz at typical on the
       schematic, 10 dB from the stretch row, with 62% of the supply budget
       unused. ``.noise`` put most of the output noise in the four 7.8 kohm
       lag resistors at the coupling gates and most of the rest in the pairs,
       so the noise factor was 60.
     - Serious
     - The second core (design notes, section 7): long pairs with little
       excess gain, a coupling ratio of 0.54 whose lag rests on the coupling
       gates' own capacitance, and 50 nH halves with twice the current at the
       same swing. Three ways of shifting the phase were tried and recorded
       with both estimates.
     - ``noise`` bench with its breakdown by group at typical and the
       stretch row at every corner; ``make isf``; wrong-mode and start-up
       rows at every corner and 20 seeds.
   * - G5
     - The datasheet held the 1.65 V rating within its ratings; fast_cold
       reads 1.676 V. Start's low time and the inductor were unstated.
     - Moderate
     - Exception, start's low cycle and inductor stated.
     - Datasheet sections 1, 2, 2.1 and 5.

7. Review of the second-core plan
=================================

The plan of the second core was read by one reviewer who had no part in it,
by hand calculation from the specification, the plan, the earlier findings
and the built first core. The findings and what the second core carries are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - Capacitive degeneration gives a lead, and with the coupling's sense
       reversed the winning mode runs at f_LC(1 - m cos(phi)/2Q), about 4%
       under the first core's band plan, so ``tuning_high`` would miss at
       every code at slow_cold.
     - Serious
     - The degenerated attempt ran 3.1% under the core-off tank and was not
       chosen. The chosen core keeps a lag, so it runs 0.26 to 1.94 MHz above
       the model's large-signal f_LC on the extracted core, and about 2% under
       the core-off tank's peak, because its long channels and the varactors
       add capacitance only while it runs. The band rule stays as it was, the
       trim was set on the extracted core with the measured frequencies, and
       the model takes the offset's sign from the coupling's measured phase.
     - Tuning rows at every corner; the model bench prints f less f_LC
       (``f_less_f_lc_mhz``).
   * - H2
     - A linear degenerated pair needs about twice the coupling current of a
       switching pair, so at 54 nH the core would draw about 1.32 mA, and
       1.0 mA would leave m near 0.53 with a phase error near 3.7 degrees.
     - Serious
     - The coupling current came out of the budget: the chosen core runs at
       m = 0.54 with 0.75 mA from the supply at typical, and its phase error
       over 20 seeds is recorded. The degenerated attempt reached 3.06
       degrees against the 4-degree row.
     - ``supply_current`` and ``supply_current_aim``; ``phase_error`` over 20
       seeds; the start-up bench's ``coupling_min_ua``.
   * - H3
     - A linear pair's small-signal and driven coupling are equal, so the two
       modes' growth rates differ little, and the most gain, at fast_hot,
       gives the smallest ratio.
     - Serious
     - The start-up bench reads both modes' poles from runs seeded in each
       mode, and the excess gain was set by the ratio.
     - Row ``mode_ratio`` (at least 2) at every corner; the wrong-mode rows.
   * - H4
     - With the bench's constants 70 uW and F 14 give -109.4 dBc/Hz and a FoM
       of -180.7 dB, and split tails add about 1.7 to F.
     - Moderate
     - The aim is F at most 12 at 70 uW with every source counted. The noise
       bench counts each device's own term and prints the breakdown.
     - ``noise`` bench with ``noise_factor_aim`` and ``signal_power_aim``.
   * - H5
     - The model bench reads its amplitude and coupling 0.35 us after enable,
       which needs growth of 34 per us or more, and the running kick assumed
       1.55 pF a node, which a larger node would cut to 0.17 V.
     - Moderate
     - The kicks are voltages on the capacitance that tunes the netlist's
       inductor to 403 MHz (3.12 pF at 50 nH), and the growth rate is judged.
     - Row ``growth_rate`` (at least 34 per us) at every corner.
