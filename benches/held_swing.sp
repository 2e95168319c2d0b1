* held_swing.sp   open-loop line, swing held, against a supply step

* ---------------------------------------------------------------------------
* supply with a 50 mV step, swing held at its lock value
* ---------------------------------------------------------------------------
* V_CTRL is tied to VDD less the corner's lock swing, so the step leaves the
* swing and the replica's tail current where they were. Any move of the span
* is then the cells' own supply sensitivity, with the loop out of the way.
.param step_at = 40n
vdd    vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at+200p} {vdd+0.05})
.include $ROOT/benches/lock_estimate.spice
bctrl  vctrl 0 v = v(vdd) - {vdd} + vctrl_estimate({vdd}, temper)
xbias  vctrl vbn vbn vbp vdd 0 replica_bias

vref   ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref   ref_src ref 50
xin    ref refp refn vdd 0 input_buffer

* ---------------------------------------------------------------------------
* loaded line: converters and idle samplers as in the IP
* ---------------------------------------------------------------------------
xline  refp refn
+ tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ vbp vbn vdd 0 delay_line
.include $ROOT/spice/delay_line.spice

xref   tp0 tn0 clk_pfd clk_ref vbn vdd 0 diff2cmos
xfb    tp16 tn16 fb_pfd fb_dummy vbn vdd 0 diff2cmos
cref   clk_pfd  0 3f
cfb    fb_pfd   0 3f
cclk   clk_ref  0 36f
cdum   fb_dummy 0 36f
xconv1  tp1 tn1 vbn vdd 0 converter_load
xconv2  tp2 tn2 vbn vdd 0 converter_load
xconv3  tp3 tn3 vbn vdd 0 converter_load
xconv4  tp4 tn4 vbn vdd 0 converter_load
xconv5  tp5 tn5 vbn vdd 0 converter_load
xconv6  tp6 tn6 vbn vdd 0 converter_load
xconv7  tp7 tn7 vbn vdd 0 converter_load
xconv8  tp8 tn8 vbn vdd 0 converter_load
xconv9  tp9 tn9 vbn vdd 0 converter_load
xconv10 tp10 tn10 vbn vdd 0 converter_load
xconv11 tp11 tn11 vbn vdd 0 converter_load
xconv12 tp12 tn12 vbn vdd 0 converter_load
xconv13 tp13 tn13 vbn vdd 0 converter_load
xconv14 tp14 tn14 vbn vdd 0 converter_load
xconv15 tp15 tn15 vbn vdd 0 converter_load

vstart start_src 0 0
rstart start_src start 50
xstart start
+ tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15
+ start_capture start_strobe vdd 0 sampler_array
xstop  start
+ tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ pw0 pw1 pw2 pw3 pw4 pw5 pw6 pw7 pw8 pw9 pw10 pw11 pw12 pw13 pw14 pw15
+ stop_capture stop_strobe vdd 0 sampler_array
.include $ROOT/spice/sampler_array_idle.spice
xdum0a tp0 tn0 vdd 0 sampler_input
xdum0b tp0 tn0 vdd 0 sampler_input

* ---------------------------------------------------------------------------
* bare line: each tap loaded by the next cell alone
* ---------------------------------------------------------------------------
xbare  refp refn
+ bp0 bn0 bp1 bn1 bp2 bn2 bp3 bn3 bp4 bn4 bp5 bn5 bp6 bn6 bp7 bn7 bp8 bn8
+ bp9 bn9 bp10 bn10 bp11 bn11 bp12 bn12 bp13 bn13 bp14 bn14 bp15 bn15 bp16 bn16
+ vbp vbn vdd 0 delay_line

* KLU, as this deck runs no noise analysis
.options klu

.control
save tp0 tn0 tp16 tn16 bp0 bn0 bp16 bn16
tran 10p 80n
let loaded0 = v(tp0) - v(tn0)
let loaded16 = v(tp16) - v(tn16)
let bare0 = v(bp0) - v(bn0)
let bare16 = v(bp16) - v(bn16)

* spans of the fourth to eighth REF edge before the step and after it
let k = 0
let before_loaded = 0
let after_loaded = 0
let before_bare = 0
let after_bare = 0
while k < 5
  let n = k + 4
  meas tran a when loaded0=0 rise=$&n
  meas tran b when loaded16=0 rise=$&n
  let before_loaded = before_loaded + (b - a) / 5
  meas tran a when bare0=0 rise=$&n
  meas tran b when bare16=0 rise=$&n
  let before_bare = before_bare + (b - a) / 5
  let n = k + 14
  meas tran a when loaded0=0 rise=$&n
  meas tran b when loaded16=0 rise=$&n
  let after_loaded = after_loaded + (b - a) / 5
  meas tran a when bare0=0 rise=$&n
  meas tran b when bare16=0 rise=$&n
  let after_bare = after_bare + (b - a) / 5
  let k = k + 1
end

let span_ns = before_loaded * 1e9
let loaded_shift_ps = (after_loaded - before_loaded) * 1e12
let bare_shift_ps = (after_bare - before_bare) * 1e12
let loaded_shift_pct = (after_loaded / before_loaded - 1) * 100
let bare_shift_pct = (after_bare / before_bare - 1) * 100
echo "span_ns = $&span_ns"
echo "loaded_shift_ps = $&loaded_shift_ps"
echo "bare_shift_ps = $&bare_shift_ps"
echo "loaded_shift_pct = $&loaded_shift_pct"
echo "bare_shift_pct = $&bare_shift_pct"
.endc
.end
