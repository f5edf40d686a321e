* ============================================================================
* macro_fixture.sp   Whole Akavco macro with its tanks and drivers
* ============================================================================
* Needs tank.sp, every akavco cell and the kit's standard cells. A hand-run
* deck instantiates it as
*   xfix ip in qp qn vts ens tes b0s b1s b2s div_out order_out vdd vdrv vmix
*   + akavco_macro_fixture

.subckt akavco_macro_fixture ip in qp qn vtune_source en_source test_en_source
+ band0_source band1_source band2_source div_out order_out vdd vdrv vmix

* tanks
xtip ip vdd vmix akavco_tank
xtin in vdd vmix akavco_tank
xtqp qp vdd vmix akavco_tank
xtqn qn vdd vmix akavco_tank

xdrv vtune_source en_source test_en_source band0_source band1_source band2_source
+ vtune en test_en band0 band1 band2 vdrv akavco_drivers

* macro, its outputs into standard-cell inputs
xdut ip in qp qn vtune en band0 band1 band2 test_en div_out order_out vdd 0 akavco
xlddiv divbuf div_out   vdrv 0 sg13g2_buf_2
xldord ordbuf order_out vdrv 0 sg13g2_buf_2
.ends akavco_macro_fixture
