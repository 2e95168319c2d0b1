* diff2cmos.sp   tap converter delay, OUT and OUTBUF
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supply, reference and bias
* ---------------------------------------------------------------------------
* V_CTRL near each corner's lock point (0.96 V tt, 0.56 V ss_cold, 0.85 V
* ss_hot, 1.08 V ff_cold), fitted on supply, temperature and process, and
* the replica bias gives the tail gate. The process index is +1 at ss and
* -1 at ff. Its term is zero at those four corners, where the process moves
* with the supply, and corrects the estimate only where the two part.
vdd    vdd  0  {vdd}
.include $ROOT/benches/lock_estimate.spice
bctrl  vctrl 0 v = vctrl_estimate({vdd}, temper)
xbias  vctrl vbn vbn vbp vdd 0 replica_bias

vrefp  refp_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
vrefn  refn_src 0 pulse({vdd} 0 1n 100p 100p 1.9n 4n)
rrefp  refp_src refp 50
rrefn  refn_src refn 50

* ---------------------------------------------------------------------------
* tap-like input
* ---------------------------------------------------------------------------
* Two cells give a tap edge; a third cell loads it as the line does.
xs2d   refp refn s2dp s2dn vbp vbn vdd 0 delay_cell
xcell  s2dp s2dn tapp tapn vbp vbn vdd 0 delay_cell
xnext  tapp tapn nextp nextn vbp vbn vdd 0 delay_cell

* ---------------------------------------------------------------------------
* converters
* ---------------------------------------------------------------------------
* Copy a drives the clock net from OUTBUF, copy b an equal dummy; each OUT
* drives a PFD input.
xa     tapp tapn outa bufa vbn vdd 0 diff2cmos
xb     tapp tapn outb bufb vbn vdd 0 diff2cmos
cpfda  outa 0 3f
cpfdb  outb 0 3f
cclk   bufa 0 30f
cdum   bufb 0 30f

.control
save vdd tapp tapn outa outb bufa bufb
tran 2p 14n
let half = v(vdd)[0]/2
set halfv = $&half
let diff = v(tapp) - v(tapn)

* third rising and falling tap, settled
meas tran t_rise when diff=0 rise=3
meas tran t_fall when diff=0 fall=3
meas tran t_outa when v(outa)=$halfv rise=3
meas tran t_outb when v(outb)=$halfv rise=3
meas tran t_bufa when v(bufa)=$halfv rise=3
meas tran t_bufb when v(bufb)=$halfv rise=3
meas tran t_outa_fall when v(outa)=$halfv fall=3

let delay_ps        = (t_outa - t_rise)*1e12
let outbuf_delay_ps = (t_bufa - t_rise)*1e12
let fall_delay_ps   = (t_outa_fall - t_fall)*1e12
let copy_match_ps   = (t_outb - t_outa)*1e12
let buf_match_ps    = (t_bufb - t_bufa)*1e12
echo "delay_ps = $&delay_ps"
echo "outbuf_delay_ps = $&outbuf_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "copy_match_ps = $&copy_match_ps"
echo "buf_match_ps = $&buf_match_ps"
.endc
.end
