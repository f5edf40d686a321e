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

Each figure below is a schematic figure from `signoff sim` on the run named
beside it, at the band code that the bench chose at its own corner. Rows not
met are listed in `signoff/pending` with their reasons.

RESULTS_TABLE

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

A measurement takes 23.5 reference cycles from a mid-cycle start: a
two-cycle synchroniser, a one-cycle clear of the counter, a two-cycle settle
guard, the 16-cycle window and a three-cycle drain before the capture. The
counter and its window synchroniser are cleared asynchronously before each
window, so a stopped oscillator reads 0 on a later measurement without a reset.

## 4. Commands

```
make typ                          # whole macro at typical, printed as a table
make testmode BAND=5 VTUNE=0.6    # the count and order bit a tester reads
make check                        # tests, then signoff run on every configuration
```

`make corners` and `make mc` run the corner and mismatch sweeps outside CI,
`make varactor` the varactor's large-signal C-V at the three corners.

## 5. Tools

The project needs ngspice 45 with the XSPICE d_cosim code model, Icarus Verilog
(`iverilog`, for the test logic's d_cosim image), Python 3 with NumPy and
pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command installed on the design machines. `signoff` judges every row of the
specification from the project's benches. Only a `SIGNOFF PASS` verdict is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, `signoff/pending`, which CI prints.

## 6. Bench CPU time

CPU_TABLE
