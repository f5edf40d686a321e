* ============================================================================
* tspc_load.spice   Replica of the divider's clock input
* ============================================================================

.subckt tspc_load clk en vdd vss

* Same enable inverter, header and input inverter as tspc_div2, so a squarer
* sees the same gate charge whether it drives the divider or this replica.
xpen   enb  en   vdd  vdd  sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnen   enb  en   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xphd   vddg enb  vdd  vdd  sg13_lv_pmos w=3.00u l=0.20u ng=2 as=1.02p  ad=0.57p  ps=7.36u pd=3.76u
xncl   vddg enb  vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpci   clkb clk  vddg vdd  sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xnci   clkb clk  vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* four clock gates of the toggle stage, as a lumped load
xcclkb clkb vss  cparasitic c=2.5f
xcvddg vddg vss  cparasitic c=1f
.ends tspc_load
