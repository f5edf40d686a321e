* ============================================================================
* squarer.spice   Self-biased squarer for one QVCO tank node
* ============================================================================

.subckt squarer in out en vdd vss

* coupling
xcc    in gate cap_cmim w=5.72e-6 l=5.72e-6                                                            $ 50 fF, 49.1 fF area plus 0.9 fF edge

* first stage and its load
xmp1   stage1 gate vdd    vdd sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ twice the NMOS width to centre the trip point
xmn1   stage1 gate foot   vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum length for gm, small gate for low input capacitance
xmpd   stage1 stage1 vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ diode load, holds the gain between 2 and 4 for loop margin
xmnd   stage1 stage1 foot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ diode load, same ratio as the inverter
xmnf   foot   en     vss  vss sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ footer, wide so its drop barely moves the bias
xmpu   stage1 en     vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ parks stage1 and gate high when disabled

* self-bias feedback
* The 146 kohm is split in four so the kit's end capacitance is spread along it.
xrf1   stage1 tap1 vss rppd w=0.5e-6 l=72e-6                                                           $ 36.6 kohm, first segment, loop probe point
xrf2   tap1   tap2 vss rppd w=0.5e-6 l=72e-6                                                           $ 36.6 kohm
xrf3   tap2   tap3 vss rppd w=0.5e-6 l=72e-6                                                           $ 36.6 kohm
xrf4   tap3   gate vss rppd w=0.5e-6 l=72e-6                                                           $ 36.6 kohm, total keeps the on and off input capacitance matched

* second stage, NAND with enable
* The series enable device lifts this trip point above the stage1 bias,
* which is the offset that parks the output low with no signal.
xmp2   stage2 stage1 vdd   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ same 2 to 1 ratio as the first stage
xmp2e  stage2 en     vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds stage2 high when disabled
xmn2   stage2 stage1 stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ small because it idles near its trip point and draws current
xmn2e  stack  en     vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ sets the deliberate offset with xmn2

* The offset alone leaves stage2 near 0.83 V at the fast hot corner, where the
* output PMOS conducts and out parks some 50 mV up. A weak PMOS fed back from
* out lifts stage2 once out is low, so an idle tank parks out below 1 mV.
xmp2k  stage2 out    vdd   vdd sg13_lv_pmos w=0.15u l=0.50u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long, so its hysteresis costs under 6% duty

* output driver
xmp3   out stage2 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ sized for the 8 fF flip-flop load
xmn3   out stage2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ half the PMOS width, as in the other stages

.ends squarer
