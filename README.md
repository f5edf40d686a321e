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

## 3. Commands

```
make typ                          # whole macro at typical, printed as a table
make testmode BAND=5 VTUNE=0.6    # the count and order bit a tester reads
make check                        # tests, then signoff run on every configuration
```

`make corners` and `make mc` run the corner and mismatch sweeps outside CI,
`make varactor` the varactor's large-signal C-V at the three corners.

## 4. Tools

The project needs ngspice 45 with the XSPICE d_cosim code model, Icarus Verilog
(`iverilog`, for the test logic's d_cosim image), Python 3 with NumPy and
pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command installed on the design machines. `signoff` judges every row of the
specification from the project's benches. Only a `SIGNOFF PASS` verdict is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, `signoff/pending`, which CI prints.

## 5. Bench CPU time

CPU_TABLE
