* ============================================================================
* core_fixture.sp   QVCO core with its squarers, tanks and drivers
* ============================================================================
* Needs tank.sp, the qvco_core and squarer cells and the kit's standard cells.
* A hand-run deck instantiates it as
*   xfix ip in qp qn vts ens tes b0s b1s b2s vdd vdrv vmix akavco_core_fixture
* with vdd on the centre taps and the core, vdrv on the drivers, vmix at
* vdd less 0.4 V, and the *_source nodes driven at logic levels.

.subckt akavco_core_fixture ip in qp qn vtune_source en_source test_en_source
+ band0_source band1_source band2_source vdd vdrv vmix

* tanks
xtip ip vdd vmix akavco_tank
xtin in vdd vmix akavco_tank
xtqp qp vdd vmix akavco_tank
xtqn qn vdd vmix akavco_tank

xdrv vtune_source en_source test_en_source band0_source band1_source band2_source
+ vtune en test_en band0 band1 band2 vdrv akavco_drivers

* core and its next stage
xcore ip in qp qn vtune en band0 band1 band2 vdd 0 qvco_core
xsqip ip sqip test_en vdd 0 squarer
xsqin in sqin test_en vdd 0 squarer
xsqqp qp sqqp test_en vdd 0 squarer
xsqqn qn sqqn test_en vdd 0 squarer

* Each squarer output carries the divider's clock input as a lumped gate
* load, because the squarers idle in every bench that uses this fixture.
xldip sqip 0 cparasitic c=9f
xldin sqin 0 cparasitic c=9f
xldqp sqqp 0 cparasitic c=9f
xldqn sqqn 0 cparasitic c=9f
.ends akavco_core_fixture
