* headroom.sp   stacked-device headroom at park and at lock

* ---------------------------------------------------------------------------
* supply, reference and reset
* ---------------------------------------------------------------------------
.param rst_on=0 vctrl_set=0.9 line_start=1n
vdd    vdd 0 {vdd}
vref   ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref   ref_src ref 50
xin    ref ref_buf refb_buf vdd 0 input_buffer

* The line's copy of REF starts late at park, so that the line runs only once
* the park level has settled. VPARK and V_CTRL drive gates alone, so the idle
* line leaves the park level where it is.
vline  line_src 0 pulse(0 {vdd} {line_start} 100p 100p 1.9n 4n)
rline  line_src line_in 50
xinl   line_in refp refn vdd 0 input_buffer

vrst   rst_src 0 {vdd*rst_on}
rrst   rst_src rst 50

* pump held idle, as between PFD pulses
vup    up_src 0 0
vdn    dn_src 0 0
rup    up_src up 50
rdn    dn_src dn 50

* lock estimate, on a node of its own
.include $ROOT/benches/lock_estimate.spice
bguess lock_estimate 0 v = vctrl_estimate(v(vdd), temper)

* ---------------------------------------------------------------------------
* park level, pump, loop capacitor and bias
* ---------------------------------------------------------------------------
* V_CTRL is preset by .ic on the loop capacitor and floats at lock. At park
* the switch ties it to VPARK and the preset only seeds the operating point.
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

* ---------------------------------------------------------------------------
* probes of the drawn line's devices
* ---------------------------------------------------------------------------
* The extracted line is flat, one device a finger, so its devices are read
* through copies: each probe is the schematic device at the cell's sizes, its
* terminals driven from the line's own nodes by unity sources that draw
* nothing from them.

etail1  ptail1 0 xline.xcell1_tail 0 1
eoutp1  poutp1 0 tp1 0 1
eoutn1  poutn1 0 tn1 0 1
einp1   pinp1  0 tp0 0 1
einn1   pinn1  0 tn0 0 1
xprobe_tail1 ptail1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xprobe_inp1  poutn1 pinp1 ptail1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xprobe_inn1  poutp1 pinn1 ptail1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

etail8  ptail8 0 xline.xcell8_tail 0 1
eoutp8  poutp8 0 tp8 0 1
eoutn8  poutn8 0 tn8 0 1
einp8   pinp8  0 tp7 0 1
einn8   pinn8  0 tn7 0 1
xprobe_tail8 ptail8 vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xprobe_inp8  poutn8 pinp8 ptail8 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xprobe_inn8  poutp8 pinn8 ptail8 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

etail16  ptail16 0 xline.xcell16_tail 0 1
eoutp16  poutp16 0 tp16 0 1
eoutn16  poutn16 0 tn16 0 1
einp16   pinp16  0 tp15 0 1
einn16   pinn16  0 tn15 0 1
xprobe_tail16 ptail16 vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xprobe_inp16  poutn16 pinp16 ptail16 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xprobe_inn16  poutp16 pinn16 ptail16 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* KLU, as this deck runs no noise analysis
.options klu

.control
* results and search state, made before the first analysis so they outlast it
let state = 0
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
let t_stop = 0
let t_early = 0
let window = 0
let first = 0
let m = 0
let pair_at = 0
let vctrl_park = 0
let vctrl_early = 0
let vctrl_lock = 0
let span_park = 0
let span_lock = 0
let worst_tail = 1
let worst_pair = 1
let worst_replica_tail = 1
let worst_replica_pair = 1
let worst_ota = 1
let worst_sink = 1
let worst_source = 1
let park_tail = 1
let lock_tail = 1
let park_pair = 1
let lock_pair = 1
let park_replica_tail = 1
let lock_replica_tail = 1
let park_replica_pair = 1
let lock_replica_pair = 1
let park_ota = 1
let lock_ota = 1
let park_sink = 1
let lock_sink = 1
let park_source = 1
let lock_source = 1
let park_worst = 1
let lock_worst = 1

* ---------------------------------------------------------------------------
* lock level, span of the third REF edge against V_CTRL
* ---------------------------------------------------------------------------
* At ff_cold the first edge through a line at rest gave a span 0.44 ns longer
* than the third edge did, so the search measures the third. 1/span is close
* to linear in V_CTRL, so the search is regula falsi on it (Illinois form).
* It bisects while the long end of the bracket has no tap-16 crossing.
op
let estimate = v(lock_estimate)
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
  alterparam line_start = 1n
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
* operating points, park (state 0) and lock (state 1)
* ---------------------------------------------------------------------------
* Each device's worst VDS - VDSAT over the last REF cycle, as magnitudes for a
* pfet. A cell's input pair is taken at its input crossing, where both devices
* carry half the tail current. Fully switched, the on device has its gate at
* VDD and its drain near V_CTRL, which puts it in triode by design.
let state = 0
while state < 2
  if state = 0
    alterparam rst_on = 1
    alterparam vctrl_set = $&estimate
    alterparam line_start = 180n
    let t_early = 150e-9
    let t_stop = 196e-9
  else
    alterparam rst_on = 0
    alterparam vctrl_set = $&vctrl_lock
    alterparam line_start = 1n
    let t_early = 0
    let t_stop = 17e-9
  end
  reset
  save v(tp0) v(tn0) v(tp7) v(tn7) v(tp15) v(tn15) v(tp16) v(tn16) v(vctrl)
  save @m.xprobe_tail1.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_tail1.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xprobe_tail8.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_tail8.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xprobe_tail16.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_tail16.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xbias.xmrt.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmrt.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xbias.xmbt.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmbt.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xbias.xmri.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmri.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xbias.xmbi.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmbi.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xbias.xmar.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xmar.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xbias.xmac.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xmac.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xcp.xmns.msky130_fd_pr__nfet_01v8[vds] @m.xcp.xmns.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xcp.xmps.msky130_fd_pr__pfet_01v8[vds] @m.xcp.xmps.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xprobe_inp1.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_inp1.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xprobe_inn1.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_inn1.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xprobe_inp8.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_inp8.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xprobe_inn8.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_inn8.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xprobe_inp16.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_inp16.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xprobe_inn16.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_inn16.msky130_fd_pr__nfet_01v8[vdsat]
  if state = 0
    tran 20p $&t_stop
  else
    tran 10p $&t_stop
  end
  let window = t_stop - 4e-9
  let first = t_stop - 16e-9
  let a1 = 0
  let b1 = 0
  meas tran a1 when v(tp0)=v(tn0) rise=3 from=$&first
  meas tran b1 when v(tp16)=v(tn16) rise=3 from=$&first
  let worst_tail = 1
  let worst_pair = 1
  let worst_replica_tail = 1
  let worst_replica_pair = 1
  let worst_ota = 1
  let worst_sink = 1
  let worst_source = 1

  * whole cycle
  let h = abs(@m.xprobe_tail1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_tail1.msky130_fd_pr__nfet_01v8[vdsat])
  meas tran m min h from=$&window to=$&t_stop
  if m < worst_tail
    let worst_tail = m
  end
  let h = abs(@m.xprobe_tail8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_tail8.msky130_fd_pr__nfet_01v8[vdsat])
  meas tran m min h from=$&window to=$&t_stop
  if m < worst_tail
    let worst_tail = m
  end
  let h = abs(@m.xprobe_tail16.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_tail16.msky130_fd_pr__nfet_01v8[vdsat])
  meas tran m min h from=$&window to=$&t_stop
  if m < worst_tail
    let worst_tail = m
  end
  let h = abs(@m.xbias.xmrt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmrt.msky130_fd_pr__nfet_01v8[vdsat])
  meas tran m min h from=$&window to=$&t_stop
  if m < worst_replica_tail
    let worst_replica_tail = m
  end
  let h = abs(@m.xbias.xmbt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmbt.msky130_fd_pr__nfet_01v8[vdsat])
  meas tran m min h from=$&window to=$&t_stop
  if m < worst_replica_tail
    let worst_replica_tail = m
  end
  let h = abs(@m.xbias.xmri.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmri.msky130_fd_pr__nfet_01v8[vdsat])
  meas tran m min h from=$&window to=$&t_stop
  if m < worst_replica_pair
    let worst_replica_pair = m
  end
  let h = abs(@m.xbias.xmbi.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmbi.msky130_fd_pr__nfet_01v8[vdsat])
  meas tran m min h from=$&window to=$&t_stop
  if m < worst_replica_pair
    let worst_replica_pair = m
  end
  let h = abs(@m.xbias.xmar.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmar.msky130_fd_pr__pfet_01v8[vdsat])
  meas tran m min h from=$&window to=$&t_stop
  if m < worst_ota
    let worst_ota = m
  end
  let h = abs(@m.xbias.xmac.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmac.msky130_fd_pr__pfet_01v8[vdsat])
  meas tran m min h from=$&window to=$&t_stop
  if m < worst_ota
    let worst_ota = m
  end
  let h = abs(@m.xcp.xmns.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcp.xmns.msky130_fd_pr__nfet_01v8[vdsat])
  meas tran m min h from=$&window to=$&t_stop
  if m < worst_sink
    let worst_sink = m
  end
  let h = abs(@m.xcp.xmps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcp.xmps.msky130_fd_pr__pfet_01v8[vdsat])
  meas tran m min h from=$&window to=$&t_stop
  if m < worst_source
    let worst_source = m
  end

  * input pairs at the input crossing, rising and falling
  * A crossing that is not found leaves -1 V, so a stalled line fails the row.
  let h = abs(@m.xprobe_inp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_inp1.msky130_fd_pr__nfet_01v8[vdsat])
  let pair_at = -1
  meas tran pair_at find h when v(tp0)=v(tn0) rise=1 from=$&window
  if pair_at < worst_pair
    let worst_pair = pair_at
  end
  let pair_at = -1
  meas tran pair_at find h when v(tp0)=v(tn0) fall=1 from=$&window
  if pair_at < worst_pair
    let worst_pair = pair_at
  end
  let h = abs(@m.xprobe_inn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_inn1.msky130_fd_pr__nfet_01v8[vdsat])
  let pair_at = -1
  meas tran pair_at find h when v(tp0)=v(tn0) rise=1 from=$&window
  if pair_at < worst_pair
    let worst_pair = pair_at
  end
  let pair_at = -1
  meas tran pair_at find h when v(tp0)=v(tn0) fall=1 from=$&window
  if pair_at < worst_pair
    let worst_pair = pair_at
  end
  let h = abs(@m.xprobe_inp8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_inp8.msky130_fd_pr__nfet_01v8[vdsat])
  let pair_at = -1
  meas tran pair_at find h when v(tp7)=v(tn7) rise=1 from=$&window
  if pair_at < worst_pair
    let worst_pair = pair_at
  end
  let pair_at = -1
  meas tran pair_at find h when v(tp7)=v(tn7) fall=1 from=$&window
  if pair_at < worst_pair
    let worst_pair = pair_at
  end
  let h = abs(@m.xprobe_inn8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_inn8.msky130_fd_pr__nfet_01v8[vdsat])
  let pair_at = -1
  meas tran pair_at find h when v(tp7)=v(tn7) rise=1 from=$&window
  if pair_at < worst_pair
    let worst_pair = pair_at
  end
  let pair_at = -1
  meas tran pair_at find h when v(tp7)=v(tn7) fall=1 from=$&window
  if pair_at < worst_pair
    let worst_pair = pair_at
  end
  let h = abs(@m.xprobe_inp16.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_inp16.msky130_fd_pr__nfet_01v8[vdsat])
  let pair_at = -1
  meas tran pair_at find h when v(tp15)=v(tn15) rise=1 from=$&window
  if pair_at < worst_pair
    let worst_pair = pair_at
  end
  let pair_at = -1
  meas tran pair_at find h when v(tp15)=v(tn15) fall=1 from=$&window
  if pair_at < worst_pair
    let worst_pair = pair_at
  end
  let h = abs(@m.xprobe_inn16.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe_inn16.msky130_fd_pr__nfet_01v8[vdsat])
  let pair_at = -1
  meas tran pair_at find h when v(tp15)=v(tn15) rise=1 from=$&window
  if pair_at < worst_pair
    let worst_pair = pair_at
  end
  let pair_at = -1
  meas tran pair_at find h when v(tp15)=v(tn15) fall=1 from=$&window
  if pair_at < worst_pair
    let worst_pair = pair_at
  end

  if state = 0
    let vctrl_park = v(vctrl)[length(v(vctrl)) - 1]
    meas tran vctrl_early find v(vctrl) at=$&t_early
    let span_park = 0
    if b1 > a1
      let span_park = b1 - a1
    end
    let park_tail = worst_tail
    let park_pair = worst_pair
    let park_replica_tail = worst_replica_tail
    let park_replica_pair = worst_replica_pair
    let park_ota = worst_ota
    let park_sink = worst_sink
    let park_source = worst_source
  else
    let span_lock = b1 - a1
    let lock_tail = worst_tail
    let lock_pair = worst_pair
    let lock_replica_tail = worst_replica_tail
    let lock_replica_pair = worst_replica_pair
    let lock_ota = worst_ota
    let lock_sink = worst_sink
    let lock_source = worst_source
  end
  let state = state + 1
end

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
if park_tail < park_worst
  let park_worst = park_tail
end
if park_pair < park_worst
  let park_worst = park_pair
end
if park_replica_tail < park_worst
  let park_worst = park_replica_tail
end
if park_replica_pair < park_worst
  let park_worst = park_replica_pair
end
if park_ota < park_worst
  let park_worst = park_ota
end
if park_sink < park_worst
  let park_worst = park_sink
end
if park_source < park_worst
  let park_worst = park_source
end
if lock_tail < lock_worst
  let lock_worst = lock_tail
end
if lock_pair < lock_worst
  let lock_worst = lock_pair
end
if lock_replica_tail < lock_worst
  let lock_worst = lock_replica_tail
end
if lock_replica_pair < lock_worst
  let lock_worst = lock_replica_pair
end
if lock_ota < lock_worst
  let lock_worst = lock_ota
end
if lock_sink < lock_worst
  let lock_worst = lock_sink
end
if lock_source < lock_worst
  let lock_worst = lock_source
end
* The replica's pair device copies a cell's fully switched on device, which
* sits in triode by design, so the stack figure leaves it out.
let stack_worst = park_tail
if park_pair < stack_worst
  let stack_worst = park_pair
end
if park_replica_tail < stack_worst
  let stack_worst = park_replica_tail
end
if park_ota < stack_worst
  let stack_worst = park_ota
end
if park_sink < stack_worst
  let stack_worst = park_sink
end
if park_source < stack_worst
  let stack_worst = park_source
end
if lock_tail < stack_worst
  let stack_worst = lock_tail
end
if lock_pair < stack_worst
  let stack_worst = lock_pair
end
if lock_replica_tail < stack_worst
  let stack_worst = lock_replica_tail
end
if lock_ota < stack_worst
  let stack_worst = lock_ota
end
if lock_sink < stack_worst
  let stack_worst = lock_sink
end
if lock_source < stack_worst
  let stack_worst = lock_source
end
let stack_headroom_mv = stack_worst * 1000
echo "stack_headroom_mv = $&stack_headroom_mv"
let headroom_park_mv = park_worst * 1000
let headroom_lock_mv = lock_worst * 1000
let headroom_mv = headroom_park_mv
if lock_worst < park_worst
  let headroom_mv = headroom_lock_mv
end
let span_park_ns = span_park * 1e9
let span_lock_ns = span_lock * 1e9
let park_drift_mv = (vctrl_park - vctrl_early) * 1000
echo "vctrl_park_v = $&vctrl_park"
echo "vctrl_lock_v = $&vctrl_lock"
echo "park_drift_mv = $&park_drift_mv"
* a parked line too slow for the window prints no span
if span_park > 0
  echo "span_park_ns = $&span_park_ns"
end
echo "span_lock_ns = $&span_lock_ns"
let park_tail_mv = park_tail * 1000
echo "park_tail_mv = $&park_tail_mv"
let park_pair_mv = park_pair * 1000
echo "park_pair_mv = $&park_pair_mv"
let park_replica_tail_mv = park_replica_tail * 1000
echo "park_replica_tail_mv = $&park_replica_tail_mv"
let park_replica_pair_mv = park_replica_pair * 1000
echo "park_replica_pair_mv = $&park_replica_pair_mv"
let park_ota_mv = park_ota * 1000
echo "park_ota_mv = $&park_ota_mv"
let park_sink_mv = park_sink * 1000
echo "park_sink_mv = $&park_sink_mv"
let park_source_mv = park_source * 1000
echo "park_source_mv = $&park_source_mv"
let lock_tail_mv = lock_tail * 1000
echo "lock_tail_mv = $&lock_tail_mv"
let lock_pair_mv = lock_pair * 1000
echo "lock_pair_mv = $&lock_pair_mv"
let lock_replica_tail_mv = lock_replica_tail * 1000
echo "lock_replica_tail_mv = $&lock_replica_tail_mv"
let lock_replica_pair_mv = lock_replica_pair * 1000
echo "lock_replica_pair_mv = $&lock_replica_pair_mv"
let lock_ota_mv = lock_ota * 1000
echo "lock_ota_mv = $&lock_ota_mv"
let lock_sink_mv = lock_sink * 1000
echo "lock_sink_mv = $&lock_sink_mv"
let lock_source_mv = lock_source * 1000
echo "lock_source_mv = $&lock_source_mv"
echo "headroom_park_mv = $&headroom_park_mv"
echo "headroom_lock_mv = $&headroom_lock_mv"
echo "headroom_mv = $&headroom_mv"
.endc
.end
