# Akavco

Akavco is a quadrature LC VCO hard macro in IHP SG13G2 for the 401 to 406 MHz
MedRadio band. Two NMOS cross-coupled oscillators on off-chip centre-tapped
inductors are coupled in parallel, with a deliberate phase lag in the coupling
path so that only the mode with I leading Q can win at start-up. The tank nodes
drive the receive mixer's switch gates directly. Every pair draws its current
through an rppd tail resistor behind an enable switch, tuning is by thin-oxide
PMOS varactors and a 3-bit cap_cmim band bank, and a test path lets a tester
read the frequency and the quadrature order.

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

Every figure below is a schematic figure from one run, the second `.ci/run` of
this design on a clean clone (`signoff run signoff/akavco.toml`, folder
`build/signoff/akavco`), at the band code that each bench chose at its own
corner. Where a row holds at every corner, the worst corner's figure is given.
The core is not drawn yet, so no figure is from an extracted layout. Rows not
met, and parts not built, are listed in `signoff/pending` with their reasons.

The specification's rows are listed below.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| tuning_low | at most 395 MHz at 0.2 V | 397.0 MHz (typical 392.8, fast_hot 389.6) | slow_cold | missed, pending |
| tuning_high | at least 415 MHz at 1.0 V | 415.5 MHz | slow_cold | met |
| tuning_gain | at most 45 MHz/V | 40.9 MHz/V | slow_cold | met |
| startup_time | at most 1.5 us | 0.079 us | slow_cold | met |
| startup_amplitude | at least 0.3 V | 0.509 V | slow_cold | met |
| startup_order | I leads Q | 1 | every corner | met |
| startup rows, 20 seeds | as above | 0.054 us, 0.544 V, I leads in all 20 | typical | met |
| phase_error, 20 seeds | within 4 degrees, mean and 3 sigma | mean -0.13, sigma 0.40, so -1.33 to +1.07 deg | typical | met |
| supply_current | at most 1.2 mA at 403 MHz | 0.656 mA (vtune 0.636 V) | typical | met |
| powerdown_current | at most 500 nA | 141 nA | fast_hot | met |
| function_typical | at least 0.3 V, I leading | 0.549 V | typical | met |
| function | at least 0.3 V, I leading | 0.509 V | slow_cold | met |
| testmode_count | within 1 count | 160 against 160.8 (typical 161 against 160.9, fast_hot 161 against 161.0) | slow_cold | met |
| testmode_order | order bit 1 | 1 | every corner | met |
| squarer_stability | at least 60 degrees | 88.2 degrees | slow_cold | met |
| squarer_startup | at most 200 ns | 12.4 ns | slow_cold | met |
| model_agreement | within 1% | no model yet | | pending |
| logic and flow rows | | not built yet | | pending |
| phase_noise (stretch) | at most -110 dBc/Hz | -100.6 dBc/Hz, Leeson estimate | typical | missed, gates nothing |

The project's own rows, from the plan's review, are listed below.

| Row | Limit | Figure | Where |
|---|---|---|---|
| wrong_mode_q_positive, wrong_mode_q_negative | I leads after a 10 uV kick on Q alone | 1 | every corner |
| wrong_mode_q_leading | I leads within 1.5 us of a start with Q a quarter cycle ahead | 1 (lag 90.0 deg) | every corner |
| order_swapped | order bit 1 as built, 0 with the squarers' Q inputs exchanged | 1 | every corner |
| testmode_count_normal | count within 1 of the normal-mode frequency times 0.4 us | 0.70 counts | slow_cold |
| testmode_done, dead_done | done rises in the live and the dead-oscillator measurement | 1 | every corner |
| dead_count | a dead oscillator reads 0 after a good count, without a reset | 0 at typical and slow_cold, 61 at fast_hot (missed, pending) | fast_hot |
| oxide_stress | at most 1.5 V on any pair, switch or varactor oxide | 1.335 V (band switch gate to drain) | fast_hot |
| divider_ratio | 8 at 450 MHz | 8.000 | every corner |
| sampler_window | setup plus hold at most 150 ps | 141.4 ps | slow_cold |
| sampler_capture | both polarities captured at 450 MHz | 1 | every corner |

At typical the macro runs at 401.9 MHz at code 4 and 0.6 V, with a tuning gain
of 40.7 MHz/V at its steepest and a supply pushing of -41 MHz/V, which is why
the centre taps need a filtered supply.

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

A measurement takes 23.5 reference cycles from a mid-cycle start: a
two-cycle synchroniser, a one-cycle clear of the counter, a two-cycle settle
guard, the 16-cycle window and a three-cycle drain before the capture. The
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
C-V at the three corners. `make extracted` draws the core
(`layout/qvco_core.py`), extracts it and joins the extracted MOS fingers into
the devices of the schematic (`layout/merge_fingers.py`). Every bench that
simulates `qvco_core` uses that extracted netlist.

The bench fixtures are SPICE subcircuits under `benches/include/`:
`akavco_tank` (one off-chip inductor half with its pad and two mixer gates),
`akavco_drivers` (vtune network and standard-cell control drivers),
`akavco_core_fixture` (the core with its four squarers, used by the start-up,
tuning, wrong-mode and noise benches), `akavco_core_alone` (the core bench of
the drawn core) and `akavco_macro_fixture` (the whole macro, used by the
whole, dead, order, supply and power-down benches). Each file gives the
instance line for a deck run by hand.

## 5. Tools

The project needs ngspice 45 with the XSPICE d_cosim code model, Icarus Verilog
(`iverilog`, for the test logic's d_cosim image), Python 3 with NumPy and
pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command installed on the design machines. `signoff` judges every row of the
specification from the project's benches. Only a `SIGNOFF PASS` verdict is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, `signoff/pending`, which CI prints.

## 6. Bench CPU time

The CPU time of each bench, one ngspice thread, is given below for one run
at one corner, as printed by the bench (`cpu_s`) in the first `.ci/run` of this design,
whose figures the second run repeated exactly. The
whole-macro bench misses the 25-minute aim, which is listed in
`signoff/pending`.

| Bench | typical | slow_cold | fast_hot | Runs in CI |
|---|---|---|---|---|
| whole | 2137 s | 1922 s | 2374 s | 3 |
| startup | 274 s | 324 s | 329 s | 3, and 20 seeds of about 270 s at typical |
| wrongmode | 651 s | 722 s | 723 s | 3 |
| tuning | 481 s | 469 s | 467 s | 3 |
| order | 109 s | 144 s | 150 s | 3 |
| supply | 169 s | | | 1 |
| powerdown | | | 3 s | 1 |
| noise | 42 s | | | 1 |
| varactor | about 10 s a corner; no row uses it, so signoff does not run it in CI (`make varactor`) | | | 0 |
| squarer, divider, sampler | about 12 s, 30 s and 85 s a corner, measured while the cells were designed | | | 3 each |
