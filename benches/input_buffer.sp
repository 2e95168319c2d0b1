* ---------------------------------------------------------------------------
* input_buffer.sp   REF buffer skew and delay into its loads
* ---------------------------------------------------------------------------

* supply, and V_CTRL at the corner's lock estimate for the line's bias
vdd   vdd  0  {vdd}
emid  mid  0  vdd 0 0.5
.include $ROOT/benches/lock_estimate.spice
bctrl vctrl 0 v = vctrl_estimate({vdd}, temper)
xbias vctrl vbn vbn vbp vdd 0 replica_bias

* REF through 50 ohm, 100 ps edges
vref  src  0  pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref  src  in 50

xbuf  in out outb vdd 0 input_buffer

* ---------------------------------------------------------------------------
* every stage the buffer drives in the IP, locked (RST low, parked)
* ---------------------------------------------------------------------------
vrst  rst_src 0 0
rrst  rst_src rst 50
vpk   parked_src 0 {vdd}
rpk   parked_src parked 50
xline out outb
+ tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ vbp vbn vdd 0 delay_line
.include $ROOT/spice/delay_line.spice
xtap  out outb refl reflb vdd 0 ref_tap
xstretch rst refl parked rsti vdd 0 reset_stretch
xpark refl reflb rsti vpark vdd 0 park_bias

* KLU, as this deck runs no noise analysis
.options klu

.control
save v(in) v(out) v(outb) v(mid)
* 10 ps steps keep every crossing within 0.2 ps of a 1 ps run at reltol 1e-5
tran 10p 8n
meas tran t_in_rise   when v(in)=v(mid)   rise=2
meas tran t_in_fall   when v(in)=v(mid)   fall=2
meas tran t_out_rise  when v(out)=v(mid)  rise=2
meas tran t_out_fall  when v(out)=v(mid)  fall=2
meas tran t_outb_rise when v(outb)=v(mid) rise=2
meas tran t_outb_fall when v(outb)=v(mid) fall=2

* skew between the two outputs, each REF edge
let skew_rise_ps = (t_out_rise - t_outb_fall)*1e12
let skew_fall_ps = (t_out_fall - t_outb_rise)*1e12
let skew_ps      = max(abs(skew_rise_ps), abs(skew_fall_ps))
let delay_rise_ps = (t_out_rise - t_in_rise)*1e12
let delay_fall_ps = (t_out_fall - t_in_fall)*1e12
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_ps = $&skew_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
.endc
.end
