TSPC flip-flop timing window testbench
* ============================================================================
* sampler_window.sp   Order flip-flop setup and hold window
* ============================================================================

.option method=gear reltol=1e-3

.param fclk     = 450e6
.param tper     = {1/fclk}
.param tedge    = 60p
.param tclk0    = 1n
.param ten_on   = 0.2n
.param cdrive   = 10f

* Data offsets at the sources for the four window instances. The control
* block bisects them, then reads the true offsets at the pins.
.param setup_rise = 100p
.param setup_fall = 100p
.param hold_rise  = 100p
.param hold_fall  = 100p

.csparam vdd_ctl   = {vdd}
.csparam tper_ctl  = {tper}
.csparam tclk0_ctl = {tclk0}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdrv      vdrv       0  {vdd}
vwindow   vdd_window 0  {vdd}

* ----------------------------------------------------------------------------
* Enable and clock
* ----------------------------------------------------------------------------
ven       en_src   0  pwl(0 0 {ten_on} 0 {ten_on+tedge} {vdd})
xben      en en_src vdrv 0 sg13g2_buf_2
vclk      clk_src  0  pulse(0 {vdd} {tclk0} {tedge} {tedge} {tper/2-tedge} {tper})

* ----------------------------------------------------------------------------
* Timing window instances
* ----------------------------------------------------------------------------
* Clock and data reach these pins through one buffer each, so the source
* offsets come close to the pin offsets. Edge 3 of the clock is the test
* edge. Setup instances change d once, at the setup offset ahead of it. Hold
* instances take the new level half a cycle ahead and give it up at the hold
* offset after it, so the earlier edges always load the opposite value into q.
.param ttest = {tclk0 + 3*tper}
vsr       sr_src 0  pwl(0 0 {ttest-setup_rise} 0 {ttest-setup_rise+tedge} {vdd})
vsf       sf_src 0  pwl(0 {vdd} {ttest-setup_fall} {vdd} {ttest-setup_fall+tedge} 0)
vhr       hr_src 0  pwl(0 0 {ttest-tper/2} 0 {ttest-tper/2+tedge} {vdd} {ttest+hold_rise} {vdd} {ttest+hold_rise+tedge} 0)
vhf       hf_src 0  pwl(0 {vdd} {ttest-tper/2} {vdd} {ttest-tper/2+tedge} 0 {ttest+hold_fall} 0 {ttest+hold_fall+tedge} {vdd})

xbclk_sr  clk_sr clk_src   vdrv 0 sg13g2_buf_2
xcclk_sr  clk_sr 0 cparasitic c={cdrive}
xbd_sr    d_sr   sr_src    vdrv 0 sg13g2_buf_2
xcd_sr    d_sr   0 cparasitic c={cdrive}
xsr       d_sr clk_sr q_sr en vdd_window 0 tspc_dff
xload_sr  buf_sr q_sr vdrv 0 sg13g2_buf_2
xcq_sr    q_sr 0 cparasitic c=5f

xbclk_sf  clk_sf clk_src   vdrv 0 sg13g2_buf_2
xcclk_sf  clk_sf 0 cparasitic c={cdrive}
xbd_sf    d_sf   sf_src    vdrv 0 sg13g2_buf_2
xcd_sf    d_sf   0 cparasitic c={cdrive}
xsf       d_sf clk_sf q_sf en vdd_window 0 tspc_dff
xload_sf  buf_sf q_sf vdrv 0 sg13g2_buf_2
xcq_sf    q_sf 0 cparasitic c=5f

xbclk_hr  clk_hr clk_src   vdrv 0 sg13g2_buf_2
xcclk_hr  clk_hr 0 cparasitic c={cdrive}
xbd_hr    d_hr   hr_src    vdrv 0 sg13g2_buf_2
xcd_hr    d_hr   0 cparasitic c={cdrive}
xhr       d_hr clk_hr q_hr en vdd_window 0 tspc_dff
xload_hr  buf_hr q_hr vdrv 0 sg13g2_buf_2
xcq_hr    q_hr 0 cparasitic c=5f

xbclk_hf  clk_hf clk_src   vdrv 0 sg13g2_buf_2
xcclk_hf  clk_hf 0 cparasitic c={cdrive}
xbd_hf    d_hf   hf_src    vdrv 0 sg13g2_buf_2
xcd_hf    d_hf   0 cparasitic c={cdrive}
xhf       d_hf clk_hf q_hf en vdd_window 0 tspc_dff
xload_hf  buf_hf q_hf vdrv 0 sg13g2_buf_2
xcq_hf    q_hf 0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Analysis and measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1

* Vectors made here, before any run, live in the constant plot and stay
* visible and writable from every later run's plot. Comparisons use gt and
* lt because ngspice takes > and < in a let line as redirection.
let vh    = vdd_ctl/2
let tper  = tper_ctl
let ttest = tclk0_ctl + 3*tper
let tchk  = ttest + 0.75*tper
let tstop = ttest + 0.8*tper
let lo   = vector(4)*0 - 150e-12
let hi   = vector(4)*0 + 250e-12
let mid  = vector(4)
let pass = vector(4)
let iteration = 0
let j = 0

* timing window, four bisections side by side
* Each run tries one offset per instance and reads q three quarters of a
* period after the test edge. A pass moves that offset's upper bound down,
* a fail moves its lower bound up. The last run repeats the upper bounds.
while iteration lt 9
  let mid = (lo + hi)/2
  if iteration = 8
    let mid = hi
  end
  let m0 = mid[0]
  let m1 = mid[1]
  let m2 = mid[2]
  let m3 = mid[3]
  alterparam setup_rise = $&m0
  alterparam setup_fall = $&m1
  alterparam hold_rise  = $&m2
  alterparam hold_fall  = $&m3
  reset
  save v(clk_sr) v(clk_sf) v(clk_hr) v(clk_hf) v(d_sr) v(d_sf) v(d_hr) v(d_hf) v(q_sr) v(q_sf) v(q_hr) v(q_hf)
  tran 10p $&tstop
  let qsr = -1
  let qsf = -1
  let qhr = -1
  let qhf = -1
  meas tran qsr find v(q_sr) at=$&tchk
  meas tran qsf find v(q_sf) at=$&tchk
  meas tran qhr find v(q_hr) at=$&tchk
  meas tran qhf find v(q_hf) at=$&tchk
  let pass[0] = qsr gt vh
  let pass[1] = (qsf lt vh) & (qsf gt -0.5)
  let pass[2] = qhr gt vh
  let pass[3] = (qhf lt vh) & (qhf gt -0.5)
  if iteration lt 8
    let j = 0
    while j lt 4
      if pass[j]
        let hi[j] = mid[j]
      else
        let lo[j] = mid[j]
      end
      let j = j + 1
    end
  end
  let iteration = iteration + 1
end

* offsets at the pins for the smallest passing source offsets
let tc = vector(4) - 1
let td = vector(4) - 1
let t = -1
meas tran t when v(clk_sr)=$&vh rise=4
let tc[0] = t
let t = -1
meas tran t when v(clk_sf)=$&vh rise=4
let tc[1] = t
let t = -1
meas tran t when v(clk_hr)=$&vh rise=4
let tc[2] = t
let t = -1
meas tran t when v(clk_hf)=$&vh rise=4
let tc[3] = t
let t = -1
meas tran t when v(d_sr)=$&vh rise=1
let td[0] = t
let t = -1
meas tran t when v(d_sf)=$&vh fall=1
let td[1] = t
let t = -1
meas tran t when v(d_hr)=$&vh fall=1
let td[2] = t
let t = -1
meas tran t when v(d_hf)=$&vh rise=1
let td[3] = t

let setup_rise_ps = (tc[0] - td[0])*1e12
let setup_fall_ps = (tc[1] - td[1])*1e12
let hold_rise_ps  = (td[2] - tc[2])*1e12
let hold_fall_ps  = (td[3] - tc[3])*1e12
let setup_ps  = max(setup_rise_ps, setup_fall_ps)
let hold_ps   = max(hold_rise_ps, hold_fall_ps)
let window_ps = setup_ps + hold_ps

* A final run that fails, a bound never moved or a missing edge voids the
* window.
let bad = 0
let j = 0
while j lt 4
  if pass[j] = 0
    let bad = 1
  end
  if hi[j] gt 249e-12
    let bad = 1
  end
  if lo[j] lt -149e-12
    let bad = 1
  end
  if (tc[j] lt 0) | (td[j] lt 0)
    let bad = 1
  end
  let j = j + 1
end
if bad
  let setup_ps  = 9999
  let hold_ps   = 9999
  let window_ps = 9999
end

echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "window_ps = $&window_ps"
echo "setup_rise_ps = $&setup_rise_ps"
echo "setup_fall_ps = $&setup_fall_ps"
echo "hold_rise_ps = $&hold_rise_ps"
echo "hold_fall_ps = $&hold_fall_ps"
.endc

.end
