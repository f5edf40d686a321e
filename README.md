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
      L 100n    L 100n                                   L 100n    L 100n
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
The figures below come from the clean-clone `.ci/run` of commit 39a6fa2 on
2026-12-21 (`signoff run signoff/akavco.toml`, folder `build/signoff/akavco`,
SIGNOFF OPEN with only the two pending rows failing, and `signoff run
signoff/qvco_core.toml`, folder `build/signoff/qvco_core`, SIGNOFF PASS). Each
bench chose its band code at its own corner. Where a row holds at every
corner, the worst corner's figure is given. Rows not met are listed in
`signoff/pending` with their reasons.

The specification's rows are listed below.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| tuning_low | at most 395 MHz at 0.2 V | 397.4 MHz (typical 392.8, fast_hot 390.6) | slow_cold | missed, pending |
| tuning_high | at least 415 MHz at 1.0 V | 415.5 MHz | slow_cold | met |
| tuning_gain | at most 45 MHz/V | 42.4 MHz/V | slow_cold | met |
| startup_time | at most 1.5 us | 0.062 us | slow_cold | met |
| startup_amplitude | at least 0.3 V | 0.421 V | slow_cold | met |
| startup_order | I leads Q | 1 | every corner | met |
| startup rows, 20 seeds | as above | 0.049 us, 0.494 V, I leads in all 20 | typical | met |
| phase_error, 20 seeds | within 4 degrees, mean and 3 sigma | mean +0.16, sigma 0.41, so -1.05 to +1.38 deg | typical | met |
| supply_current | at most 1.2 mA at 403 MHz | 0.481 mA (code 5, vtune 0.541 V) | typical | met |
| powerdown_current | at most 500 nA | 140 nA | fast_hot | met |
| function_typical | at least 0.3 V, I leading | 0.497 V | typical | met |
| function | at least 0.3 V, I leading | 0.421 V | slow_cold | met |
| testmode_count | within 1 count | 162 against 162.0 (typical), 160 against 160.4 (slow_cold), 162 against 162.4 (fast_hot) | every corner | met |
| testmode_order | order bit 1 | 1 | every corner | met |
| squarer_stability | at least 60 degrees | 89.2 degrees | slow_cold | met |
| squarer_startup | at most 200 ns | 14.9 ns | slow_cold | met |
| core_swing | at least 0.3 V, drawn core alone | 0.438 V | slow_cold | met |
| model_agreement | within 1% | -0.003%, -0.116%, +0.090% (typical, slow_cold, fast_hot) | every corner | met |
| logic_bench | no failed check | 0 of 12 cases | typical, Icarus | met |
| logic_reset | no unknown output after reset | 0 | typical, Icarus | met |
| flow_routing | no router violation | 0 | stock OpenROAD flow | met |
| flow setup and hold, slow and fast | slack not negative, 5% derate | setup 12.04 and 13.08 ns, hold 0.39 and 0.13 ns (slow, fast) | stock OpenROAD flow | met |
| phase_noise (stretch) | at most -110 dBc/Hz | -101.4 dBc/Hz, Leeson estimate | typical | missed, gates nothing |

The project's own rows, from the reviews of the plan and of the first cut,
are listed below.

| Row | Limit | Figure | Where |
|---|---|---|---|
| wrong_mode_q_positive, wrong_mode_q_negative | I leads after a 10 uV kick on Q alone | 1 | every corner |
| wrong_mode_q_leading | I leads within 1.5 us of a start with Q a quarter cycle ahead | 1 | every corner |
| order_swapped | order bit 1 as built, 0 with the squarers' Q inputs exchanged | 1 | every corner |
| testmode_count_normal | count within 1 of the normal-mode frequency times 0.4 us | 0.36 counts | typical |
| testmode_done | done rises in the live measurement | 1 | every corner |
| dead_count, dead_done | a dead oscillator reads 0 after a good count, without a reset, and done rises | 0 counts, done 1 (good counts 40 and 41) | every corner |
| oxide_stress | at most 1.5 V on any pair, switch or varactor, vtune 0.6 V | 1.336 V (band switch gate to drain) | fast_hot |
| oxide_stress_ends | at most 1.5 V as above, vtune 0.2 and 1.0 V | 1.626 V (varactor gate to well; typical 1.469, slow_cold 1.285) | fast_hot, missed, pending |
| oxide_rating | at most 1.65 V, vtune 0.2 and 1.0 V | 1.626 V | fast_hot |
| kvco_min | at least 1 MHz/V over every 0.1 V step | 5.1 MHz/V | slow_cold |
| start_state | first 10 ns within 1.2 times the settled swing of the supply | 0.86 | fast_hot |
| divider_ratio | 8 at 450 MHz | 8 | every corner |
| divider_idle_hold | no divider edge with a parked clock | 0 | every corner |
| band_steps | small-signal tank frequency falls by at least 1 MHz from each band code to the next | 2.77 MHz | fast_hot |
| sampler_window | setup plus hold at most 150 ps | 141.4 ps | slow_cold |
| sampler_capture | both polarities captured at 450 MHz | 1 | every corner |

At typical the macro runs at 404.1 MHz at code 5 and 0.6 V, with a tuning gain
of 40.2 MHz/V at its steepest and a supply pushing of -43 MHz/V, which is why
the centre taps need a filtered supply. The drawn core measures 277.3 x
197.4 um (`doc/qvco_core_layout.png`, made by `make layout`).

## 3. Ports

The macro's ports are listed below. The test logic is a separate synthesised
block beside the macro.

| Port | Direction | Function |
|---|---|---|
| ip, in, qp, qn | inout | Tank nodes, to the inductors' outer ends and the mixer gates |
| vtune | input | Tuning voltage, 0.2 to 1.0 V; no on-chip series resistor |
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
| start | input | Asynchronous; a rising edge starts a measurement |
| div_clk | input | From div_out |
| order_in | input | From order_out |
| count[7:0] | output | div_clk edges in 16 reference cycles (2.5 MHz a count), saturating at 255 |
| order | output | Synchronised order bit, captured with the count |
| done | output | High from the capture until the next start or reset |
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
C-V at the three corners. `make model` runs the model bench at the three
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

The CPU time of each bench, one ngspice thread, is given below for one run
at one corner, as printed by the bench (`cpu_s`), on the extracted core, from
the clean-clone `.ci/run` of commit 39a6fa2. The deck benches print no CPU
time and are given as the wall time of their runs. The same benches took about
2.4 times as long in the earlier runs that the design notes quote, on another
machine of the same kind.

| Bench | typical | slow_cold | fast_hot | Runs in CI |
|---|---|---|---|---|
| whole | 1264 s | 1048 s | 1473 s | 3 |
| dead | 595 s | 489 s | 673 s | 3 |
| startup | 84 s | 78 s | 92 s | 3, and 20 seeds of 83 to 89 s (1716 s in all) at typical |
| tuning | 233 s | 238 s | 237 s | 3 |
| wrongmode | 220 s | 218 s | 236 s | 3 |
| order | 109 s | 90 s | 137 s | 3, and 3 more (75 to 109 s) for the planted fault |
| model | 84 s | 78 s | 92 s | 3, and 3 more (90 to 93 s) for the planted fault |
| supply | 143 s | | | 1 |
| powerdown | | | 2 s | 1 |
| noise | 23 s | | | 1 |
| logic (Icarus) | 19 s | | | 1, and 1 more (18 s) for the planted fault |
| flow (OpenROAD, one thread) | 57 s | | | 1 |
| core (drawn core alone) | 30 s | 25 s | 35 s | 3 (`signoff/qvco_core.toml`) |
| squarer, divider, sampler | 7 to 8 s, 61 to 65 s and 49 to 53 s of wall time a corner | | | 3 each |
| varactor | no row uses it, so signoff does not run it in CI (`make varactor`) | | | 0 |

All the benches and fault reruns together took 179 CPU minutes, and the
whole `.ci/run` took 34.6 minutes on 8 cores (07:23 to 07:58 UTC). The aim of
30 minutes for CI and 20 CPU minutes a bench run is missed, because the whole
bench takes 21 and 25 CPU minutes at typical and fast_hot, as
`signoff/pending` records (`whole_cpu_time`). The total is within the 200
CPU minutes of the aim.

The live test-mode run sets the pace. With the test path on, the four
squarers switch at the oscillation frequency and the divider and the logic's
bridges follow, and the run takes 11 to 13 CPU minutes for each simulated
microsecond against about 3.5 in normal mode (design notes, section 3.20).
