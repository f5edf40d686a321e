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
* cross-coupled pair: gm well above the loaded tank loss at slow_cold, L 0.2 for matching
xm1   ip  in   si   vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.3p ad=2.3p ps=13u pd=13u
xm2   in  ip   si   vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.3p ad=2.3p ps=13u pd=13u
* Tail sets about 125 uA at typical, rppd so no tail device adds flicker noise.
* 40% longer than the first cut to hold the swing at fast_hot inside the varactor's
* oxide rating at vtune 0.2 V.
xrti  si  ti   vss  rppd w=1u l=21u b=0
* enable switch: 20 mV drop at full current
xsti  ti  enx  vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=7.2u pd=7.2u

* coupling pair, driven by Q through the lag network
xm3   ip  gqp  sci  vss sg13_lv_nmos w=6u l=0.2u ng=3 as=1.7p ad=1.7p ps=10u pd=10u
xm4   in  gqn  sci  vss sg13_lv_nmos w=6u l=0.2u ng=3 as=1.7p ad=1.7p ps=10u pd=10u
* tail for 0.8 of the core current
xrtci sci tci  vss  rppd w=1u l=26.6u b=0
xstci tci enx  vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=7.2u pd=7.2u

* Coupling lag: the series resistor against the coupling gate gives about 25 degrees
* of lag at 403 MHz, so the mode with I leading Q needs the least gain and wins.
xrlqp qp  gqp  vss  rppd w=0.5u l=15u b=0
xrlqn qn  gqn  vss  rppd w=0.5u l=15u b=0

* ----------------------------------------------------------------------------
* Q stage
* ----------------------------------------------------------------------------
xm5   qp  qn   sq   vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.3p ad=2.3p ps=13u pd=13u
xm6   qn  qp   sq   vss sg13_lv_nmos w=8u l=0.2u ng=4 as=2.3p ad=2.3p ps=13u pd=13u
xrtq  sq  tq   vss  rppd w=1u l=21u b=0
xstq  tq  enx  vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=7.2u pd=7.2u

* coupling from I is crossed (qp driven by in), which sets the quadrature sense
xm7   qp  gin  scq  vss sg13_lv_nmos w=6u l=0.2u ng=3 as=1.7p ad=1.7p ps=10u pd=10u
xm8   qn  gip  scq  vss sg13_lv_nmos w=6u l=0.2u ng=3 as=1.7p ad=1.7p ps=10u pd=10u
xrtcq scq tcq  vss  rppd w=1u l=26.6u b=0
xstcq tcq enx  vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=1.2p ps=7.2u pd=7.2u
xrlin in  gin  vss  rppd w=0.5u l=15u b=0
xrlip ip  gip  vss  rppd w=0.5u l=15u b=0

* ----------------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------------
* Three separate instances a node, never m copies, so their mismatch averages.
* 75 um a node puts the steepest slope near 41 MHz/V, inside 45 MHz/V with
* the most range that the accumulation knee allows.
xvip1 vtune ip vtune vtune sg13_lv_pmos w=25u l=0.5u ng=10 as=7.5p ad=7.5p ps=40u pd=40u
xvip2 vtune ip vtune vtune sg13_lv_pmos w=25u l=0.5u ng=10 as=7.5p ad=7.5p ps=40u pd=40u
xvip3 vtune ip vtune vtune sg13_lv_pmos w=25u l=0.5u ng=10 as=7.5p ad=7.5p ps=40u pd=40u
xvin1 vtune in vtune vtune sg13_lv_pmos w=25u l=0.5u ng=10 as=7.5p ad=7.5p ps=40u pd=40u
xvin2 vtune in vtune vtune sg13_lv_pmos w=25u l=0.5u ng=10 as=7.5p ad=7.5p ps=40u pd=40u
xvin3 vtune in vtune vtune sg13_lv_pmos w=25u l=0.5u ng=10 as=7.5p ad=7.5p ps=40u pd=40u
xvqp1 vtune qp vtune vtune sg13_lv_pmos w=25u l=0.5u ng=10 as=7.5p ad=7.5p ps=40u pd=40u
xvqp2 vtune qp vtune vtune sg13_lv_pmos w=25u l=0.5u ng=10 as=7.5p ad=7.5p ps=40u pd=40u
xvqp3 vtune qp vtune vtune sg13_lv_pmos w=25u l=0.5u ng=10 as=7.5p ad=7.5p ps=40u pd=40u
xvqn1 vtune qn vtune vtune sg13_lv_pmos w=25u l=0.5u ng=10 as=7.5p ad=7.5p ps=40u pd=40u
xvqn2 vtune qn vtune vtune sg13_lv_pmos w=25u l=0.5u ng=10 as=7.5p ad=7.5p ps=40u pd=40u
xvqn3 vtune qn vtune vtune sg13_lv_pmos w=25u l=0.5u ng=10 as=7.5p ad=7.5p ps=40u pd=40u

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
* Centres the I-leading mode, which runs above f_LC. Sized against the
* extracted layout, whose wiring adds about 130 fF a tank node.
xctip ip vss cap_cmim w=20.74u l=20.74u
xctin in vss cap_cmim w=20.74u l=20.74u
xctqp qp vss cap_cmim w=20.74u l=20.74u
xctqn qn vss cap_cmim w=20.74u l=20.74u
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
* 5.2 um units give about 38 fF a node each, a 5 MHz step
xcp  p  x  cap_cmim w=5.2u l=5.2u m={nu}
xcn  n  y  cap_cmim w=5.2u l=5.2u m={nu}
* switch: Ron well below the unit reactance for a Q above 40
xsw  x  bon y  vss sg13_lv_nmos w={ws} l=0.13u ng=1 as={ws*0.29e-6} ad={ws*0.29e-6} ps={2*ws+0.6u} pd={2*ws+0.6u}
* pull-downs hold both sides at vss when on, so the switch sees the full gate drive
xpdx x  bon vss vss sg13_lv_nmos w={wd} l=0.13u ng=1 as={wd*0.29e-6} ad={wd*0.29e-6} ps={2*wd+0.6u} pd={2*wd+0.6u}
xpdy y  bon vss vss sg13_lv_nmos w={wd} l=0.13u ng=1 as={wd*0.29e-6} ad={wd*0.29e-6} ps={2*wd+0.6u} pd={2*wd+0.6u}
* off bias: 200 kohm keeps the tank loss small
xrbx x  mid vss rppd w=0.5u l=38u b=9
xrby y  mid vss rppd w=0.5u l=38u b=9
.ends qvco_bit
