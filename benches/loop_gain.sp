* loop_gain.sp   loop gain per cycle from one charge packet

* ---------------------------------------------------------------------------
* supply, reference and reset
* ---------------------------------------------------------------------------
.param rst_on=0 vctrl_set=0.9 line_on=1 phase=1.2n
vdd    vdd 0 {vdd}
vref   ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref   ref_src ref 50
xin    ref ref_buf refb_buf vdd 0 input_buffer

vrst   rst_src 0 {vdd*rst_on}
rrst   rst_src rst 50

* the line's own copy of REF, held low while the pump takes its packet
vline  line_src 0 pulse(0 {vdd*line_on} 1n 100p 100p 1.9n 4n)
rline  line_src line_in 50
xinl   line_in refp refn vdd 0 input_buffer

* ---------------------------------------------------------------------------
* one phase error into the PFD
* ---------------------------------------------------------------------------
* FB leads REF by the phase parameter, once. The PFD's own reset input clears
* its flip-flops at the start, and the pump's reset stays low so that the
* preset V_CTRL is kept. After a reset the PFD takes REF only once UP has
* opened its start gate, so the phase must exceed that opening time. At
* ss_cold a phase of 700 ps left REF before the gate had opened and UP high to
* the end of the run, so the shorter packet takes 1.2 ns.
vpfdrst pfd_rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rpfdrst pfd_rst_src pfd_rst 50
vpfb   pfb_src  0 pulse(0 {vdd} 10n 100p 100p 1.9n 100n 1)
vpref  pref_src 0 pulse(0 {vdd} {10n+phase} 100p 100p 1.9n 100n 1)
rpfb   pfb_src  pfb  50
rpref  pref_src pref 50
xpfd   pref pfb pfd_rst up dn vdd 0 pfd

* lock estimate, on a node of its own
.include $ROOT/benches/lock_estimate.spice
bguess lock_estimate 0 v = vctrl_estimate(v(vdd), temper)

* ---------------------------------------------------------------------------
* park level, pump, loop capacitor and bias
* ---------------------------------------------------------------------------
xpark  ref_buf refb_buf rst vpark vdd 0 park_bias
xcp    up dn rst vctrl vpark vbn vdd 0 charge_pump
xbias  vctrl vbn vbn vbp vdd 0 replica_bias
.ic v(vctrl)={vctrl_set}

* ---------------------------------------------------------------------------
* line
* ---------------------------------------------------------------------------
xline  refp refn
+ tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ vbp vbn vdd 0 delay_line
.include $ROOT/spice/delay_line.spice

* ---------------------------------------------------------------------------
* tap loads, idle sampler arrays and converters
* ---------------------------------------------------------------------------
vstart start_src 0 0
rstart start_src start 50
vstop  stop_src 0 0
rstop  stop_src stop 50
xstart  start
+ tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15
+ start_capture start_strobe vdd 0 sampler_array
xstop  stop
+ tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ pw0 pw1 pw2 pw3 pw4 pw5 pw6 pw7 pw8 pw9 pw10 pw11 pw12 pw13 pw14 pw15
+ stop_capture stop_strobe vdd 0 sampler_array
* START and STOP stay low, so the arrays are their idle input stages
.include $ROOT/spice/sampler_array_idle.spice

xconv1   tp1 tn1 vbn vdd 0 converter_load
xconv2   tp2 tn2 vbn vdd 0 converter_load
xconv3   tp3 tn3 vbn vdd 0 converter_load
xconv4   tp4 tn4 vbn vdd 0 converter_load
xconv5   tp5 tn5 vbn vdd 0 converter_load
xconv6   tp6 tn6 vbn vdd 0 converter_load
xconv7   tp7 tn7 vbn vdd 0 converter_load
xconv8   tp8 tn8 vbn vdd 0 converter_load
xconv9   tp9 tn9 vbn vdd 0 converter_load
xconv10  tp10 tn10 vbn vdd 0 converter_load
xconv11  tp11 tn11 vbn vdd 0 converter_load
xconv12  tp12 tn12 vbn vdd 0 converter_load
xconv13  tp13 tn13 vbn vdd 0 converter_load
xconv14  tp14 tn14 vbn vdd 0 converter_load
xconv15  tp15 tn15 vbn vdd 0 converter_load

xref   tp0 tn0 clk_pfd clk_ref vbn vdd 0 diff2cmos
xfb    tp16 tn16 fb_pfd fb_dummy vbn vdd 0 diff2cmos
cref   clk_pfd  0 3f
cfb    fb_pfd   0 3f
cclk   clk_ref  0 30f
cdum   fb_dummy 0 30f
xdum0a tp0 tn0 vdd 0 sampler_input
xdum0b tp0 tn0 vdd 0 sampler_input

cscap  start_capture 0 2f
csstr  start_strobe  0 2f
cpcap  stop_capture  0 2f
cpstr  stop_strobe   0 2f

* KLU, as this deck runs no noise analysis
.options klu

.control
* results and search state, made before the first analysis so they outlast it
let estimate = 0
let lo = 0
let hi = 0
let span_lo = 0
let span_hi = 0
let g_lo = 0
let g_hi = 0
let true_lo = 0
let true_hi = 0
let g = 0
let side = 0
let vset = 0
let span = 0
let step = 0
let a1 = 0
let b1 = 0
let level = 0
let run = 0
let vctrl_park = 0
let vctrl_lock = 0
let vlevel = 0
let offset = 0
let span_down = 0
let span_up = 0
let line_gain = 0
let before = 0
let after = 0
let vstep = 0
let vstep_zero = 0
let pump_gain = 0
let beta = 0
let beta_park = 0
let beta_lock = 0
let line_gain_park = 0
let line_gain_lock = 0
let pump_gain_park = 0
let pump_gain_lock = 0
let vstep_park = 0
let vstep_lock = 0
let dv = 4e-3
let dt = 200e-12
let phase_short = 1.2e-9
let phase_long = 0
let up_rise = 0
let up_fall = 0
let up_width = 0
let half = 0

* ---------------------------------------------------------------------------
* park level, settled with the line idle
* ---------------------------------------------------------------------------
op
let estimate = v(lock_estimate)
alterparam rst_on = 1
alterparam line_on = 0
alterparam vctrl_set = $&estimate
reset
save v(vctrl)
tran 50p 120n
let vctrl_park = v(vctrl)[length(v(vctrl)) - 1]

* ---------------------------------------------------------------------------
* lock level, span of the third REF edge against V_CTRL
* ---------------------------------------------------------------------------
* At ff_cold the first edge through a line at rest gave a span 0.44 ns longer
* than the third edge did, so the search measures the third. 1/span is close
* to linear in V_CTRL, so the search is regula falsi on it (Illinois form).
* It bisects while the long end of the bracket has no tap-16 crossing.
let lo = estimate - 0.08
let hi = estimate + 0.08
let step = 0
while step < 5
  if step = 0
    let vset = lo
  end
  if step = 1
    let vset = hi
  end
  if step > 1
    let vset = lo + (hi - lo) * g_lo / (g_lo - g_hi)
    if span_hi > 9e-9
      let vset = (lo + hi) / 2
    end
  end
  alterparam vctrl_set = $&vset
  alterparam rst_on = 0
  alterparam line_on = 1
  reset
  save v(tp0) v(tn0) v(tp16) v(tn16)
  tran 10p 16n
  let a1 = 0
  let b1 = 0
  meas tran a1 when v(tp0)=v(tn0) rise=3
  meas tran b1 when v(tp16)=v(tn16) rise=3
  * a line too slow to reach tap 16 in the window counts as long
  let span = 10e-9
  if b1 > a1
    let span = b1 - a1
  end
  let g = 1 / span - 2.5e8
  echo "search vctrl $&vset span $&span"
  if step = 0
    let span_lo = span
    let g_lo = g
    let true_lo = g
  end
  if step = 1
    let span_hi = span
    let g_hi = g
    let true_hi = g
  end
  if step > 1
    if g > 0
      let lo = vset
      let span_lo = span
      let g_lo = g
      let true_lo = g
      if side < 0
        let g_hi = g_hi / 2
      end
      let side = -1
    else
      let hi = vset
      let span_hi = span
      let g_hi = g
      let true_hi = g
      if side > 0
        let g_lo = g_lo / 2
      end
      let side = 1
    end
  end
  let step = step + 1
end
if span_lo > 4e-9
  echo "Error: the line is longer than 4 ns at the low end of the search"
end
if span_hi < 4e-9
  echo "Error: the line is shorter than 4 ns at the high end of the search"
end
let vctrl_lock = lo + (hi - lo) * true_lo / (true_lo - true_hi)
if span_hi > 9e-9
  let vctrl_lock = (lo + hi) / 2
end

* ---------------------------------------------------------------------------
* loop gain at park and at lock
* ---------------------------------------------------------------------------
* beta is the line's gain, span per volt of V_CTRL, times the pump's, volts
* per second of phase error. The line's gain is the slope of the span over
* 2 dv about the level, the same as the search measures. The pump's comes from
* two packets with the line idle, whose phase errors differ by dt. Their
* difference removes the pump mismatch, the switch charge and the leakage.
let level = 0
while level < 2
  let vlevel = vctrl_park
  if level = 1
    let vlevel = vctrl_lock
  end

  * line gain
  let run = 0
  while run < 2
    let offset = (2 * run - 1) * dv
    let vset = vlevel + offset
    alterparam vctrl_set = $&vset
    alterparam rst_on = 0
    alterparam line_on = 1
    reset
    save v(tp0) v(tn0) v(tp16) v(tn16)
    tran 10p 16n
    let a1 = 0
    let b1 = 0
    meas tran a1 when v(tp0)=v(tn0) rise=3
    meas tran b1 when v(tp16)=v(tn16) rise=3
    let span = 10e-9
    if b1 > a1
      let span = b1 - a1
    end
    if span > 9e-9
      echo "Error: the line has no tap-16 edge in its window at the level plus $&offset V"
    end
    if run = 0
      let span_down = span
    else
      let span_up = span
    end
    let run = run + 1
  end
  let line_gain = (span_up - span_down) / (2 * dv)

  * pump gain
  let run = 0
  while run < 2
    alterparam vctrl_set = $&vlevel
    alterparam rst_on = 0
    alterparam line_on = 0
    let phase_long = phase_short + run * dt
    alterparam phase = $&phase_long
    reset
    save v(vctrl) v(up) v(vdd)
    tran 20p 32n

    * the PFD must pair the two edges, or UP stays high
    let half = v(vdd)[0] / 2
    let up_rise = 0
    let up_fall = 0
    meas tran up_rise when v(up)=$&half rise=1
    meas tran up_fall when v(up)=$&half fall=1
    let up_width = up_fall - up_rise
    if up_width > phase_long + 1e-9
      echo "Error: the PFD did not pair the FB and REF edges"
    end
    if up_width < phase_long
      echo "Error: the UP pulse is shorter than its phase error"
    end
    meas tran before find v(vctrl) at=9n
    meas tran after find v(vctrl) at=32n
    let vstep = after - before
    echo "level $&level run $&run up_width $&up_width vctrl_step $&vstep"
    if run = 0
      let vstep_zero = vstep
    end
    let run = run + 1
  end
  let pump_gain = (vstep - vstep_zero) / dt
  let beta = line_gain * pump_gain
  if level = 0
    let beta_park = beta
    let line_gain_park = line_gain
    let pump_gain_park = pump_gain
    let vstep_park = vstep_zero
  else
    let beta_lock = beta
    let line_gain_lock = line_gain
    let pump_gain_lock = pump_gain
    let vstep_lock = vstep_zero
  end
  let level = level + 1
end

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
let beta_min = beta_park
let beta_max = beta_lock
if beta_lock < beta_park
  let beta_min = beta_lock
  let beta_max = beta_park
end
let line_gain_park_ns_per_v = line_gain_park * 1e9
let line_gain_lock_ns_per_v = line_gain_lock * 1e9
let pump_gain_park_mv_per_ns = pump_gain_park * 1e-6
let pump_gain_lock_mv_per_ns = pump_gain_lock * 1e-6
let vstep_park_mv = vstep_park * 1000
let vstep_lock_mv = vstep_lock * 1000
echo "vctrl_park_v = $&vctrl_park"
echo "vctrl_lock_v = $&vctrl_lock"
echo "line_gain_park_ns_per_v = $&line_gain_park_ns_per_v"
echo "line_gain_lock_ns_per_v = $&line_gain_lock_ns_per_v"
echo "pump_gain_park_mv_per_ns = $&pump_gain_park_mv_per_ns"
echo "pump_gain_lock_mv_per_ns = $&pump_gain_lock_mv_per_ns"
echo "vstep_park_mv = $&vstep_park_mv"
echo "vstep_lock_mv = $&vstep_lock_mv"
echo "beta_park = $&beta_park"
echo "beta_lock = $&beta_lock"
echo "beta_min = $&beta_min"
echo "beta_max = $&beta_max"
.endc
.end
