* ============================================================================
* akavco.spice   Akavco quadrature VCO macro top level
* ============================================================================

.subckt akavco ip in qp qn vtune en band0 band1 band2 test_en div_out order_out
+ vdd vss

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
xcore ip in qp qn vtune en band0 band1 band2 vdd vss qvco_core

* ----------------------------------------------------------------------------
* Squarers
* ----------------------------------------------------------------------------
* The squarers invert, so squared I rises on the falling edge of ip. With I
* leading Q, qn is then at its minimum and squared qn is high: order_out is 1.
xsqip ip sqip test_en vdd vss squarer
xsqin in sqin test_en vdd vss squarer
xsqqp qp sqqp test_en vdd vss squarer
xsqqn qn sqqn test_en vdd vss squarer

* ----------------------------------------------------------------------------
* Divider and order sampler
* ----------------------------------------------------------------------------
xdiv   sqip div_out test_en vdd vss tspc_div8
xorder sqqn sqip order_out test_en vdd vss tspc_dff

* Replicas of the divider's clock input on the other three squarers. The
* unused in and qp squarers carry a lumped copy of the flip-flop input too.
xldqn sqqn test_en vdd vss tspc_load
xldin sqin test_en vdd vss tspc_load
xldqp sqqp test_en vdd vss tspc_load
xffin sqin vss cparasitic c=3f
xffqp sqqp vss cparasitic c=3f

* wire loads
xwsqip sqip vss cparasitic c=6f
xwsqin sqin vss cparasitic c=6f
xwsqqp sqqp vss cparasitic c=6f
xwsqqn sqqn vss cparasitic c=6f
.ends akavco
