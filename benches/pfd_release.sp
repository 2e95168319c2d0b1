* pfd_release.sp   PFD start pairing over FB lead and release phase

* ---------------------------------------------------------------------------
* supply, REF and FB of a parked line, RST release swept
* ---------------------------------------------------------------------------
* FB rises at 1 ns + 4 ns k and REF follows each FB edge by lead. RST falls
* ahead of the FB edge at 5 ns, which must pair with the REF edge after it.
.param lead=1n release=4n
vdd    vdd 0 {vdd}
vfb    fb_src  0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vref   ref_src 0 pulse(0 {vdd} {1n+lead} 100p 100p 1.9n 4n)
rref   ref_src ref 50
rfb    fb_src  fb  50
vrst   rst_src 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rrst   rst_src rst 50

* ---------------------------------------------------------------------------
* PFD loaded by the charge pump
* ---------------------------------------------------------------------------
xpfd   ref fb rst up dn vdd 0 pfd
xcp    up dn rst vctrl vpark vbn vdd 0 charge_pump
vbn    vbn   0 0.62
vpark  vpark 0 0.8
.ic v(vctrl)=0.9

.options klu
.save v(up) v(dn) v(fb) v(vdd)

.control
let period = 4e-9
let fb_edge = 5e-9

* Release ahead of the FB edge, over one period. Releases within 0.2 ns of
* an FB edge are left out: there the UP flip-flop's master is released as
* it closes and can resolve late (1.3 ns at ss_cold), so no gate can pair
* it. The IP releases on REF, over a nanosecond from any FB edge at park.
compose ahead_of_fb values 0.3e-9 0.6e-9 1e-9 1.6e-9 2.4e-9 3.2e-9 3.8e-9

* parked range, then short leads at two release phases for the least lead
compose leads start=0.4e-9 stop=2e-9 step=0.4e-9
compose short_leads start=0.1e-9 stop=0.375e-9 step=0.025e-9
compose short_ahead values 0.4e-9 2.4e-9

let phases = length(ahead_of_fb)
let swept = length(leads) * phases
let total = swept + length(short_leads) * length(short_ahead)

let wrong = 0
let runs = 0
let pulse_min = 1
let pulse_max = 0
let short_failed = 0

* ---------------------------------------------------------------- runs
let pass = 0
while pass < total
  if pass < swept
    let lead_now = leads[floor(pass / phases)]
    let ahead = ahead_of_fb[pass - phases * floor(pass / phases)]
  else
    let k = pass - swept
    let count = length(short_ahead)
    let lead_now = short_leads[floor(k / count)]
    let ahead = short_ahead[k - count * floor(k / count)]
  end
  let start = fb_edge - ahead
  alterparam lead = $&lead_now
  alterparam release = $&start
  reset
  tran 10p 12.5n uic
  let mid = v(vdd)[0] / 2
  let fb_from = fb_edge - 0.1e-9

  * A missing edge leaves its sentinel, which fails the run.
  let fb_first = 0
  let up_first = 1
  let dn_first = 0
  let up_second = 1
  let dn_second = 0
  let dn_fall = 0
  meas tran fb_first  when v(fb)=$&mid rise=1 from=$&fb_from
  meas tran up_first  when v(up)=$&mid rise=1 from=$&start
  meas tran dn_first  when v(dn)=$&mid rise=1 from=$&start
  meas tran up_second when v(up)=$&mid rise=2 from=$&start
  meas tran dn_second when v(dn)=$&mid rise=2 from=$&start
  meas tran dn_fall   when v(dn)=$&mid fall=2 from=$&start

  * UP from the first FB edge
  let lag = up_first - fb_first
  let pair_ok = 1
  if lag <= 0 | lag > 1e-9
    let pair_ok = 0
  end

  * DN within lead + 0.5 ns of each UP, and on consecutive REF edges
  let window = lead_now + 0.5e-9
  let first = dn_first - up_first
  let second = dn_second - up_second
  let step = dn_second - dn_first
  if first <= 0 | first > window
    let pair_ok = 0
  end
  if second <= 0 | second > window
    let pair_ok = 0
  end
  if step < period - 0.5e-9 | step > period + 0.5e-9
    let pair_ok = 0
  end

  if pass < swept
    let runs = runs + 1
    if pair_ok = 0
      let wrong = wrong + 1
      let lead_ns = lead_now * 1e9
      let ahead_ns = ahead * 1e9
      echo "wrong pairing, lead $&lead_ns ns, release $&ahead_ns ns ahead of FB"
    end

    * DN is the later output, so its second pulse is the reset pulse.
    let width = dn_fall - dn_second
    if width < pulse_min
      let pulse_min = width
    end
    if width > pulse_max
      let pulse_max = width
    end
  else
    if pair_ok = 0 & lead_now > short_failed
      let short_failed = lead_now
    end
  end
  let pass = pass + 1
end

* ------------------------------------------------------------- figures
* The least lead is one step above the longest short lead that failed.
let least_lead_ns = short_leads[0] * 1e9
if short_failed > 0
  let least_lead_ns = (short_failed + 0.025e-9) * 1e9
end
let reset_pulse_min_ps = pulse_min * 1e12
let reset_pulse_max_ps = pulse_max * 1e12
echo "wrong_pairings = $&wrong"
echo "release_runs = $&runs"
echo "least_lead_ns = $&least_lead_ns"
echo "reset_pulse_min_ps = $&reset_pulse_min_ps"
echo "reset_pulse_max_ps = $&reset_pulse_max_ps"
.endc
.end
