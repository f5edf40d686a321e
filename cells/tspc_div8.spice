* ============================================================================
* tspc_div8.spice   Divide by eight, three TSPC stages in ripple
* ============================================================================

.subckt tspc_div8 clk out en vdd vss

xstage1 clk  div2 en vdd vss tspc_div2  $ full-rate stage
xstage2 div2 div4 en vdd vss tspc_div2  $ same cell keeps one layout
xstage3 div4 out  en vdd vss tspc_div2  $ same cell, drives the out load

* Wire load estimates
xcdiv2  div2 vss  cparasitic c=1f
xcdiv4  div4 vss  cparasitic c=1f

.ends tspc_div8
