* tap_loading.sp   tap span moved by a clocked sampler array
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supply, reference and bias
* ---------------------------------------------------------------------------
* V_CTRL is held by a source near the lock point (0.97 V at tt), so the span
* move shows the load alone, with no loop to take it out.
vdd    vdd  0  {vdd}
.include $ROOT/benches/lock_estimate.spice
bctrl  vctrl 0 v = vctrl_estimate({vdd}, temper)
xbias  vctrl vbn vbn vbp vdd 0 replica_bias

vrefp  refp_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vrefn  refn_src 0 pulse({vdd} 0 1n 100p 100p 1.9n 4n)
rrefp  refp_src refp 50
rrefn  refn_src refn 50

* START rises while the sixth REF edge is in the line and is held; STOP idles.
vstart start_src 0 pwl(0 0 22n 0 22.1n {vdd})
rstart start_src start 50
vstop  stop_src 0 0
rstop  stop_src stop 50

* ---------------------------------------------------------------------------
* line
* ---------------------------------------------------------------------------
xline  refp refn
+ tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ vbp vbn vdd 0 delay_line
.include $ROOT/spice/delay_line.spice

* ---------------------------------------------------------------------------
* tap loads
* ---------------------------------------------------------------------------
* Taps 1 to 16 carry one sampler of each array and one converter input: a
* biased copy on taps 1 to 15, the real converter on tap 16. Tap 0 gets its
* converter and two unclocked samplers.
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
.include $ROOT/spice/sampler_array.spice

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
xdum0a 0 tp0 tn0 dq0a dqb0a vdd 0 sampler
xdum0b 0 tp0 tn0 dq0b dqb0b vdd 0 sampler

* logic inputs
cscap  start_capture 0 2f
csstr  start_strobe  0 2f
cpcap  stop_capture  0 2f
cpstr  stop_strobe   0 2f

* KLU, as this deck runs no noise analysis
.options klu

.control
save vdd tp0 tn0 tp16 tn16 start
* 10 ps steps keep every tap edge within 0.4 ps of a 1 ps run at reltol 1e-5
tran 10p 30n
let d0 = v(tp0) - v(tn0)
let d16 = v(tp16) - v(tn16)

* spans of REF edges 4 and 5 (idle), 6 (START pulse) and 7 (after)
meas tran a4 when d0=0 rise=4
meas tran b4 when d16=0 rise=4
meas tran a5 when d0=0 rise=5
meas tran b5 when d16=0 rise=5
meas tran a6 when d0=0 rise=6
meas tran b6 when d16=0 rise=6
meas tran a7 when d0=0 rise=7
meas tran b7 when d16=0 rise=7

let span_idle_ns      = (b5 - a5)*1e9
let idle_move_ps      = ((b5 - a5) - (b4 - a4))*1e12
let span_event_ps     = ((b6 - a6) - (b5 - a5))*1e12
let span_move_ps      = abs((b7 - a7) - (b5 - a5))*1e12
echo "span_idle_ns = $&span_idle_ns"
echo "idle_move_ps = $&idle_move_ps"
echo "span_event_ps = $&span_event_ps"
echo "span_move_ps = $&span_move_ps"
.endc
.end
