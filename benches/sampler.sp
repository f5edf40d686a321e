TSPC flip-flop testbench
* ============================================================================
* sampler.sp   Order flip-flop capture, input load and leakage
* ============================================================================

.option method=gear reltol=1e-3

.param fclk     = 450e6
.param tper     = {1/fclk}
.param tedge    = 60p
.param tclk0    = 1n
.param ten_on   = 0.2n
.param tclk_off = {tclk0 + 11.75*tper}
.param ten_off  = {tclk_off + 1n}
.param cdrive   = 10f

.csparam vdd_ctl   = {vdd}
.csparam tper_ctl  = {tper}
.csparam tclk0_ctl = {tclk0}
.csparam toff_ctl  = {ten_off}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdrv      vdrv       0  {vdd}
vlead     vdd_lead   0  {vdd}
vlag      vdd_lag    0  {vdd}

* ----------------------------------------------------------------------------
* Enable, clock and quadrature data sources
* ----------------------------------------------------------------------------
ven       en_src   0  pwl(0 0 {ten_on} 0 {ten_on+tedge} {vdd} {ten_off} {vdd} {ten_off+tedge} 0)
xben      en en_src vdrv 0 sg13g2_buf_2

* The clock and data stop in a low phase before en falls, as the squarers
* do in power-down, so the leakage window holds no switching charge.
vrun      run      0  pwl(0 {vdd} {tclk_off} {vdd} {tclk_off+tedge} 0)
vclk      clk_src  0  pulse(0 {vdd} {tclk0} {tedge} {tedge} {tper/2-tedge} {tper})
vlate     late_src 0  pulse(0 {vdd} {tclk0+tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
vearly    early_src 0 pulse(0 {vdd} {tclk0+3*tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
xgclk     clk_gated   clk_src   run vdrv 0 sg13g2_and2_1
xglate    late_gated  late_src  run vdrv 0 sg13g2_and2_1
xgearly   early_gated early_src run vdrv 0 sg13g2_and2_1

* ----------------------------------------------------------------------------
* Capture instances, 90 degrees either way
* ----------------------------------------------------------------------------
* Each squarer also drives a divider clock input and wire, so every driver
* carries cdrive ahead of the pin and its edges slow to the squarer's rate.
xbclk_lead  clk_drv  clk_gated  vdrv 0 sg13g2_buf_2
xcclk_lead  clk_drv  0 cparasitic c={cdrive}
vsense_clk  clk_drv  clk_lead 0
xbd_lead    d_drv    late_gated vdrv 0 sg13g2_buf_2
xcd_lead    d_drv    0 cparasitic c={cdrive}
vsense_d    d_drv    d_lead 0
xlead       d_lead clk_lead q_lead en vdd_lead 0 tspc_dff
xload_lead  buf_lead q_lead vdrv 0 sg13g2_buf_2
xcq_lead    q_lead 0 cparasitic c=5f

xbclk_lag   clk_lag  clk_gated   vdrv 0 sg13g2_buf_2
xcclk_lag   clk_lag  0 cparasitic c={cdrive}
xbd_lag     d_lag    early_gated vdrv 0 sg13g2_buf_2
xcd_lag     d_lag    0 cparasitic c={cdrive}
xlag        d_lag clk_lag q_lag en vdd_lag 0 tspc_dff
xload_lag   buf_lag q_lag vdrv 0 sg13g2_buf_2
xcq_lag     q_lag 0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Analysis and measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1

* Comparisons use gt and lt because ngspice takes > and < in a let line as
* redirection.
let vh    = vdd_ctl/2
let tper  = tper_ctl
let q_ok        = 0
let q_ripple_mv = 0
let ileak_na    = 0
let off_max_mv  = 0
let clk_cin_ff  = 0
let d_cin_ff    = 0
let clk_edge_ps = 0

* capture, leakage and input load
save v(clk_lead) v(d_lead) v(q_lead) v(q_lag) i(vsense_clk) i(vsense_d) i(vlead)
save v(xlead.vddg) v(xlead.a) v(xlead.b) v(xlead.c)
let tend = toff_ctl + 10e-9
tran 10p $&tend

* q must sit at its rail from the fifth edge until the clock stops
let tw0 = tclk0_ctl + 4.5*tper
let tw1 = tclk0_ctl + 11.5*tper
let qlead_max = -1
let qlag_min  = -1
meas tran qlead_max max v(q_lead) from=$&tw0 to=$&tw1
meas tran qlag_min  min v(q_lag)  from=$&tw0 to=$&tw1
if (qlead_max gt -0.5) & (qlag_min gt -0.5)
  if (qlead_max lt 0.2*vdd_ctl) & (qlag_min gt 0.8*vdd_ctl)
    let q_ok = 1
  end
end
let q_ripple_mv = qlead_max*1e3
if vdd_ctl - qlag_min gt qlead_max
  let q_ripple_mv = (vdd_ctl - qlag_min)*1e3
end

* clock edge at the pin, 10 to 90 percent
let v10 = 0.1*vdd_ctl
let v90 = 0.9*vdd_ctl
let tclk_10 = 0
let tclk_90 = 0
meas tran tclk_10 when v(clk_lead)=$&v10 rise=6
meas tran tclk_90 when v(clk_lead)=$&v90 rise=6
let clk_edge_ps = (tclk_90 - tclk_10)*1e12

* charge into each pin over four rising edges
let qclk = 0
let qd   = 0
let k = 6
while k lt 10
  let ta = tclk0_ctl + k*tper - tper/4
  let tb = tclk0_ctl + k*tper + tper/4
  let qk = 0
  meas tran qk integ i(vsense_clk) from=$&ta to=$&tb
  let qclk = qclk + qk
  let ta = ta + tper/4
  let tb = tb + tper/4
  let qk = 0
  meas tran qk integ i(vsense_d) from=$&ta to=$&tb
  let qd = qd + qk
  let k = k + 1
end
let clk_cin_ff = qclk/4/vdd_ctl*1e15
let d_cin_ff   = qd/4/vdd_ctl*1e15

* leakage and node levels with en low
let tl0 = toff_ctl + 5e-9
let tl1 = toff_ctl + 10e-9
let ilk = 1
meas tran ilk avg i(vlead) from=$&tl0 to=$&tl1
let ileak_na = -ilk*1e9
let off_max = 0
foreach node xlead.vddg xlead.a xlead.b xlead.c q_lead
  let vk = -9
  meas tran vk max v($node) from=$&tl0 to=$&tl1
  if vk gt off_max
    let off_max = vk
  end
  if vk lt -1
    let off_max = 9
  end
end
let off_max_mv = off_max*1e3

echo "q_ok = $&q_ok"
echo "q_ripple_mv = $&q_ripple_mv"
echo "ileak_na = $&ileak_na"
echo "off_max_mv = $&off_max_mv"
echo "clk_cin_ff = $&clk_cin_ff"
echo "d_cin_ff = $&d_cin_ff"
echo "clk_edge_ps = $&clk_edge_ps"
.endc

.end
