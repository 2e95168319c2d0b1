* jitter.sp   cell noise and the VBN term at the locked bias

* First of the jitter bench's two decks, run by luatapline.jitter with the
* corner's header and cells. It finds the lock level of the loaded chain, the
* cell's own noise and impedance at the crossing point, and VBN's noise with
* the whole line as its load. The second deck, jitter_tran.sp, runs the
* switching chain without the line, because a line held still in the same
* circuit would triple the cost of every transient point.

* ---------------------------------------------------------------------------
* supply and bias
* ---------------------------------------------------------------------------
.param vctrl_set = 0.87
.param balanced  = 0
vdd    vdd    0  {vdd}
vctrl  vctrl  0  {vctrl_set}
xbias  vctrl vbn vbn vbp vdd 0 replica_bias

* first guess of the lock level, the same estimate as the tap loading bench
.include $ROOT/benches/lock_estimate.spice
bguess guess  0  v = vctrl_estimate({vdd}, temper)

* VBN's capacitance probe and the floating probe between the cell's outputs,
* off but for their own runs
ivbn   0 vbn dc 0 ac 0
iz     bp bn dc 0 ac 0

* ---------------------------------------------------------------------------
* cell chain
* ---------------------------------------------------------------------------
.include $ROOT/benches/jitter_chain.spice

* ---------------------------------------------------------------------------
* line and converters, held still as VBN's load
* ---------------------------------------------------------------------------
* delay_line comes with the cells, extracted where it is drawn
vrefp  refp_src 0 {vdd}
vrefn  refn_src 0 0
rrefp  refp_src refp 50
rrefn  refn_src refn 50
xline  refp refn
+ tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ vbp vbn vdd 0 delay_line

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

.control
* results, made in the first plot so that later analyses keep them
let lo = 0
let hi = 0
let error_lo = 0
let error_hi = 0
let mid = 0
let error_mid = 0
let side = 0
let step = 0
let ta1 = 0
let ta2 = 0
let tb1 = 0
let tb2 = 0
let lock = 0
let delay_lock = 0
let delay_up = 0
let delay_down = 0
let vbn_up = 0
let vbn_down = 0
let vbn_lock = 0
let vbn_cap = 0
let dspan_dvbn = 0
let delta = 0.01
let target = 250e-12

* The DLL bandwidth is beta f_REF / 2 pi. beta comes from the loop_gain bench,
* which is too long to run here, so VBN's noise is integrated from the
* lowest bandwidth of every corner (beta 0.14, below the 0.147 printed at
* ss_hot), the end that counts the most noise.
let beta_least = 0.14
let dll_bandwidth = beta_least * 250e6 / (2 * pi)

* ---------------------------------------------------------------------------
* lock level: regula falsi on the loaded cell's delay, 250 ps
* ---------------------------------------------------------------------------
* The chain cell carries a line tap's load, so its delay at the line's lock
* is one LSB. Each run measures the rising and the falling crossing. A cell
* too slow to cross in the window counts as long.
op
let lo = v(guess) - 0.12
let hi = v(guess) + 0.08
save v(ap) v(an) v(bp) v(bn) v(vbn)

alterparam vctrl_set = $&lo
reset
tran 2p 3n
let tb1 = 0
let tb2 = 0
meas tran ta1 when v(ap)=v(an) cross=1
meas tran tb1 when v(bp)=v(bn) cross=1
meas tran ta2 when v(ap)=v(an) cross=2
meas tran tb2 when v(bp)=v(bn) cross=2
let error_lo = (tb1 - ta1 + tb2 - ta2) / 2 - target
if tb2 = 0
  let error_lo = 1e-9
end

alterparam vctrl_set = $&hi
reset
tran 2p 3n
let tb1 = 0
let tb2 = 0
meas tran ta1 when v(ap)=v(an) cross=1
meas tran tb1 when v(bp)=v(bn) cross=1
meas tran ta2 when v(ap)=v(an) cross=2
meas tran tb2 when v(bp)=v(bn) cross=2
let error_hi = (tb1 - ta1 + tb2 - ta2) / 2 - target
if tb2 = 0
  let error_hi = 1e-9
end

if error_lo > 0 | error_hi < 0
  echo "Error: 250 ps is not bracketed by V_CTRL $&lo to $&hi"
  quit 1
end

* Illinois variant: a side kept twice in a row has its far end halved
let error_mid = 1
while step < 8 & abs(error_mid) > 0.1e-12
  let mid = hi - error_hi * (hi - lo) / (error_hi - error_lo)
  alterparam vctrl_set = $&mid
  reset
  tran 2p 3n
  let tb1 = 0
  let tb2 = 0
  meas tran ta1 when v(ap)=v(an) cross=1
  meas tran tb1 when v(bp)=v(bn) cross=1
  meas tran ta2 when v(ap)=v(an) cross=2
  meas tran tb2 when v(bp)=v(bn) cross=2
  let error_mid = (tb1 - ta1 + tb2 - ta2) / 2 - target
  if tb2 = 0
    let error_mid = 1e-9
  end
  if error_mid < 0
    let lo = mid
    let error_lo = error_mid
    if side < 0
      let error_hi = error_hi / 2
    end
    let side = -1
  else
    let hi = mid
    let error_hi = error_mid
    if side > 0
      let error_lo = error_lo / 2
    end
    let side = 1
  end
  let step = step + 1
end
let lock = mid
let delay_lock = error_mid + target

* ---------------------------------------------------------------------------
* span against VBN, 10 mV of V_CTRL either side
* ---------------------------------------------------------------------------
* The cells see V_CTRL only through VBN and VBP, and VBP follows VBN in the
* replica, so a V_CTRL step moves them as noise on VBN does.
let upper = lock + delta
alterparam vctrl_set = $&upper
reset
op
let vbn_up = v(vbn)
tran 2p 3n
meas tran ta1 when v(ap)=v(an) cross=1
meas tran tb1 when v(bp)=v(bn) cross=1
meas tran ta2 when v(ap)=v(an) cross=2
meas tran tb2 when v(bp)=v(bn) cross=2
let delay_up = (tb1 - ta1 + tb2 - ta2) / 2

let lower = lock - delta
alterparam vctrl_set = $&lower
reset
op
let vbn_down = v(vbn)
tran 2p 3n
meas tran ta1 when v(ap)=v(an) cross=1
meas tran tb1 when v(bp)=v(bn) cross=1
meas tran ta2 when v(ap)=v(an) cross=2
meas tran tb2 when v(bp)=v(bn) cross=2
let delay_down = (tb1 - ta1 + tb2 - ta2) / 2
let dspan_dvbn = 16 * (delay_up - delay_down) / (vbn_up - vbn_down)

* ---------------------------------------------------------------------------
* cell's own noise and impedance at the crossing point, 1 to 10 GHz
* ---------------------------------------------------------------------------
* KLU breaks .noise, so the noise and AC runs keep SPARSE. The spectra of the
* cell's seven transistors make its own output noise; luatapline.jitter
* checks that list against the cell's netlist.
alterparam vctrl_set = $&lock
alterparam balanced = 1
reset
op
let vbn_lock = v(vbn)
noise v(bp,bn) vinp lin 91 1g 10g 1
setplot previous
set noise_plot = $curplot
foreach device xmip xmin xmt
  let {$device} = onoise.m.xcell.{$device}.msky130_fd_pr__nfet_01v8^2
end
foreach device xmlp1 xmlp2 xmln1 xmln2
  let {$device} = onoise.m.xcell.{$device}.msky130_fd_pr__pfet_01v8^2
end
let chain = onoise_spectrum^2

alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @iz[acmag] = 1
ac lin 91 1g 10g
let impedance = mag(v(bp) - v(bn))^2
set ac_plot = $curplot

setplot $noise_plot
let impedance = {$ac_plot}.impedance
set wr_singlescale
set wr_vecnames
wrdata jitter_noise.dat xmip xmin xmt xmlp1 xmlp2 xmln1 xmln2 chain impedance

* ---------------------------------------------------------------------------
* VBN noise and capacitance with the line as its load
* ---------------------------------------------------------------------------
alter @iz[acmag] = 0
alter @vinp[acmag] = 0.5
noise v(vbn) vinp dec 20 1meg 100g
setplot previous
let vbn_density = onoise_spectrum^2
let sensitivity = 0 * frequency + dspan_dvbn
let band_start = 0 * frequency + dll_bandwidth
wrdata jitter_vbn.dat vbn_density sensitivity band_start

* capacitance from VBN to ground at 1 GHz, far above the replica loop
alter @vinp[acmag] = 0
alter @ivbn[acmag] = 1
ac lin 1 1g 1g
let vbn_cap = imag(1 / v(vbn)) / (2 * pi * 1e9)

* ---------------------------------------------------------------------------
* figures
* ---------------------------------------------------------------------------
let vctrl_lock_v = lock
let vbn_lock_v = vbn_lock
let cell_delay_ps = delay_lock * 1e12
let dspan_dvbn_ns_per_v = abs(dspan_dvbn) * 1e9
let dll_bandwidth_mhz = dll_bandwidth * 1e-6
let vbn_cap_pf = vbn_cap * 1e12
echo "vctrl_lock_v = $&vctrl_lock_v"
echo "vbn_lock_v = $&vbn_lock_v"
echo "cell_delay_ps = $&cell_delay_ps"
echo "dspan_dvbn_ns_per_v = $&dspan_dvbn_ns_per_v"
echo "dll_bandwidth_mhz = $&dll_bandwidth_mhz"
echo "vbn_cap_pf = $&vbn_cap_pf"
.endc
.end
