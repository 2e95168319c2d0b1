* supply_step.sp   last-tap shift for a 50 mV supply step
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supply, reference and controls
* ---------------------------------------------------------------------------
* VDD steps up by 50 mV at step_at and back down 20 cycles later, each edge
* 200 ps long. Tap 16 settles within about 1 ps of its new delay 70 ns
* after either step, and the run ends 80 ns after the second.
.param step_at = 100n
.param hold = 80n
vdd     vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at+200e-12} {vdd+0.05}
+                {step_at+hold} {vdd+0.05} {step_at+hold+200e-12} {vdd})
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
* parking for 32 cycles. V_CTRL starts 10 mV short of an estimate of each
* corner's lock. The estimate alone lands up to 5 mV past the lock at tt,
* ss_hot and ss_cold, where the loop first swings the line 0.8 to 1.5 ns long
* and then rings for about 100 ns. From 6 to 14 mV short, FB edge k pairs with
* REF edge k+1 and the span settles within 1 ps in about 55 ns.
.param vctrl_start = 0.9

* lock estimate, on a node of its own
.include $ROOT/benches/lock_estimate.spice
bguess lock_estimate 0 v = vctrl_estimate({vdd}, temper)

.csparam step_time = {step_at}
.ic v(xdut.vctrl)={vctrl_start}
.ic v(rsti)=0 v(xdut.xstretch.rq)=0 v(xdut.xstretch.h1)=0 v(xdut.xstretch.hold)=0
.ic v(xdut.xpfd.gate)=0 v(xdut.xpfd.gateb)={vdd} v(xdut.xpfd.qu)=0 v(xdut.xpfd.qd)=0

* ---------------------------------------------------------------------------
* run
* ---------------------------------------------------------------------------
* KLU, as this deck runs no noise analysis
.options klu

* A 20 ps maximum step keeps the shift within 0.4 ps of a run at reltol 1e-5
* and 1 ps steps, though tap 16 itself moves by 1.6 ps. At 30 ps the shift
* moves by 2.6 ps.
.control
op
let start = v(lock_estimate) - 0.010
alterparam vctrl_start = $&start
reset
echo "vctrl_start_v = $&start"

save vdd ref_src xdut.tp0 xdut.tn0 xdut.tp16 xdut.tn16 xdut.vctrl xdut.vbn
tran 20p 260n 0 20p
rusage time

let ref = v(ref_src)
let tap0  = v(xdut.tp0)  - v(xdut.tn0)
let tap16 = v(xdut.tp16) - v(xdut.tn16)
let vctrl = v(xdut.vctrl)
let vbn = v(xdut.vbn)
let step_at = 0*time + step_time
set wr_singlescale
set wr_vecnames
wrdata supply_step.dat vdd ref tap0 tap16 vctrl vbn step_at
.endc
.end
