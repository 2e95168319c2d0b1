* bias_startup.sp   replica bias and park level from a supply ramp

* ---------------------------------------------------------------------------
* supply, reset and reference
* ---------------------------------------------------------------------------
* supply_on puts the supply at full from t = 0 for the live run.
* The live run starts from VBN and V_CTRL set near their operating point, so
* its VBN is a biased one to compare the ramps against.
.param ramp      = 1u
.param supply_on  = 0
.param vbn_from   = 0
.param vctrl_from = 0
vdd    vdd     0 pwl(0 {vdd*supply_on} {ramp} {vdd})
vrst   rst_src 0 pwl(0 {vdd*supply_on} {ramp} {vdd})
rrst   rst_src rst 50
vref   ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref   ref_src ref 50
vup    up_src  0 0
rup    up_src  up 50
vdn    dn_src  0 0
rdn    dn_src  dn 50

.ic v(vbn)={vbn_from} v(vctrl)={vctrl_from}

* ---------------------------------------------------------------------------
* bias, park level and pump
* ---------------------------------------------------------------------------
xbuf   ref refp refn vdd 0 input_buffer
xpark  refp refn rst vpark vdd 0 park_bias
xcp    up dn rst vctrl vpark vbn vdd 0 charge_pump
xbias  vctrl vbn vbn vbp vdd 0 replica_bias

* ---------------------------------------------------------------------------
* line and the converters held still, the rest of VBN's load
* ---------------------------------------------------------------------------
* The line's input sits at the rails instead of REF, so every cell and
* converter stands fully switched as between two edges, and VBN carries the
* same tails and wiring at the same operating point without 21 cells clocked
* at 250 MHz. At ss_hot the start time moved from 104.5 ns to 104.6 ns.
xline  vdd 0
+ tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ vbp vbn vdd 0 delay_line
.include $ROOT/spice/delay_line.spice

* line input gates on the buffer (estimate)
cinp   refp 0 10f
cinn   refn 0 10f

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

* tap 0 and 16 sampler inputs, as gate capacitance (estimate)
ctp0   tp0  0 2f
ctn0   tn0  0 2f
ctp16  tp16 0 2f
ctn16  tn16 0 2f

.save v(vdd) v(vbn) v(vpark) v(vctrl)

* KLU, as this deck runs no noise analysis
.options klu

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* live run, supply on from the start
* ---------------------------------------------------------------------------
alterparam ramp = 1n
alterparam supply_on = 1
alterparam vbn_from = 0.7
alterparam vctrl_from = 0.9
reset
tran 20p 250n
let vbn = v(vbn)
let vpark = v(vpark)
let ramp_end = vbn * 0
wrdata bias_startup_live.dat vbn vpark ramp_end

* ---------------------------------------------------------------------------
* ramps from 0 V, 1 us and 10 ns
* ---------------------------------------------------------------------------
* The 1 us ramp runs at steps of up to 500 ps. VBN follows it within 0.3 % of
* the live value at every corner, and on the 10 ns ramp such steps moved VBN
* by at most 1.0 mV against 1 ps steps at reltol 1e-5, well inside the 1 %
* band of about 6 mV.
alterparam supply_on = 0
alterparam vbn_from = 0
alterparam vctrl_from = 0
alterparam ramp = 1u
reset
tran 20p 1.15u 0 500p
let vbn = v(vbn)
let vpark = v(vpark)
let ramp_end = vbn * 0 + 1e-6
wrdata bias_startup_slow.dat vbn vpark ramp_end

alterparam ramp = 10n
reset
tran 20p 250n
let vbn = v(vbn)
let vpark = v(vpark)
let ramp_end = vbn * 0 + 10e-9
wrdata bias_startup_fast.dat vbn vpark ramp_end
.endc
.end
