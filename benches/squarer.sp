Squarer testbench
* ============================================================================
* squarer.sp   Squarer loop margin, start-up, idle and input capacitance
* ============================================================================

.option method=gear reltol=1e-4
.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------

vlogic    vdd     0   {vdd}
vsquarer  vddsq   0   {vdd}

* The DC value serves the AC runs, the PWL serves the transients.
ven       enable  0   dc 0 pwl(0 0 10n 0 10.1n {vdd})
xbuffer   en enable vdd 0 sg13g2_buf_2

* tank node, weakest amplitude
vsignal   source  0   dc {vdd} ac 0 sin({vdd} 0.3 403e6)
rsource   source  in  1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xsquarer  in out en vddsq 0 squarer
xload     out 0 cparasitic c=8f

* Probes on the ends of the first feedback segment. They carry no DC and
* are switched on one at a time for the loop-gain runs. They reach the
* cell's nodes tap1 and stage1 by flattened name, so a rename in the cell
* must be repeated here.
iprobe_tap    0 xsquarer.tap1    dc 0 ac 0
iprobe_stage1 0 xsquarer.stage1  dc 0 ac 0

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(out) v(en) v(in) v(source) i(vsquarer) v(xsquarer.tap1) v(xsquarer.stage1)

* loop gain
* The loop is broken without editing the cell. The two-port impedance
* between tap1 and stage1 is taken with one probe at a time and inverted.
* The first segment's conductance, read from the low-frequency transfer
* admittance, is then removed and put back with its stage1 end driven by
* an ideal source, which gives the return ratio of the opened loop.
alter ven dc = $&vsupply
alter iprobe_tap acmag = 1
ac dec 20 10k 10g
alter iprobe_tap acmag = 0
alter iprobe_stage1 acmag = 1
ac dec 20 10k 10g
alter iprobe_stage1 acmag = 0

let z_tt = ac1.v(xsquarer.tap1)
let z_mt = ac1.v(xsquarer.stage1)
let z_tm = v(xsquarer.tap1)
let z_mm = v(xsquarer.stage1)
let det  = z_tt*z_mm - z_tm*z_mt
let y_tt = z_mm/det
let y_tm = -z_tm/det
let y_mt = -z_mt/det
let y_mm = z_tt/det
let g_segment  = -real(y_tm[0])
let loop       = -g_segment*(y_mt + g_segment)/((y_tm + g_segment)*(y_mt + g_segment) - y_tt*(y_mm - g_segment))
let loop_mag   = mag(loop)
let loop_phase = 180/pi*cph(loop)

* A loop that never reaches unity gain is reported with 180 degrees.
let points = length(loop_mag)
let loop_gain_dc = loop_mag[0]
let unity_mhz = 0
let phase_unity = 0
let k = 1
while k < points
  if loop_mag[k] < 1
    let ratio = ln(loop_mag[k-1])/(ln(loop_mag[k-1]) - ln(loop_mag[k]))
    let unity_mhz = 1e-6*real(frequency[k-1])*exp(ratio*ln(real(frequency[k])/real(frequency[k-1])))
    let phase_unity = loop_phase[k-1] + ratio*(loop_phase[k] - loop_phase[k-1])
    break
  end
  let k = k + 1
end
let phase_margin_deg = 180 + phase_unity
print loop_gain_dc unity_mhz phase_margin_deg

* input capacitance at 403 MHz, enabled then disabled
alter vsignal acmag = 1
ac lin 1 403e6 403e6
let cin_on_ff = 1e15*imag((v(source) - v(in))/1k/v(in))/(2*pi*403e6)
print cin_on_ff
alter ven dc = 0
ac lin 1 403e6 403e6
let cin_off_ff = 1e15*imag((v(source) - v(in))/1k/v(in))/(2*pi*403e6)
let cin_delta_ff = ac3.cin_on_ff - cin_off_ff
print cin_off_ff cin_delta_ff
alter vsignal acmag = 0

* start-up with 0.30 V at the tank
* The time step is 1/200 of the signal period, so after linearize every
* block of 200 samples is one cycle and duty is a sample mean.
let step = 1/403e6/200
tran $&step 270n
linearize v(out) v(en) i(vsquarer)
let vdd = vsupply
let threshold = vdd/2
let per_cycle = 200
let samples = length(time)
let first = 0
while first < samples - 1
  if v(en)[first] > threshold
    break
  end
  let first = first + 1
end
let t_enable = time[first]
let cycles = floor((samples - first - 1)/per_cycle)
let high = v(out) gt threshold

let last_bad = -1
let j = 0
while j < cycles
  let lo = first + j*per_cycle
  let hi = lo + per_cycle - 1
  let duty = mean(high[lo,hi])
  let top = vecmax(v(out)[lo,hi])
  let bottom = vecmin(v(out)[lo,hi])
  if duty < 0.4 | duty > 0.6 | top < 0.9*vdd | bottom > 0.1*vdd
    let last_bad = j
  end
  let j = j + 1
end

* settling must leave at least 20 good cycles before the run ends
let settle_ns = 1e9*(last_bad + 1)/403e6
if last_bad > cycles - 21
  let settle_ns = 1e9*(time[samples-1] - t_enable)
end
let lo = first + (cycles - 20)*per_cycle
let hi = first + cycles*per_cycle - 1
let duty_pct  = 100*mean(high[lo,hi])
let idd_on_ua = -1e6*mean(i(vsquarer)[lo,hi])
print settle_ns duty_pct idd_on_ua

* idle and disabled, no signal
* Leakage is averaged from 2 ns to 9 ns, before the enable edge. Nothing
* switches here, so the step is five times that of the start-up run.
alter @vsignal[sin] = [ $&vsupply 0 403e6 ]
let step = 1/403e6/40
tran $&step 150n
linearize v(out) i(vsquarer)
let samples = length(time)
let idle_out_v = v(out)[samples-1]
let idd_off_na = -1e9*mean(i(vsquarer)[floor(2e-9*403e6*40),floor(9e-9*403e6*40)])
print idle_out_v idd_off_na
.endc

.end
