TSPC divide-by-eight testbench
* ============================================================================
* divider.sp   Divide-by-eight function, current, clock load and idle hold
* ============================================================================

* tspc_div8 is the level above the listed tspc_div2 cell
.include cells/tspc_div8.spice

.param fclk     = 450e6
.param duty     = 0.5
.param tper     = {1/fclk}
.param tedge    = 60p
.param ten_on   = 10n
.param ten_off  = 140n
.param ten_again = 1
.param tclk_off = {1n + (floor(139n/tper) + 0.75)*tper}
.param nclk     = 1000
.param vpark    = 0
.param tpark    = 1
.csparam vdd_ctl  = {vdd}
.csparam tper_ctl = {tper}

.option method=gear

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdut   vdd_dut 0 {vdd}
vdrv   vdrv    0 {vdd}

* ----------------------------------------------------------------------------
* Clock and enable drivers
* ----------------------------------------------------------------------------
vclk   clk_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {duty*tper-tedge} {tper} {nclk})

* Stop the clock in a low phase after en falls so that the leakage window
* holds no switching charge.
vrun   run 0 pwl(0 {vdd} {tclk_off} {vdd} {tclk_off+tedge} 0)
xgclk  clk_gated clk_src run vdrv 0 sg13g2_and2_1
xbclk  clk_buf clk_gated vdrv 0 sg13g2_buf_2

* The squarer's other loads sit ahead of the sense source, so clk_cin_ff
* counts only the divider's own charge. In the idle runs the same source lifts
* the stopped clock to the level an idle squarer can leave on it.
xcsq   clk_buf 0 cparasitic c=10f
vsense clk_buf clk pwl(0 0 {tpark} 0 {tpark+tedge} {-vpark})

ven    en_src 0 pwl(0 0 {ten_on} 0 {ten_on+tedge} {vdd} {ten_off} {vdd} {ten_off+tedge} 0 {ten_again} 0 {ten_again+tedge} {vdd})
xben   en en_src vdrv 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Divider and output load
* ----------------------------------------------------------------------------
xdut   clk dout en vdd_dut 0 tspc_div8
xload  load_out dout vdrv 0 sg13g2_buf_2
xcout  dout 0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Analysis and measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(dout) i(vsense) i(vdut)
tran 20p 180n

let vh   = vdd_ctl/2
let tper = tper_ctl

* input period over 40 cycles
let tin = -1
meas tran tin trig v(clk) val=$&vh rise=10 targ v(clk) val=$&vh rise=50
let tin = tin/40

* output rising edges 2 to 7
let trise = vector(6)*0 - 1
let k = 0
while k < 6
  let r = k + 2
  let tk = -1
  meas tran tk when v(dout)=$&vh rise=$&r
  let trise[k] = tk
  let k = k + 1
end

* frequency ratio over five output periods, or any period that slipped
let ratio = (trise[5] - trise[0])/tin/5
let k = 0
while k < 5
  let rk = (trise[k+1] - trise[k])/tin
  if abs(rk - 8) > 0.5
    let ratio = rk
  end
  let k = k + 1
end
let k = 0
while k < 6
  if trise[k] < 0
    let ratio = 0
  end
  let k = k + 1
end
if tin <= 0
  let ratio = 0
end
let fout_mhz = 5/(trise[5] - trise[0])/1e6

* running supply current over whole output periods
let t0 = trise[0]
let t5 = trise[5]
let iavg = 0
meas tran iavg avg i(vdut) from=$&t0 to=$&t5
let idd_ua = -iavg*1e6

* leakage with en low and the clock stopped
* The supply current settles within 10 ns of en falling at 140 ns, at
* slow_cold and fast_hot, so the window is 20 to 40 ns after it.
let tl0 = 160e-9
let tl1 = 180e-9
let ilk = 0
meas tran ilk avg i(vdut) from=$&tl0 to=$&tl1
let ileak_na = -ilk*1e9

* charge into the clock pin over four rising edges
let qsum = 0
let k = 30
while k < 34
  let ta = 1e-9 + k*tper - tper/4
  let tb = 1e-9 + k*tper + tper/4
  let qk = 0
  meas tran qk integ i(vsense) from=$&ta to=$&tb
  let qsum = qsum + qk
  let k = k + 1
end
let clk_cin_ff = qsum/4/vdd_ctl*1e15

echo "ratio = $&ratio"
echo "fout_mhz = $&fout_mhz"
echo "idd_ua = $&idd_ua"
echo "ileak_na = $&ileak_na"
echo "clk_cin_ff = $&clk_cin_ff"

* idle clock with the divider enabled
* Each run clocks the divider through several output periods, stops the
* clock in its low phase and lifts it to an idle level for 4 us. The levels
* are the squarer's parked output and 60 mV. The two stop counts differ by 7,
* so every stage is parked once in each state. Rising edges are counted on
* all three stage outputs, and an output left between 10% and 90% of the
* supply at the end counts as one more. The last two runs also drop
* en for 200 ns and raise it again with the clock parked, as the macro does
* when test_en restarts a count on a dead tank. The stages then start from
* their cleared state, and edges are only counted 20 ns after en rises.
* Edges are counted on the raw time points, because a when measure that finds
* no crossing fails and keeps its old value. The loop's vectors are made in
* the constant plot, which stays visible from every later run. The step cap
* is 5 ns. A leakage failure drifts slowly before it toggles a stage, and with
* the first toggle cells, which had no keepers, this deck still counted all 10
* of their idle edges at fast_hot.
setplot const
let vh_idle    = vdd_ctl/2
let tper_idle  = tper_ctl
let vpark_runs = vector(4)
let nclk_runs  = vector(4)
let vpark_runs[0] = 1e-3
let vpark_runs[1] = 60e-3
let vpark_runs[2] = 1e-3
let vpark_runs[3] = 60e-3
let restart_runs  = vector(4)
let restart_runs[2] = 1
let restart_runs[3] = 1
let nclk_runs[0]  = 44
let nclk_runs[1]  = 51
let nclk_runs[2]  = 44
let nclk_runs[3]  = 51
let idle_edges = 0
let run_bad = 0
let m = 0
while m < 4
  let vp = vpark_runs[m]
  let nc = nclk_runs[m]
  let tp = 1e-9 + nc*tper_idle
  let tend = tp + 4e-6
  let toff = 1
  let tagain = 2
  let tcount = tp
  if restart_runs[m]
    let toff = tp + 10e-9
    let tagain = toff + 200e-9
    let tcount = tagain + 20e-9
    let tend = tagain + 4e-6
  end
  alterparam nclk     = $&nc
  alterparam vpark    = $&vp
  alterparam tpark    = $&tp
  alterparam tclk_off = 1
  alterparam ten_off  = $&toff
  alterparam ten_again = $&tagain
  reset
  save v(dout) v(clk) v(xdut.div2) v(xdut.div4)
  tran 20p $&tend 0 5n
  let n = length(time)
  let late = time[1,n-1] gt tcount
  let early = time[1,n-1] lt tp
  let high = v(dout) gt vh_idle
  let rising = high[1,n-1] gt high[0,n-2]
  let run_edges = length(rising)*mean(rising*early)
  let park_edges = 0
  foreach node xdut.div2 xdut.div4 dout
    let high = v($node) gt vh_idle
    let rising = high[1,n-1] gt high[0,n-2]
    let park_edges = park_edges + length(rising)*mean(rising*late)
    let vend = v($node)[n-1]
    if (vend gt 0.1*vdd_ctl) & (vend lt 0.9*vdd_ctl)
      let park_edges = park_edges + 1
    end
  end
  let vclk_idle = v(clk)[n-1]
  echo "idle run $&m: clock at $&vclk_idle V, $&run_edges edges running, $&park_edges idle"
  if run_edges < 4
    let run_bad = 1
  end
  let idle_edges = idle_edges + park_edges
  let m = m + 1
end
if run_bad
  let idle_edges = 99
end
echo "idle_edges = $&idle_edges"
.endc

.end
