* line_inl.sp   tap INL and DNL of the locked line
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supply, reference and controls
* ---------------------------------------------------------------------------
vdd     vdd 0 {vdd}
vref    ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref    ref_src ref 50
vrst    rst_src 0 0
rrst    rst_src rst 50
vstart  start_src 0 0
rstart  start_src start 50
vstop   stop_src 0 0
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
* START and STOP stay low, so the arrays are their idle input stages
.include $ROOT/spice/sampler_array_idle.spice

* ---------------------------------------------------------------------------
* logic pins
* ---------------------------------------------------------------------------
* The logic is left out, so its inputs become small capacitors. CLK_REF
* carries its routed net inside the IP.
crsti   rsti          0 2f
cclk    clk_ref       0 2f
cscap   start_capture 0 2f
csstr   start_strobe  0 2f
cpcap   stop_capture  0 2f
cpstr   stop_strobe   0 2f
csw0  sw0  0 2f
csw1  sw1  0 2f
csw2  sw2  0 2f
csw3  sw3  0 2f
csw4  sw4  0 2f
csw5  sw5  0 2f
csw6  sw6  0 2f
csw7  sw7  0 2f
csw8  sw8  0 2f
csw9  sw9  0 2f
csw10 sw10 0 2f
csw11 sw11 0 2f
csw12 sw12 0 2f
csw13 sw13 0 2f
csw14 sw14 0 2f
csw15 sw15 0 2f
cpw0  pw0  0 2f
cpw1  pw1  0 2f
cpw2  pw2  0 2f
cpw3  pw3  0 2f
cpw4  pw4  0 2f
cpw5  pw5  0 2f
cpw6  pw6  0 2f
cpw7  pw7  0 2f
cpw8  pw8  0 2f
cpw9  pw9  0 2f
cpw10 pw10 0 2f
cpw11 pw11 0 2f
cpw12 pw12 0 2f
cpw13 pw13 0 2f
cpw14 pw14 0 2f
cpw15 pw15 0 2f

* ---------------------------------------------------------------------------
* start state
* ---------------------------------------------------------------------------
* RST is low throughout. The reset stretcher starts released (both release
* flip-flops clear) and the PFD as a reset leaves it (start gate shut, both
* flip-flops clear), so the loop runs from the first REF edge instead of
* parking for 32 cycles. V_CTRL starts at 0.935 V, a span of about 3.4 ns at
* tt. That is short of every sample's lock (the 20 samples at tt lock between
* 0.946 and 0.967 V), and FB leads REF by enough for the start gate to open in
* time, so FB edge k pairs with REF edge k+1. The slowest sample settles
* within 40 ps of its span in about 30 ns.
.param vctrl_start = 0.935
.ic v(xdut.vctrl)={vctrl_start}
.ic v(rsti)=0 v(xdut.xstretch.rq)=0 v(xdut.xstretch.h1)=0 v(xdut.xstretch.hold)=0
.ic v(xdut.xpfd.gate)=0 v(xdut.xpfd.gateb)={vdd} v(xdut.xpfd.qu)=0 v(xdut.xpfd.qd)=0

* ---------------------------------------------------------------------------
* run
* ---------------------------------------------------------------------------
* KLU, as this deck runs no noise analysis
.options klu

* A 12.5 ps maximum step keeps every tap within 1 ps of a run at reltol 1e-5
* and 1 ps steps. Larger steps slow the cells, and no tolerance setting lets
* the step control catch it.
.control
save rsti xdut.vctrl
+ xdut.tp0 xdut.tn0 xdut.tp1 xdut.tn1 xdut.tp2 xdut.tn2 xdut.tp3 xdut.tn3
+ xdut.tp4 xdut.tn4 xdut.tp5 xdut.tn5 xdut.tp6 xdut.tn6 xdut.tp7 xdut.tn7
+ xdut.tp8 xdut.tn8 xdut.tp9 xdut.tn9 xdut.tp10 xdut.tn10 xdut.tp11 xdut.tn11
+ xdut.tp12 xdut.tn12 xdut.tp13 xdut.tn13 xdut.tp14 xdut.tn14 xdut.tp15 xdut.tn15
+ xdut.tp16 xdut.tn16
tran 12.5p 67n 0 12.5p
rusage time

let tap0  = v(xdut.tp0)  - v(xdut.tn0)
let tap1  = v(xdut.tp1)  - v(xdut.tn1)
let tap2  = v(xdut.tp2)  - v(xdut.tn2)
let tap3  = v(xdut.tp3)  - v(xdut.tn3)
let tap4  = v(xdut.tp4)  - v(xdut.tn4)
let tap5  = v(xdut.tp5)  - v(xdut.tn5)
let tap6  = v(xdut.tp6)  - v(xdut.tn6)
let tap7  = v(xdut.tp7)  - v(xdut.tn7)
let tap8  = v(xdut.tp8)  - v(xdut.tn8)
let tap9  = v(xdut.tp9)  - v(xdut.tn9)
let tap10 = v(xdut.tp10) - v(xdut.tn10)
let tap11 = v(xdut.tp11) - v(xdut.tn11)
let tap12 = v(xdut.tp12) - v(xdut.tn12)
let tap13 = v(xdut.tp13) - v(xdut.tn13)
let tap14 = v(xdut.tp14) - v(xdut.tn14)
let tap15 = v(xdut.tp15) - v(xdut.tn15)
let tap16 = v(xdut.tp16) - v(xdut.tn16)
let reset = v(rsti)
let vctrl = v(xdut.vctrl)
let measure_from = 0*time + 44n
set wr_singlescale
set wr_vecnames
wrdata line_inl.dat tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 reset vctrl measure_from
.endc
.end
