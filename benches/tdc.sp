* tdc.sp   whole TDC: reset, park, lock and eight intervals

* ---------------------------------------------------------------------------
* supply, reference and reset
* ---------------------------------------------------------------------------
vdd     vdd 0 {vdd}
vref    ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref    ref_src ref 50

* RST is held for 200 ns. The line runs within 7 ns of the operating point at
* every corner, and RSTI can only fall 32 REF cycles after PARKED, which the
* power_up bench places at 50 to 63 ns, so a shorter RST adds its shortfall to
* the lock time.
vrst    rst_src 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rrst    rst_src rst 50

* ---------------------------------------------------------------------------
* intervals
* ---------------------------------------------------------------------------
* REF source edge n rises at edge(n). An event at edge(n) + lead reaches the
* sampler clocks as tap 0 rises, so phase p after it lands in code p / 250 ps.
* Interval k starts on edge 73 + 10 k; START and STOP stay high for 36 ns.
.func edge(n) {1n + 4n*n}
.param lead = 307p
.param hold = 36n

*        start edge       start phase       stop edge         stop phase    codes   T (ns)
.param s1 = {edge(73)  + lead +   20p}   p1 = {edge(75)  + lead + 3980p}    $ 0 15   11.960
.param s2 = {edge(83)  + lead + 3980p}   p2 = {edge(87)  + lead +   20p}    $ 15 0   12.040
.param s3 = {edge(93)  + lead + 2000p}   p3 = {edge(98)  + lead + 2010p}    $ 8 8    20.010
.param s4 = {edge(103) + lead +  625p}   p4 = {edge(106) + lead + 2625p}    $ 2 10   14.000
.param s5 = {edge(113) + lead +  875p}   p5 = {edge(119) + lead + 2875p}    $ 3 11   26.000
.param s6 = {edge(123) + lead + 3875p}   p6 = {edge(130) + lead + 1000p}    $ 15 4   25.125
.param s7 = {edge(133) + lead + 1990p}   p7 = {edge(136) + lead + 3875p}    $ 7 15   13.885
.param s8 = {edge(143) + lead +  100p}   p8 = {edge(149) + lead + 2600p}    $ 0 10   26.500

vstart  start_src 0 pwl(0 0
+ {s1} 0 {s1+100p} {vdd} {s1+hold} {vdd} {s1+hold+100p} 0
+ {s2} 0 {s2+100p} {vdd} {s2+hold} {vdd} {s2+hold+100p} 0
+ {s3} 0 {s3+100p} {vdd} {s3+hold} {vdd} {s3+hold+100p} 0
+ {s4} 0 {s4+100p} {vdd} {s4+hold} {vdd} {s4+hold+100p} 0
+ {s5} 0 {s5+100p} {vdd} {s5+hold} {vdd} {s5+hold+100p} 0
+ {s6} 0 {s6+100p} {vdd} {s6+hold} {vdd} {s6+hold+100p} 0
+ {s7} 0 {s7+100p} {vdd} {s7+hold} {vdd} {s7+hold+100p} 0
+ {s8} 0 {s8+100p} {vdd} {s8+hold} {vdd} {s8+hold+100p} 0)
vstop   stop_src 0 pwl(0 0
+ {p1} 0 {p1+100p} {vdd} {s1+hold} {vdd} {s1+hold+100p} 0
+ {p2} 0 {p2+100p} {vdd} {s2+hold} {vdd} {s2+hold+100p} 0
+ {p3} 0 {p3+100p} {vdd} {s3+hold} {vdd} {s3+hold+100p} 0
+ {p4} 0 {p4+100p} {vdd} {s4+hold} {vdd} {s4+hold+100p} 0
+ {p5} 0 {p5+100p} {vdd} {s5+hold} {vdd} {s5+hold+100p} 0
+ {p6} 0 {p6+100p} {vdd} {s6+hold} {vdd} {s6+hold+100p} 0
+ {p7} 0 {p7+100p} {vdd} {s7+hold} {vdd} {s7+hold+100p} 0
+ {p8} 0 {p8+100p} {vdd} {s8+hold} {vdd} {s8+hold+100p} 0)
rstart  start_src start 50
rstop   stop_src stop 50

* ---------------------------------------------------------------------------
* IP
* ---------------------------------------------------------------------------
xdut    vdd 0 ref start stop rst rsti clk_ref
+ start_capture start_strobe stop_capture stop_strobe
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15
+ pw0 pw1 pw2 pw3 pw4 pw5 pw6 pw7 pw8 pw9 pw10 pw11 pw12 pw13 pw14 pw15
+ luatapline
.include $ROOT/spice/luatapline.spice
.include $ROOT/spice/delay_line.spice
.include $ROOT/spice/sampler_array.spice

* ---------------------------------------------------------------------------
* logic by co-simulation, bit 37 of the input vector first
* ---------------------------------------------------------------------------
* The routed clock net is inside the IP, ahead of this bridge, which draws no
* current.
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
aword   [pw15 pw14 pw13 pw12 pw11 pw10 pw9 pw8 pw7 pw6 pw5 pw4 pw3 pw2 pw1 pw0
+        sw15 sw14 sw13 sw12 sw11 sw10 sw9 sw8 sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+        stop_strobe stop_capture start_strobe start_capture rsti clk_ref]
+       [dpw15 dpw14 dpw13 dpw12 dpw11 dpw10 dpw9 dpw8 dpw7 dpw6 dpw5 dpw4 dpw3 dpw2 dpw1 dpw0
+        dsw15 dsw14 dsw13 dsw12 dsw11 dsw10 dsw9 dsw8 dsw7 dsw6 dsw5 dsw4 dsw3 dsw2 dsw1 dsw0
+        dpstb dpcap dsstb dscap drst dclk] bridge_in

.model tdc_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tdc_cosim.vvp"]
alogic  [dpw15 dpw14 dpw13 dpw12 dpw11 dpw10 dpw9 dpw8 dpw7 dpw6 dpw5 dpw4 dpw3 dpw2 dpw1 dpw0
+        dsw15 dsw14 dsw13 dsw12 dsw11 dsw10 dsw9 dsw8 dsw7 dsw6 dsw5 dsw4 dsw3 dsw2 dsw1 dsw0
+        dpstb dpcap dsstb dscap drst dclk]
+       [dpc3 dpc2 dpc1 dpc0 dsc3 dsc2 dsc1 dsc0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid
+        di11 di10 di9 di8 di7 di6 di5 di4 di3 di2 di1 di0] tdc_logic_cosim

.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
aout    [dvalid di11 di10 di9 di8 di7 di6 di5 di4 di3 di2 di1 di0]
+       [valid i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0] bridge_out

* KLU, as this deck runs no noise analysis
.options klu

.control
save vdd rst ref start stop i(vdd) valid i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11
+ clk_ref xdut.fb_dummy xdut.clk_pfd xdut.fb_pfd xdut.tp0 xdut.tn0 xdut.tp16 xdut.tn16 xdut.vctrl
+ xdut.xstart.clk xdut.xstop.clk start_capture stop_capture
tran 20p 620n

let tap0  = v(xdut.tp0) - v(xdut.tn0)
let tap16 = v(xdut.tp16) - v(xdut.tn16)
let idd = i(vdd)
let interval0 = v(i0)
let interval1 = v(i1)
let interval2 = v(i2)
let interval3 = v(i3)
let interval4 = v(i4)
let interval5 = v(i5)
let interval6 = v(i6)
let interval7 = v(i7)
let interval8 = v(i8)
let interval9 = v(i9)
let interval10 = v(i10)
let interval11 = v(i11)
let ref_out = v(clk_ref)
let fb_out = v(xdut.fb_dummy)
let ref_pfd = v(xdut.clk_pfd)
let fb_pfd = v(xdut.fb_pfd)
let vctrl = v(xdut.vctrl)
let start_clock = v(xdut.xstart.clk)
let stop_clock = v(xdut.xstop.clk)
let capture_start = v(start_capture)
let capture_stop = v(stop_capture)
set wr_singlescale
set wr_vecnames
wrdata tdc.dat vdd rst ref start stop idd valid tap0 tap16 ref_out fb_out ref_pfd fb_pfd vctrl
+ start_clock stop_clock capture_start capture_stop
+ interval0 interval1 interval2 interval3 interval4 interval5 interval6 interval7
+ interval8 interval9 interval10 interval11
.endc
.end
