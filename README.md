# Akavco

Akavco is a quadrature LC VCO hard macro in IHP SG13G2 for the 401 to 406 MHz
MedRadio band. Two NMOS cross-coupled oscillators on off-chip centre-tapped
inductors are coupled in parallel, with a deliberate phase lag in the coupling
path so that only the mode with I leading Q can win at start-up. The tank nodes
drive the receive mixer's switch gates directly. Every pair draws its current
through an rppd tail resistor behind an enable switch, tuning is by thin-oxide
PMOS varactors and a 3-bit cap_cmim band bank, and a test path lets a tester
read the frequency and the quadrature order.

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics over
the corners, the tuning curves of every band code, the test-mode sequence, the
layout and the verification status. `make datasheet` builds it from the last
`signoff run` of both configurations and the model's sweeps.

## 1. Block diagram

```
        vdd (centre taps)                                  vdd (centre taps)
      L 50n     L 50n                                    L 50n     L 50n
         |        |                                         |        |
  ip o---+--------+---  I tank ------------- Q tank  --------+--------+---o qp
  in o---+  varactors, band bank       varactors, band bank  +------------o qn
         |  cross-coupled pair  <-- in/ip --+   +-- qp/qn --> coupling pair (lag)
         |  coupling pair (lag) <-- qp/qn --+---+-- in/ip --> cross-coupled pair
         |  rppd tails, enable switches           rppd tails, enable switches
         |                                                   |
     squarer(ip)  squarer(in)                     squarer(qp)  squarer(qn)
         |          (replica load)                 (replica load)  |
     tspc_div8 --> div_out                         tspc_dff D <----+
         +------------------------------------->   tspc_dff clk --> order_out
                                                        |
                 akavco_test (SystemVerilog): ref_clk 5 MHz, start,
                 count[7:0] at 2.5 MHz a count, order, done
```

## 2. Results

The core (`qvco_core`) is drawn, and every row that simulates it is judged on
its extracted netlist: Magic's capacitance extraction of the layout, with the
MOS fingers joined into the schematic's devices. The squarers, divider and
order sampler are simulated from their schematics with estimated wire loads.
Every judged frequency carries the trapezoidal rule's phase loss added back
from the run's own steps, so it reads within 0.01% of a 10 ps run (design
notes, section 3.26), and the tuning gains are local slopes, 50 mV apart and
25 mV apart above 0.9 V. The figures below come from the clean-clone
`.ci/run` of commit c8bac2f on 2026-12-22 (`signoff run
signoff/akavco.toml`, folder `build/signoff/akavco`, SIGNOFF OPEN with only the two pending rows open, and
`signoff run signoff/qvco_core.toml`, folder `build/signoff/qvco_core`,
SIGNOFF PASS). Each bench chose its band code at its own corner. Where
a row holds at every corner, the worst corner's figure is given. Rows not met
are listed in `signoff/pending` with their reasons.

The specification's rows are listed below.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| tuning_low | at most 395 MHz at 0.2 V | 397.0 MHz (typical 392.7, fast_hot 389.9) | slow_cold | missed, out of reach with its attempt records in `doc/attempts/tuning_low`, pending |
| tuning_high | at least 415 MHz at 1.0 V | 415.3 MHz | slow_cold | met |
| tuning_gain | at most 45 MHz/V, largest local slope | 43.7 MHz/V | slow_cold | met |
| startup_time | at most 1.5 us | 0.156 us | slow_cold | met |
| startup_amplitude | at least 0.3 V | 0.412 V | slow_cold | met |
| startup_order | I leads Q | 1 | every corner | met |
| startup rows, 20 seeds | as above | worst 0.141 us and 0.468 V, I leads in all 20 | typical | met |
| phase_error, 20 seeds | within 4 degrees, mean and 3 sigma | mean +0.12, sigma 0.65, so -1.82 to +2.07 deg | typical | met |
| supply_current | at most 1.2 mA at 403 MHz | 0.747 mA (code 4, vtune 0.613 V) | typical | met |
| powerdown_current | at most 500 nA | 187 nA | fast_hot | met |
| function_typical | at least 0.3 V, I leading | 0.471 V | typical | met |
| function | at least 0.3 V, I leading | 0.412 V | slow_cold | met |
| testmode_count | within 1 count | 161 against 160.5 (typical), 160 against 160 (slow_cold and fast_hot) | every corner | met |
| testmode_order | order bit 1 | 1 | every corner | met |
| squarer_stability | at least 60 degrees | 89.2 degrees | slow_cold | met |
| squarer_startup | at most 200 ns | 14.9 ns | slow_cold | met |
| core_swing | at least 0.3 V, drawn core alone | 0.422 V | slow_cold | met |
| model_agreement | within 1% | +0.18%, -0.08%, +0.36% (typical, slow_cold, fast_hot) | every corner | met |
| logic_bench | no failed check | 0 of 12 cases | typical, Icarus | met |
| logic_reset | no unknown output after reset | 0 | typical, Icarus | met |
| flow_routing | no router violation | 0 | stock OpenROAD flow | met |
| flow setup and hold, slow and fast | slack not negative, 5% derate | setup 12.04 and 13.08 ns, hold 0.39 and 0.13 ns (slow, fast) | stock OpenROAD flow | met |
| phase_noise (stretch) | at most -110 dBc/Hz | -113.7 dBc/Hz, Leeson estimate | typical | met, gates nothing |

The project's own rows, from the reviews of the plan, of the first cut, of
the drawn design and of the second-core plan, are listed below.

| Row | Limit | Figure | Where |
|---|---|---|---|
| wrong_mode_q_positive, wrong_mode_q_negative | I leads after a 10 uV kick on Q alone, settled before the final window | 1 | every corner |
| wrong_mode_q_leading | I leads within 1.5 us of a start with Q a quarter cycle ahead | 1 | every corner |
| mode_ratio | small-signal growth rate of the I-leading mode at least twice the other's | 2.63 (75.1 against 28.6 per us) | typical |
| growth_rate | I-leading mode grows at 34 per us or more | 68.4 per us | slow_cold |
| model_gain | model's tuning gain within 5% of the transistors', vtune 0.3 to 0.9 V | +4.4% | typical |
| phase_noise_corners (stretch) | at most -110 dBc/Hz | -113.4 and -113.6 dBc/Hz | slow_cold, fast_hot |
| noise_factor_aim, signal_power_aim, supply_current_aim (stretch) | F at most 12, at least 70 uW, at most 1.0 mA | 5.10, 74.3 uW, 0.747 mA | typical |
| order_swapped | order bit 1 as built, 0 with the squarers' Q inputs exchanged | 1 | every corner |
| testmode_count_normal | count within 1 of the normal-mode record's frequency times 0.4 us | 0.52 counts | typical |
| testmode_done | done rises in the live measurement | 1 | every corner |
| dead_count, dead_done | a dead oscillator reads 0 after a good count, without a reset, in two sequences, and done rises | 0 counts, done 1 (good counts 19 to 21) | every corner |
| oxide_stress | at most 1.5 V on any pair, switch or varactor, vtune 0.6 V | 1.373 V (coupling pair drain to source) | fast_hot |
| oxide_stress_ends | at most 1.5 V as above, vtune 0.2 and 1.0 V | 1.606 V (varactor gate to well; typical 1.452, slow_cold 1.284) | fast_hot, missed, pending |
| oxide_rating | at most 1.65 V at vtune 0.2 V, the floor of the ratings with en high, and 1.0 V | 1.606 V | fast_hot |
| kvco_min | at least 1 MHz/V, local slopes from vtune 0.2 to 1.0 V | 3.9 MHz/V | slow_cold |
| tuning_fold | gain keeps its sign from 0.2 V to at least 1.025 V | 1.025 V | slow_cold |
| step_error | at most 0.02% change with the step cap halved | 0.0008% | typical |
| start_state | first 10 ns within 1.2 times the settled swing of the supply | 0.75 | slow_cold |
| divider_ratio | 8 at 450 MHz | 8 | every corner |
| divider_idle_hold | no divider edge with a parked clock | 0 | every corner |
| band_steps | small-signal tank frequency falls by at least 1 MHz from each band code to the next | 3.45 MHz | fast_hot |
| sampler_window | setup plus hold at most 150 ps | 141.4 ps | slow_cold |
| sampler_capture | both polarities captured at 450 MHz | 1 | every corner |

At typical the macro runs at 402.6 MHz at code 4 and 0.6 V. The tuning
bench's code 3 covers 392.7 to 416.7 MHz over vtune 0.2 to 1.0 V with a
steepest local gain of 42.1 MHz/V, and the supply pushing is -45.0 MHz/V,
which is why the centre taps need a filtered supply. The gain keeps its sign
up to 1.025 V at every corner, and vtune must stay at or above 0.2 V while en
is high (datasheet, sections 2.1 and 2.2). The drawn core measures 348.3 x
198.7 um (`doc/qvco_core_layout.png`, made by `make layout`).

The core is the second one. Its pairs use long channels with little more
small-signal gain than start-up and mode selection need, its coupling pairs
run at 0.54 of the cross-coupled pairs' current with the lag resting on their
own 2 um gates, and each inductor half is 50 nH, so the same swing takes
twice the current of the first core and gives twice the signal power (design
notes, section 7). The specification's estimate, Leeson's formula with the
noise factor from `.noise` at the operating point, reads -113.7 dBc/Hz at
100 kHz at typical on the extracted core against the first core's
-101.4 dBc/Hz, with a noise factor of 5.10, 74.3 uW in one tank and a loaded
Q of 23.3 (noise bench of the same `.ci/run`), and with the supply bench's
0.747 mA at 1.2 V its FoM, L - 20 log(f0/df) + 10 log(P/1 mW), is -186.3 dB
against -182.4 dB for the measured QVCO of the reference paper (datasheet,
section 4.4). Three ways of shifting the coupling's phase were tried,
each recorded with its figures (design notes, section 7.4).

Beside the specification's estimate, `make isf` gives a large-signal estimate
of the phase noise by the impulse sensitivity function, from charge injections
into the settled oscillation at every node that a noise source touches
(design notes, section 6, and datasheet, section 4.4). On the extracted core
it reads -118.0, -118.0 and -118.4 dBc/Hz at 100 kHz at typical, slow_cold
and fast_hot, with effective noise factors of 2.6, 2.3 and 2.8 and a FoM of
-190.6 dB at typical, and -118.3 dBc/Hz on the schematic at typical (`make
isf` of commit 15a1e72, recorded in `doc/isf_record.toml`). At typical the
tank's own loss gives 30% of it, the cross-coupled pairs 25%, the coupling
pairs 23% and the tails 13%. One stage alone with a linear tank reads 0.39 dB
from Leeson's formula with F = 1, the check of the method. Both figures are
estimates. The large-signal one leaves out flicker noise, which is
-130.2 dBc/Hz at 100 kHz at typical with its 1/f^3 corner near 6 kHz, and the
stretch row is judged on the specification's estimate, as before.

## 3. Ports

The macro's ports are listed below. The test logic is a separate synthesised
block beside the macro.

| Port | Direction | Function |
|---|---|---|
| ip, in, qp, qn | inout | Tank nodes, to the inductors' outer ends and the mixer gates |
| vtune | input | Tuning voltage, 0.2 to 1.0 V, never below 0.2 V while en is high (datasheet, section 2.1); no on-chip series resistor |
| en | input | Enable, active high; low cuts every tail and the bank bias |
| band[2:0] | input | Band code, static; a higher code adds capacitance and lowers the frequency |
| test_en | input | Powers the squarers, divider and order sampler |
| div_out | output | I divided by 8 |
| order_out | output | Squared qn sampled on the rising edge of squared ip; 1 means I leads Q |
| vdd, vss | supply | 1.08 to 1.32 V; the inductor centre taps are on the same filtered supply |

The test logic (`rtl/akavco_test.sv`) has the ports below.

| Port | Direction | Function |
|---|---|---|
| ref_clk | input | 5 MHz reference |
| rst_n | input | Asynchronous reset, active low |
| start | input | Asynchronous; a rising edge starts a measurement only if start was low at a rising edge of ref_clk before it, so start must be low for at least one full reference cycle (200 ns) before it rises; an edge during a measurement is ignored, so a tester waits for done to fall and then rise (datasheet, section 5) |
| div_clk | input | From div_out |
| order_in | input | From order_out |
| count[7:0] | output | div_clk edges in 16 reference cycles (2.5 MHz a count), saturating at 255 |
| order | output | Synchronised order bit, captured with the count |
| done | output | High from the capture until the next accepted start or a reset |
| window | output | High during the 16 reference cycles of the count window |

A measurement takes 23.5 reference cycles from a mid-cycle start: half a
cycle to the first edge, a two-cycle synchroniser, a two-cycle settle guard
whose first cycle clears the counter, the 16-cycle window and a three-cycle
drain before the capture. The
counter and its window synchroniser are cleared asynchronously before each
window, so a stopped oscillator reads 0 on a later measurement without a reset.

## 4. Commands

```
make typ                          # whole macro at typical, printed as a table
make testmode BAND=5 VTUNE=0.6    # the count and order bit a tester reads
make layout                       # draw the core, sign it off, rerun the macro on it
make check                        # tests, then signoff run on every configuration
```

`make corners`, `make mc` and `make crossings` run the corner, mismatch and
crossing sweeps outside CI, and `make varactor` the varactor's large-signal
C-V at the three corners. `make isf` runs the large-signal phase-noise bench
(`benches/isf.py`) at the three corners on the extracted core and at typical
on the schematic, outside CI, and writes `doc/isf_record.toml`, which the
datasheet reads. It sets `ISF_WORKERS` ngspice runs going at once, one thread
each, every core by default. `make model` runs the model bench at the three
corners, writes their parameters to `model/params/` and runs the model's
sweeps of every band code against vtune (`make sweep` alone reruns the sweeps
from the committed parameters). `make logic` runs the test logic's testbench
and reset test in Icarus, `make flow` takes the test logic through the PDK's
stock OpenROAD flow, and `make datasheet` builds the datasheet. `make extracted` draws the core
(`layout/qvco_core.py`), extracts it and joins the extracted MOS fingers into
the devices of the schematic (`layout/merge_fingers.py`). Every bench that
simulates `qvco_core` uses that extracted netlist.

The bench fixtures are SPICE subcircuits under `benches/include/`:
`akavco_tank` (one off-chip inductor half with its pad and two mixer gates),
`akavco_drivers` (vtune network and standard-cell control drivers),
`akavco_core_fixture` (the core with its four squarers, used by the start-up,
tuning, wrong-mode and noise benches), `akavco_core_alone` (the core bench of
the drawn core), `akavco_core_driven` (the core and its loads with the tank
nodes as ports, for the model bench's AC and driven runs) and
`akavco_macro_fixture` (the whole macro, used by the whole, dead, order,
supply and power-down benches). Each file gives the
instance line for a deck run by hand.

## 5. Tools

The project needs ngspice 45 with the XSPICE d_cosim code model, Icarus Verilog
(`iverilog`, for the test logic's d_cosim image), KLayout with the PDK's
PCells (for the drawn core), OpenROAD-flow-scripts under `$FLOW_HOME` with
OpenROAD and Yosys (for the test logic's flow), Python 3 with NumPy, pytest
and matplotlib (for the datasheet's plots), the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command installed on the
design machines, which also runs the core's DRC, LVS and extraction. A bench
stops with a message when `PDK_ROOT` is unset. `signoff` judges every row of the
specification from the project's benches. Only a `SIGNOFF PASS` verdict is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, `signoff/pending`, which CI prints.

## 6. Bench CPU time

The CPU time of each bench, one ngspice thread, is given below for one run at
one corner, as printed by the bench (`cpu_s`), on the extracted core, from the
clean-clone `.ci/run` of commit c8bac2f, in seconds and in units of that
run's typical start-up run (`startup` at typical, 83.1 s on this machine with
eight benches running at once). The logic and flow commands print the CPU
time of their child processes (`cpu_s`). The deck benches print none and are
given as the wall time of their runs, from the times of their command and log
files. A cost in units holds across machines of this kind, which differ by up
to 2.5 times in speed, to about 15%.

| Bench | typical | slow_cold | fast_hot | Runs in CI |
|---|---|---|---|---|
| whole | 479 s, 5.77 | 461 s, 5.54 | 526 s, 6.33 | 3 |
| dead | 498 s, 6.00 | 488 s, 5.88 | 507 s, 6.10 | 3 |
| startup | 83 s, 1.00 | 93 s, 1.12 | 87 s, 1.04 | 3, and 20 seeds at typical of 66 to 82 s (1469 s, 17.68) |
| tuning | 175 s, 2.11 | 190 s, 2.29 | 152 s, 1.83 | 3 |
| wrongmode | 60 s, 0.72 | 71 s, 0.86 | 66 s, 0.80 | 3 |
| order | 40 s, 0.48 | 48 s, 0.58 | 50 s, 0.61 | 3, and 3 more for the planted fault (39 to 53 s, 137 s in all) |
| model | 71 s, 0.85 | 80 s, 0.96 | 75 s, 0.90 | 3, and 3 more for the planted fault (70 to 89 s, 241 s in all) |
| supply | 82 s, 0.99 | | | 1 |
| powerdown | | | 2 s, 0.02 | 1 |
| noise | 15 s, 0.18 | 22 s, 0.26 | 20 s, 0.25 | 3 |
| logic (Icarus, CPU) | 18 s, 0.22 | | | 1, and 1 more for the planted fault (17 s) |
| flow (OpenROAD, CPU) | 62 s, 0.75 | | | 1 |
| core (drawn core alone) | 22 s, 0.27 | 28 s, 0.33 | 27 s, 0.33 | 3 (`signoff/qvco_core.toml`) |
| squarer (wall) | 6 s, 0.07 | 6 s, 0.08 | 7 s, 0.08 | 3 |
| divider (wall) | 42 s, 0.50 | 41 s, 0.49 | 40 s, 0.48 | 3 |
| sampler (wall) | 5 s, 0.06 | 5 s, 0.06 | 5 s, 0.06 | 3 |
| sampler_window (wall) | | 18 s, 0.21 | | 1, at the row's corner |
| varactor | no row uses it, so signoff does not run it in CI (`make varactor`) | | | 0 |
| isf (`make isf`, units of its own start-up run, 81.1 s) | 4129 s, 50.9 | 4854 s, 59.8 | 4581 s, 56.5 | 0, and 4449 s, 54.8 on the schematic at typical |

All the benches and fault reruns together took 6,639 s (5,911 CPU s of the
macro's benches, 395 CPU s of fault reruns, 77 CPU s of the drawn core's
bench, and 255 s of deck wall time and logic and flow CPU time), 79.9 units,
against the aim of 70 units, and no run took more than 6.3 units (whole at
fast_hot) against the aim of 12. The whole `.ci/run` took 19.9 minutes on 8
cores (20:24:52 to 20:44:46 UTC, 111.8 CPU minutes of user time). The same
benches read 71.9 units of a 108.5 s unit in the run of commit b6907bb and
84.9 units of a 76.4 s unit in the run of commit b24e672, so a total in units
moves by about 15% with the machine's state, as noted above. The aim in units
is missed, as `signoff/pending` records (`whole_cpu_time`). The 20 start-up
seeds that the mismatch rows need are 18 units, and the whole and dead
benches, whose live test mode must count over 16 cycles of the 5 MHz
reference, about 36. The start-up bench also reads both modes' growth rates
(two 50 ns runs), and the noise bench runs at every corner for the stretch
row's corner figures. The cuts of earlier work are in the design notes,
sections 3.26 to 3.41. The `isf` bench runs outside CI (`make isf`), and its
costs are in units of its own start-up run, which ran beside it.
