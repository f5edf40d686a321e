* ============================================================================
* tspc_dff.spice   Gated TSPC flip-flop with keeper-held output
* ============================================================================

.subckt tspc_dff d clk q en vdd vss

* ----------------------------------------------------------------------------
* Enable and supply gating
* ----------------------------------------------------------------------------
xpen   enb  en   vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives header and clamp gates only
xnen   enb  en   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum width, leaks with en low
xphd   vddg enb  vdd  vdd  sg13_lv_pmos w=1.60u l=0.20u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  $ longer than minimum to cut off-state leakage

* Clamp the gated rail and every internal node low when disabled. A PMOS
* passing a falling level stops near its threshold, so without the clamps
* a, b and c would hold a mid-rail level after the rail collapses.
xncl   vddg enb  vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ discharges rail in a few ns
xncla  a    enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, small load on a
xnclb  b    enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, small load on b
xnclc  c    enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, small load on c
xnclq  q    enb  vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ holds q at vss

* ----------------------------------------------------------------------------
* Input stage, transparent while clk is low
* ----------------------------------------------------------------------------
* The rise of a through the PMOS pair is the slowest event in the window at
* the slow corner, so the pair is wide and the fall through xn1d is slowed
* to trade the spare setup of a rising d for hold time.
xp1d   n1   d    vddg vdd  sg13_lv_pmos w=1.60u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  $ wide, a must rise before clk cuts the pair off
xp1c   a    clk  n1   vdd  sg13_lv_pmos w=1.60u l=0.13u ng=2 as=0.544p ad=0.304p ps=4.56u pd=2.36u  $ two fingers share the drain on a
xn1d   a    d    vss  vss  sg13_lv_nmos w=0.15u l=0.30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long, late d rise discharges a slowly

* ----------------------------------------------------------------------------
* Precharged stage, evaluates on the rising clock edge
* ----------------------------------------------------------------------------
xp2c   b    clk  vddg vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ precharges b within the low phase
xn2a   b    a    n2   vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ fast discharge of b sets the hold time
xn2c   n2   clk  vss  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ same as xn2a

* ----------------------------------------------------------------------------
* Output stage and keeper
* ----------------------------------------------------------------------------
xp3b   c    b    vddg vdd  sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ restores c once b has fallen
xn3c   c    clk  n3   vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak, so c dips little while b falls
xn3b   n3   b    vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ same as xn3c

* The keeper holds c while clk is low, when no stage drives it. At the slow
* corner a 0.5 um keeper NMOS held c against xp3b, so both are 1 um long.
xpk    c    q    vddg vdd  sg13_lv_pmos w=0.15u l=1.00u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long, overpowered by the xn3 pair
xnk    c    q    vss  vss  sg13_lv_nmos w=0.15u l=1.00u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long, overpowered by xp3b

xpo    q    c    vddg vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ drives a buf_2 input and wire
xno    q    c    vss  vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ low threshold keeps q low through a dip on c

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
xcenb  enb  vss  cparasitic c=1f
xcvddg vddg vss  cparasitic c=1f
xcn1   n1   vss  cparasitic c=1f
xca    a    vss  cparasitic c=1f
xcb    b    vss  cparasitic c=1f
xcn2   n2   vss  cparasitic c=1f
xcc    c    vss  cparasitic c=1f
xcn3   n3   vss  cparasitic c=1f

.ends tspc_dff
