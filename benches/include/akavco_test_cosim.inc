* ============================================================================
* akavco_test_cosim.inc   Akavco test logic as an Icarus d_cosim instance
* ============================================================================
* The calling deck must define .param vdd, which sets the thresholds and
* levels against vss. The vdd pin is not loaded.

.subckt akavco_test_cosim ref_clk rst_n start div_clk order_in
+ count0 count1 count2 count3 count4 count5 count6 count7 order done window vdd vss

* ----------------------------------------------------------------------------
* Analog to digital
* ----------------------------------------------------------------------------

aadc [%vd(ref_clk vss) %vd(rst_n vss) %vd(start vss) %vd(div_clk vss) %vd(order_in vss)]
+ [d_ref_clk d_rst_n d_start d_div_clk d_order_in] akavco_test_adc

.model akavco_test_adc adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 10p
+ fall_delay = 10p

* ----------------------------------------------------------------------------
* Test logic
* ----------------------------------------------------------------------------
* The Icarus shim maps the module's inputs and then its outputs onto the two
* vectors in port order, every bus MSB first, so count7 leads the outputs.
* The image is built in the project folder with
*   iverilog -g2012 -o build/rtl/akavco_test.vvp rtl/akavco_test.sv
* and the bench puts that folder into sim_args before ngspice reads the deck.
* It also sets the outputs' delay, 100 ps or the run's step cap if that is
* longer. d_cosim backs up any step in which the co-simulated output
* came more than the delay before the step's end, and a run with a 1 ns cap
* and a 100 ps delay stopped with "Timestep too small".

alogic [d_ref_clk d_rst_n d_start d_div_clk d_order_in]
+ [d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_order d_done
+  d_window]
+ akavco_test_vlog

.model akavco_test_vlog d_cosim
+ simulation = "ivlng"
+ sim_args   = ["$ROOT/build/rtl/akavco_test.vvp"]
+ delay      = $DELAY

* ----------------------------------------------------------------------------
* Digital to analog
* ----------------------------------------------------------------------------

adac [d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_count7 d_order d_done
+  d_window]
+ [%vd(count0 vss) %vd(count1 vss) %vd(count2 vss) %vd(count3 vss) %vd(count4 vss)
+  %vd(count5 vss) %vd(count6 vss) %vd(count7 vss) %vd(order vss) %vd(done vss)
+  %vd(window vss)]
+ akavco_test_dac

.model akavco_test_dac dac_bridge
+ out_low   = 0
+ out_high  = {vdd}
+ out_undef = {vdd/2}
+ t_rise    = 100p
+ t_fall    = 100p

.ends akavco_test_cosim
