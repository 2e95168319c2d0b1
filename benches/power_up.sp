* power_up.sp   power-up with a short reset, park release and lock

* ---------------------------------------------------------------------------
* supply ramp, reference and reset
* ---------------------------------------------------------------------------
* VDD ramps from 0 V in 10 ns with REF already running, and RST is high for
* the first 20 ns only, so RSTI's release waits on the park detector.
vdd     vdd 0 pwl(0 0 10n {vdd})
vref    ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref    ref_src ref 50
vrst    rst_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rrst    rst_src rst 50

* events idle
vstart  start_src 0 0
vstop   stop_src 0 0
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
* START and STOP stay low, so the arrays are their idle input stages
.include $ROOT/spice/sampler_array_idle.spice

* logic inputs
crsti   rsti          0 2f
cscap   start_capture 0 2f
csstr   start_strobe  0 2f
cpcap   stop_capture  0 2f
cpstr   stop_strobe   0 2f

.options klu

* ---------------------------------------------------------------------------
* run to RSTI's release, then 160 ns to lock
* ---------------------------------------------------------------------------
* The run stops at a fixed time after the release, since the park detector
* sets when the release comes. A run that never releases ends at 1 us and
* its measurement fails.
.control
save v(vdd) v(rsti) v(xdut.parked) v(xdut.vctrl) v(xdut.vpark) v(xdut.vbn)
save v(xdut.tp0) v(xdut.tn0) v(xdut.tp4) v(xdut.tn4) v(xdut.tp8) v(xdut.tn8)
save v(xdut.tp12) v(xdut.tn12) v(xdut.tp16) v(xdut.tn16)

stop when time > 30n
tran 50p 1u uic
let mid = v(vdd)[length(time) - 1] / 2
delete all
stop when v(rsti) < $&mid
resume
let release = time[length(time) - 1]
delete all
let stop_at = release + 160n
stop when time > $&stop_at
resume

let rsti_v = v(rsti)
let parked = v(xdut.parked)
let vctrl = v(xdut.vctrl)
let vpark = v(xdut.vpark)
let vbn = v(xdut.vbn)
let tap0 = v(xdut.tp0) - v(xdut.tn0)
let tap4 = v(xdut.tp4) - v(xdut.tn4)
let tap8 = v(xdut.tp8) - v(xdut.tn8)
let tap12 = v(xdut.tp12) - v(xdut.tn12)
let tap16 = v(xdut.tp16) - v(xdut.tn16)
set wr_singlescale
set wr_vecnames
wrdata power_up.dat vdd rsti_v parked vctrl vpark vbn tap0 tap4 tap8 tap12 tap16
.endc
.end
