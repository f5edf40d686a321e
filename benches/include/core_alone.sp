* ============================================================================
* core_alone.sp   QVCO core alone with its tanks and drivers
* ============================================================================
* Needs tank.sp, the qvco_core cell and the kit's standard cells. A hand-run
* deck instantiates it as
*   xfix ip in qp qn vts ens tes b0s b1s b2s vdd vdrv vmix akavco_core_alone
* The test_en source is accepted and left unused, so the same stimulus serves
* every fixture.

.subckt akavco_core_alone ip in qp qn vtune_source en_source test_en_source
+ band0_source band1_source band2_source vdd vdrv vmix

* tanks
xtip ip vdd vmix akavco_tank
xtin in vdd vmix akavco_tank
xtqp qp vdd vmix akavco_tank
xtqn qn vdd vmix akavco_tank

xdrv vtune_source en_source test_en_source band0_source band1_source band2_source
+ vtune en test_en band0 band1 band2 vdrv akavco_drivers

xcore ip in qp qn vtune en band0 band1 band2 vdd 0 qvco_core
.ends akavco_core_alone
