* ============================================================================
* core_driven.sp   QVCO core and its loads with the tank nodes as ports
* ============================================================================
* Needs tank.sp, the qvco_core and squarer cells and the kit's standard cells.
* The inductors are left out, so a deck holds the tank nodes with its own
* sources (dc at vdd, as the centre taps set them) and reads their currents.

.subckt akavco_core_driven ip in qp qn vtune_source en_source test_en_source
+ band0_source band1_source band2_source vdd vdrv vmix

* pads and mixer gates
xlip ip vmix akavco_node_load
xlin in vmix akavco_node_load
xlqp qp vmix akavco_node_load
xlqn qn vmix akavco_node_load

xdrv vtune_source en_source test_en_source band0_source band1_source band2_source
+ vtune en test_en band0 band1 band2 vdrv akavco_drivers

* core and its next stage, as in akavco_core_fixture
xcore ip in qp qn vtune en band0 band1 band2 vdd 0 qvco_core
xsqip ip sqip test_en vdd 0 squarer
xsqin in sqin test_en vdd 0 squarer
xsqqp qp sqqp test_en vdd 0 squarer
xsqqn qn sqqn test_en vdd 0 squarer
xldip sqip 0 cparasitic c=9f
xldin sqin 0 cparasitic c=9f
xldqp sqqp 0 cparasitic c=9f
xldqn sqqn 0 cparasitic c=9f
.ends akavco_core_driven
