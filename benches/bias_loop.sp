* bias_loop.sp   replica bias loop gain at the park and lock levels

* ---------------------------------------------------------------------------
* supply, reference and reset
* ---------------------------------------------------------------------------
.param swing_set=0.8
vdd    vdd 0 {vdd}
vref   ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref   ref_src ref 50
xin    ref ref_buf refb_buf vdd 0 input_buffer
vrst   rst_src 0 {vdd}
rrst   rst_src rst 50

* pump held idle, as between PFD pulses
vup    up_src 0 0
vdn    dn_src 0 0
rup    up_src up 50
rdn    dn_src dn 50

* The line is held still, as only its operating point loads VBN
vrefp  refp_src 0 0
vrefn  refn_src 0 {vdd}
rrefp  refp_src refp 50
rrefn  refn_src refn 50

* ---------------------------------------------------------------------------
* park level
* ---------------------------------------------------------------------------
* RST is high, so the pump's switch ties its own loop capacitor to VPARK and
* the level settles there. The pump's mirror is part of VBN's load.
xpark  ref_buf refb_buf rst vpark vdd 0 park_bias
xcp    up dn rst vctrl_park vpark vbn vdd 0 charge_pump

* ---------------------------------------------------------------------------
* bias with the whole line as its VBN load
* ---------------------------------------------------------------------------
vctrl  vctrl 0 {vdd - swing_set}
xbias  vctrl vbn vbnr vbp vdd 0 replica_bias
xline  refp refn
+ tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ vbp vbn vdd 0 delay_line
.include $ROOT/spice/delay_line.spice
* tap loads, two sampler inputs, a converter input and wire (estimate)
ctp0 tp0 0 7f
ctn0 tn0 0 7f
ctp1 tp1 0 7f
ctn1 tn1 0 7f
ctp2 tp2 0 7f
ctn2 tn2 0 7f
ctp3 tp3 0 7f
ctn3 tn3 0 7f
ctp4 tp4 0 7f
ctn4 tn4 0 7f
ctp5 tp5 0 7f
ctn5 tn5 0 7f
ctp6 tp6 0 7f
ctn6 tn6 0 7f
ctp7 tp7 0 7f
ctn7 tn7 0 7f
ctp8 tp8 0 7f
ctn8 tn8 0 7f
ctp9 tp9 0 7f
ctn9 tn9 0 7f
ctp10 tp10 0 7f
ctn10 tn10 0 7f
ctp11 tp11 0 7f
ctn11 tn11 0 7f
ctp12 tp12 0 7f
ctn12 tn12 0 7f
ctp13 tp13 0 7f
ctn13 tn13 0 7f
ctp14 tp14 0 7f
ctn14 tn14 0 7f
ctp15 tp15 0 7f
ctn15 tn15 0 7f
ctp16 tp16 0 7f
ctn16 tn16 0 7f

* VBN's other loads: converter copies on taps 1 to 15 and the two converters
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

* loop break at the replica tail gate, closed for DC only
lbreak vbn vbnr 1G
cinj   vbnr inj 1
vinj   inj 0 dc 0 ac 1

.save v(vbn) v(vbnr) v(vpark) v(lock_estimate)

.csparam supply = {vdd}

* lock estimate, on a node of its own
.include $ROOT/benches/lock_estimate.spice
bguess lock_estimate 0 v = vctrl_estimate({vdd}, temper)

* KLU cuts the park run from about 330 s to 12 s at ss_hot, with the same
* park level, and no noise analysis runs here
.options klu

.control
let lock_swing = 0
let park_swing = 0
let swing = 0
let last = 0
let unity_hz = 0
let phase_deg = 0
let margin = 0
let dc_gain = 0
let unity_mhz = 0
let level = 0
let unity_park = 0
let unity_lock = 0
let margin_park = 0
let margin_lock = 0
let vctrl_park = 0
let vctrl_lock = 0

* The DLL bandwidth is beta f_REF / 2 pi. The replica loop is held against
* the highest bandwidth of every corner (beta 0.30, above the 0.294 that the
* loop_gain bench printed at ss_cold), which is the end that needs the most.
let beta_greatest = 0.30
let dll_bandwidth = beta_greatest * 250e6 / (2 * pi)

* ---------------------------------------------------------------------------
* park and lock levels of V_CTRL
* ---------------------------------------------------------------------------
* The park level is VPARK averaged over the last ten REF periods of a run
* with RST high. The lock level is the corner's estimate that the lock
* searches of the other benches start from, within about 10 mV of the level
* that the jitter bench's chain finds.
tran 50p 140n
let vctrl_lock = v(lock_estimate)[0]
meas tran vctrl_park avg v(vpark) from=100n to=140n
let park_swing = supply - vctrl_park
let lock_swing = supply - vctrl_lock

* ---------------------------------------------------------------------------
* loop gain: park, lock, then the sweep
* ---------------------------------------------------------------------------
* The sweep runs the swing from 0.05 V below to 0.15 V above the lock
* estimate, which covers the park levels. Far outside them the replica
* leaves its operating range, and the start-up path holds VBN.
let last = lock_swing + 0.151
let level = 0
let swing = park_swing
while level < 2 | swing < last
  alterparam swing_set = $&swing
  reset
  ac dec 40 10k 10G
  let loop = -v(vbn) / v(vbnr)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=unity_hz
  let margin = 180 + phase_deg
  let dc_gain = loop_db[0]
  let unity_mhz = unity_hz / 1e6
  echo "swing_v = $&swing"
  echo "unity_mhz = $&unity_mhz"
  echo "dc_gain_db = $&dc_gain"
  echo "phase_margin_deg = $&margin"
  if level = 0
    let unity_park = unity_hz
    let margin_park = margin
    let swing = lock_swing
  end
  if level = 1
    let unity_lock = unity_hz
    let margin_lock = margin
    let swing = lock_swing - 0.05
  end
  if level > 1
    let swing = swing + 0.05
  end
  let level = level + 1
end

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
let unity_least = unity_park
if unity_lock < unity_park
  let unity_least = unity_lock
end
let bandwidth_ratio = unity_least / dll_bandwidth
let unity_park_mhz = unity_park / 1e6
let unity_lock_mhz = unity_lock / 1e6
let dll_bandwidth_mhz = dll_bandwidth / 1e6
echo "vctrl_park_v = $&vctrl_park"
echo "vctrl_lock_v = $&vctrl_lock"
echo "unity_park_mhz = $&unity_park_mhz"
echo "unity_lock_mhz = $&unity_lock_mhz"
echo "phase_margin_park_deg = $&margin_park"
echo "phase_margin_lock_deg = $&margin_lock"
echo "dll_bandwidth_mhz = $&dll_bandwidth_mhz"
echo "bandwidth_ratio = $&bandwidth_ratio"
.endc
.end
