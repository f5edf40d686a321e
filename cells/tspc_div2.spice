* ============================================================================
* tspc_div2.spice   Gated TSPC toggle stage, divide by two
* ============================================================================

.subckt tspc_div2 clk out en vdd vss

* ----------------------------------------------------------------------------
* Enable and supply gating
* ----------------------------------------------------------------------------
xpen   enb  en   vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives header and clamp gates, speed uncritical
xnen   enb  en   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum width, leaks with en low
xphd   vddg enb  vdd  vdd  sg13_lv_pmos w=3.00u l=0.20u ng=2 as=1.02p  ad=0.57p  ps=7.36u pd=3.76u  $ longer than minimum to cut off-state leakage

* Clamp the gated rail and every internal node low when disabled. A PMOS
* passing a falling level stops near its threshold, and the stack nodes have
* no other path once the rail collapses, so without clamps several nodes
* hold 0.2 to 0.7 V.
xncl   vddg enb  vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ discharges rail in a few ns
xnclc  clkb enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, input inverter has no supply
xncl1  n1   enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, stack node
xncla  a    enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, small load on a
xnclb  b    enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, small load on b
xncl2  n2   enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, stack node
xncl3  n3   enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, stack node
xnclq  q    enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, small load on q
xnclo  out  enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, holds out at vss

* ----------------------------------------------------------------------------
* Clock input inverter
* ----------------------------------------------------------------------------
xpci   clkb clk  vddg vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ sets input capacitance, drives four gates
xnci   clkb clk  vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ balances rise and fall of clkb

* ----------------------------------------------------------------------------
* TSPC flip-flop, q fed back as data
* ----------------------------------------------------------------------------
xp1d   n1   q    vddg vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ series pair, sized for a rise within half a cycle
xp1c   a    clkb n1   vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ same as xp1d
xn1d   a    q    vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ single device, small load on q

xp2c   b    clkb vddg vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ precharge b in the low phase
xn2a   b    a    n2   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ series pair must discharge b early in the high phase
xn2c   n2   clkb vss  vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ same as xn2a

xp3b   q    b    vddg vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ pulls q up before a discharges
xn3c   q    clkb n3   vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ series pair discharges q within the high phase
xn3b   n3   b    vss  vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ same as xn3c

* ----------------------------------------------------------------------------
* Keepers
* ----------------------------------------------------------------------------
* With the clock stopped, the stage must hold every node at 85 C, in either
* clock phase. The pull-down on b returns through n2, so it only acts while
* clkb is high and never fights the precharge.
xkqp   q    out  vddg vdd  sg13_lv_pmos w=0.15u l=0.50u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ holds q high while clkb is low
xkqn   q    out  n3   vss  sg13_lv_nmos w=0.15u l=0.50u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ holds q low, lets go as b falls
xkbp   b    q    vddg vdd  sg13_lv_pmos w=0.15u l=0.50u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ holds b high after a stays low
xkbn   b    q    n2   vss  sg13_lv_nmos w=0.15u l=0.50u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ holds b low once a has fallen

* Node a is only ever left floating low, so a long NMOS that is always on
* holds it. A keeper gated by out discharged a before b had evaluated on the
* slow clkb edges of the later stages, so those stages missed toggles.
xlka   a    vddg vss  vss  sg13_lv_nmos w=0.15u l=10.0u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 2 to 3 uA, far above the leakage of xp1c

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------
xpo    out  q    vddg vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ drives next clock input or a buf_2 and wire
xno    out  q    vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ balances rise and fall of out

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
xcenb  enb  vss  cparasitic c=1f
xcvddg vddg vss  cparasitic c=1f
xcclkb clkb vss  cparasitic c=1f
xcn1   n1   vss  cparasitic c=1f
xca    a    vss  cparasitic c=1f
xcb    b    vss  cparasitic c=1f
xcn2   n2   vss  cparasitic c=1f
xcq    q    vss  cparasitic c=1f
xcn3   n3   vss  cparasitic c=1f

.ends tspc_div2
