* rst_pulse.sp   relock after a short reset pulse from lock

* ---------------------------------------------------------------------------
* supply, reference and reset
* ---------------------------------------------------------------------------
.param vctrl_set=0.9 pulse_at=40n
vdd     vdd 0 {vdd}
vref    ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref    ref_src ref 50
vrst    rst_src 0 pwl(0 0 {pulse_at} 0 {pulse_at+100p} {vdd} {pulse_at+3n} {vdd} {pulse_at+3.1n} 0)
rrst    rst_src rst 50

* events idle
vstart  start_src 0 0
vstop   stop_src 0 0
rstart  start_src start 50
rstop   stop_src stop 50

* lock estimate, on a node of its own
.include $ROOT/benches/lock_estimate.spice
bguess  lock_estimate 0 v = vctrl_estimate(v(vdd), temper)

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

* The loop starts near lock on the short side with the reset stretch released.
* The PFD's start gate starts closed, as after a reset, so that it pairs FB
* edge k with REF edge k+1. Left to the operating point it may start open,
* pair REF edge k with FB edge k and pull the line to its shortest delay.
.ic v(xdut.vctrl)={vctrl_set} v(xdut.xstretch.rq)=0 v(xdut.xstretch.h1)=0
+ v(xdut.xpfd.gate)=0 v(xdut.xpfd.gateb)={vdd}

* logic inputs
cclk    clk_ref 0 5f
crsti   rsti 0 5f
cscap   start_capture 0 2f
csstr   start_strobe  0 2f
cpcap   stop_capture  0 2f
cpstr   stop_strobe   0 2f

* KLU, as this deck runs no noise analysis
.options klu

.control
* results, made before the first analysis so they outlast it
let estimate = 0
let vset = 0
let pulse_at = 40e-9
let release = 0
let t_stop = 350e-9
let edges = 0
let k = 0
let a = 0
let b = 0
let q4 = 0
let q8 = 0
let q12 = 0
let limit = 0
let valid = 0
let span = 0
let last_bad = 0
let good_after = 0
let sum = 0
let count = 0
let recent = 0
let span_max = 0
let span_before = 0
let span_park = 0
let rsti_fall = 0
let half = 0

* ---------------------------------------------------------------------------
* lock, reset pulse and relock
* ---------------------------------------------------------------------------
op
let estimate = v(lock_estimate)
let vset = estimate - 0.01
alterparam vctrl_set = $&vset
reset
save v(xdut.tp0) v(xdut.tn0) v(xdut.tp4) v(xdut.tn4) v(xdut.tp8) v(xdut.tn8)
save v(xdut.tp12) v(xdut.tn12) v(xdut.tp16) v(xdut.tn16) v(xdut.vctrl) v(rsti) v(vdd)
* RSTI fell 146 to 183 ns after the pulse and the line held one period by
* 270 ns at every corner, which leaves about 20 locked edges for the ten that
* the run needs.
tran 20p $&t_stop
let release = pulse_at + 3.1e-9
let last_bad = release - 4e-9

let d0 = v(xdut.tp0) - v(xdut.tn0)
let d4 = v(xdut.tp4) - v(xdut.tn4)
let d8 = v(xdut.tp8) - v(xdut.tn8)
let d12 = v(xdut.tp12) - v(xdut.tn12)
let d16 = v(xdut.tp16) - v(xdut.tn16)
let half = v(vdd)[0] / 2
let rsti_fall = 0
meas tran rsti_fall when v(rsti)=$&half fall=last

* span of each tap-16 edge
* The line swallows edges while the reset kick holds it slow, so tap 16's k-th
* crossing need not belong to REF edge k. Each edge is traced back instead, a
* quarter of the line at a time, to the last crossing less than one period
* earlier. That holds for any span under four periods.
let edges = floor((t_stop - 1e-9) / 4e-9)
let k = 1
while k <= edges
  let b = -1
  meas tran b when d16=0 rise=$&k
  if b < 0
    break
  end
  let valid = 1
  let limit = b - 3.99e-9
  let q12 = -1
  meas tran q12 when d12=0 rise=1 from=$&limit
  if q12 < limit | q12 > b
    let valid = 0
  end
  let limit = q12 - 3.99e-9
  let q8 = -1
  meas tran q8 when d8=0 rise=1 from=$&limit
  if q8 < limit | q8 > q12
    let valid = 0
  end
  let limit = q8 - 3.99e-9
  let q4 = -1
  meas tran q4 when d4=0 rise=1 from=$&limit
  if q4 < limit | q4 > q8
    let valid = 0
  end
  let limit = q4 - 3.99e-9
  let a = -1
  meas tran a when d0=0 rise=1 from=$&limit
  if a < limit | a > q4
    let valid = 0
  end

  * an edge that cannot be traced counts as a span of 10 ns
  let span = 10e-9
  if valid > 0
    let span = b - a
  end
  if b > pulse_at - 8e-9 & b < pulse_at
    let span_before = span
  end
  if b > rsti_fall - 8e-9 & b < rsti_fall
    let span_park = span
  end
  if b > release + 4e-9
    if span > span_max
      let span_max = span
    end
    let good_after = good_after + 1
    if abs(span - 4e-9) > 40e-12
      let last_bad = b
      let good_after = 0
    end
  end
  if b > t_stop - 42e-9
    let sum = sum + span
    let count = count + 1
  end
  let k = k + 1
end

* A relock that is not followed by ten good edges is not shown by this run.
if good_after < 10
  echo "Error: the line has not held one period for ten edges by the end of the run"
  let sum = 0
end

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
let relock_ns = (last_bad + 4e-9 - release) * 1e9
let relock_periods = sum / count / 4e-9
let span_before_ns = span_before * 1e9
let span_park_ns = span_park * 1e9
let span_max_ns = span_max * 1e9
let rsti_release_ns = (rsti_fall - release) * 1e9
let vctrl_end = v(xdut.vctrl)[length(v(xdut.vctrl)) - 1]
echo "span_before_ns = $&span_before_ns"
echo "span_park_ns = $&span_park_ns"
echo "rsti_release_ns = $&rsti_release_ns"
echo "span_max_ns = $&span_max_ns"
echo "vctrl_end_v = $&vctrl_end"
echo "relock_ns = $&relock_ns"
echo "relock_periods = $&relock_periods"
.endc
.end
