* ============================================================================
* qvco_core.spice   Parallel-coupled quadrature LC VCO core
* ============================================================================

.subckt qvco_core ip in qp qn vtune en band0 band1 band2 vdd vss

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
xenb_n  enb  en   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenb_p  enb  en   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenx_n  enx  enb  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenx_p  enx  enb  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* I stage
* ----------------------------------------------------------------------------
* Cross-coupled pair: L 1 um holds gm near 0.76 mS at 120 uA a device, about
* 2.4 times the tank loss, because excess gm here is channel noise.
xm1   ip  in   si   vss sg13_lv_nmos w=8u   l=1u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.6u
xm2   in  ip   si   vss sg13_lv_nmos w=8u   l=1u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.6u
* Tail sets about 230 uA at typical, rppd so no tail device adds flicker noise.
* Its length holds the fast_hot swing under 0.53 V, the varactor's oxide limit.
xrti  si  ti   vss  rppd w=2u l=19.2u b=0
* enable switch: 20 mV drop at full current
xsti  ti  enx  vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.6u

* Coupling pair, driven by Q through the lag network. L 2 um keeps gm near
* 0.24 mS at 63 uA a device, so the pair and its gate resistors add little
* noise, and its 54 fF gate lets the lag resistor stay small.
xm3   ip  gqp  sci  vss sg13_lv_nmos w=3u l=2u ng=2 as=0.87p ad=0.44p ps=7.2u pd=3.6u
xm4   in  gqn  sci  vss sg13_lv_nmos w=3u l=2u ng=2 as=0.87p ad=0.44p ps=7.2u pd=3.6u
* tail for 0.54 of the core current
xrtci sci tci  vss  rppd w=2u l=24.8u b=0
xstci tci enx  vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.6u

* Coupling lag: 6.2 kohm against the coupling gate lags 40 degrees at
* 403 MHz, and the long channel adds about 10 more. The mode with I leading Q
* then grows 2.6 times as fast as the other.
xrlqp qp  gqp  vss  rppd w=1u l=24.2u b=0
xrlqn qn  gqn  vss  rppd w=1u l=24.2u b=0

* ----------------------------------------------------------------------------
* Q stage
* ----------------------------------------------------------------------------
xm5   qp  qn   sq   vss sg13_lv_nmos w=8u   l=1u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.6u
xm6   qn  qp   sq   vss sg13_lv_nmos w=8u   l=1u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.6u
xrtq  sq  tq   vss  rppd w=2u l=19.2u b=0
xstq  tq  enx  vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.6u

* coupling from I is crossed (qp driven by in), which sets the quadrature sense
xm7   qp  gin  scq  vss sg13_lv_nmos w=3u l=2u ng=2 as=0.87p ad=0.44p ps=7.2u pd=3.6u
xm8   qn  gip  scq  vss sg13_lv_nmos w=3u l=2u ng=2 as=0.87p ad=0.44p ps=7.2u pd=3.6u
xrtcq scq tcq  vss  rppd w=2u l=24.8u b=0
xstcq tcq enx  vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.2u pd=8.6u
xrlin in  gin  vss  rppd w=1u l=24.2u b=0
xrlip ip  gip  vss  rppd w=1u l=24.2u b=0

* ----------------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------------
* Three separate instances a node, never m copies, so their mismatch averages.
* 150 um a node keeps the first core's share of the node capacitance, whose
* steepest slope sat near 41 MHz/V with the most range that the accumulation
* knee allows.
xvip1 vtune ip vtune vtune sg13_lv_pmos w=50u l=0.5u ng=20 as=15p ad=15p ps=80u pd=80u
xvip2 vtune ip vtune vtune sg13_lv_pmos w=50u l=0.5u ng=20 as=15p ad=15p ps=80u pd=80u
xvip3 vtune ip vtune vtune sg13_lv_pmos w=50u l=0.5u ng=20 as=15p ad=15p ps=80u pd=80u
xvin1 vtune in vtune vtune sg13_lv_pmos w=50u l=0.5u ng=20 as=15p ad=15p ps=80u pd=80u
xvin2 vtune in vtune vtune sg13_lv_pmos w=50u l=0.5u ng=20 as=15p ad=15p ps=80u pd=80u
xvin3 vtune in vtune vtune sg13_lv_pmos w=50u l=0.5u ng=20 as=15p ad=15p ps=80u pd=80u
xvqp1 vtune qp vtune vtune sg13_lv_pmos w=50u l=0.5u ng=20 as=15p ad=15p ps=80u pd=80u
xvqp2 vtune qp vtune vtune sg13_lv_pmos w=50u l=0.5u ng=20 as=15p ad=15p ps=80u pd=80u
xvqp3 vtune qp vtune vtune sg13_lv_pmos w=50u l=0.5u ng=20 as=15p ad=15p ps=80u pd=80u
xvqn1 vtune qn vtune vtune sg13_lv_pmos w=50u l=0.5u ng=20 as=15p ad=15p ps=80u pd=80u
xvqn2 vtune qn vtune vtune sg13_lv_pmos w=50u l=0.5u ng=20 as=15p ad=15p ps=80u pd=80u
xvqn3 vtune qn vtune vtune sg13_lv_pmos w=50u l=0.5u ng=20 as=15p ad=15p ps=80u pd=80u

* ----------------------------------------------------------------------------
* Band banks
* ----------------------------------------------------------------------------
* bit inverters, shared by both banks
xb0an b0b  band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb0ap b0b  band0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb0bn b0on b0b   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb0bp b0on b0b   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1an b1b  band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1ap b1b  band1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1bn b1on b1b   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1bp b1on b1b   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2an b2b  band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2ap b2b  band2 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2bn b2on b2b   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2bp b2on b2b   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xbki  ip in b0on b1on b2on mid0 mid1 mid2 vss qvco_bank
xbkq  qp qn b0on b1on b2on mid0 mid1 mid2 vss qvco_bank

* Off switch nodes sit near mid-supply so the tank swing stays inside the
* thin-oxide rating. Each bit reaches the divider through its own
* transmission gate, open only while the bit is off, so the pull-downs of an
* on bit never load the divider and mid holds whatever the code.
xtg0n mid0 b0b  mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtg0p mid0 b0on mid vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtg1n mid1 b1b  mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtg1p mid1 b1on mid vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtg2n mid2 b2b  mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtg2p mid2 b2on mid vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The divider is cut with en to draw nothing when off.
xrdt  vdd dt   vss  rppd w=0.5u l=38u b=9
xsdt  dt  enb  mid vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsdb  mid enx  db  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdb  db  vss  vss  rppd w=0.5u l=38u b=9
xcmid mid vss  cap_cmim w=6u l=6u

* ----------------------------------------------------------------------------
* Trim
* ----------------------------------------------------------------------------
* Puts 403 MHz at band code 4 on the schematic, which leaves the lower codes
* for the extracted wiring (about 130 fF a tank node). The running frequency
* lies 2.5% below the core-off tank peak, because the long channels and the
* varactors at full swing add capacitance only while the core runs.
xctip ip vss cap_cmim w=34.1u l=34.1u
xctin in vss cap_cmim w=34.1u l=34.1u
xctqp qp vss cap_cmim w=34.1u l=34.1u
xctqn qn vss cap_cmim w=34.1u l=34.1u
.ends qvco_core

* ----------------------------------------------------------------------------
* 3-bit band bank, one tank
* ----------------------------------------------------------------------------
.subckt qvco_bank p n b0 b1 b2 mid0 mid1 mid2 vss
xbit0 p n b0 mid0 vss qvco_bit nu=1 ws=2.5u wd=0.5u
xbit1 p n b1 mid1 vss qvco_bit nu=2 ws=5u   wd=0.5u
xbit2 p n b2 mid2 vss qvco_bit nu=4 ws=10u  wd=1u
.ends qvco_bank

* ----------------------------------------------------------------------------
* One band bit: two cmim banks and a differential switch
* ----------------------------------------------------------------------------
.subckt qvco_bit p n bon mid vss nu=1 ws=2.5u wd=0.5u
* 7.35 um units give about 76 fF a node each, a 5 MHz step
xcp  p  x  cap_cmim w=7.35u l=7.35u m={nu}
xcn  n  y  cap_cmim w=7.35u l=7.35u m={nu}
* switch: Ron well below the unit reactance for a Q near 50
xsw  x  bon y  vss sg13_lv_nmos w={ws} l=0.13u ng=1 as={ws*0.29e-6} ad={ws*0.29e-6} ps={2*ws+0.6u} pd={2*ws+0.6u}
* pull-downs hold both sides at vss when on, so the switch sees the full gate drive
xpdx x  bon vss vss sg13_lv_nmos w={wd} l=0.13u ng=1 as={wd*0.29e-6} ad={wd*0.29e-6} ps={2*wd+0.6u} pd={2*wd+0.6u}
xpdy y  bon vss vss sg13_lv_nmos w={wd} l=0.13u ng=1 as={wd*0.29e-6} ad={wd*0.29e-6} ps={2*wd+0.6u} pd={2*wd+0.6u}
* off bias: 200 kohm keeps the tank loss small
xrbx x  mid vss rppd w=0.5u l=38u b=9
xrby y  mid vss rppd w=0.5u l=38u b=9
.ends qvco_bit
