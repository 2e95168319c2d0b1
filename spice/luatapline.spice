* ---------------------------------------------------------------------------
* luatapline.spice   top level, line, loop and sampler arrays
* ---------------------------------------------------------------------------
* The conversion logic sits outside this subcircuit, on CLK_REF, RSTI, the
* CAPTURE and STROBE pins and the two words. A deck that includes this file
* also includes spice/delay_line.spice and spice/sampler_array.spice.

.subckt luatapline VDD VSS REF START STOP RST RSTI CLK_REF
+ START_CAPTURE START_STROBE STOP_CAPTURE STOP_STROBE
+ START_WORD0 START_WORD1 START_WORD2 START_WORD3 START_WORD4 START_WORD5 START_WORD6 START_WORD7
+ START_WORD8 START_WORD9 START_WORD10 START_WORD11 START_WORD12 START_WORD13 START_WORD14 START_WORD15
+ STOP_WORD0 STOP_WORD1 STOP_WORD2 STOP_WORD3 STOP_WORD4 STOP_WORD5 STOP_WORD6 STOP_WORD7
+ STOP_WORD8 STOP_WORD9 STOP_WORD10 STOP_WORD11 STOP_WORD12 STOP_WORD13 STOP_WORD14 STOP_WORD15

* ---------------------------------------------------------------------------
* reference and reset
* ---------------------------------------------------------------------------
xin     REF refp refn VDD VSS input_buffer

* The reset and park logic take REF through a tap of their own, so the
* line's true and complement inputs carry equal loads.
xtap    refp refn refl reflb VDD VSS ref_tap
xstretch RST refl parked RSTI VDD VSS reset_stretch

* RSTI is held until the line's tail current has reached the park current,
* since at power-up V_CTRL rides up with VDD on C_LOOP and the line starts
* slower than one period.
xdetect vctrl vpark vbn RST parked VDD VSS park_detect

* ---------------------------------------------------------------------------
* loop
* ---------------------------------------------------------------------------
xpark   refl reflb RSTI vpark VDD VSS park_bias
xpfd    clk_pfd fb_pfd RSTI up dn VDD VSS pfd
xpump   up dn RSTI vctrl vpark vbn VDD VSS charge_pump
xbias   vctrl vbn vbn vbp VDD VSS replica_bias

* ---------------------------------------------------------------------------
* line
* ---------------------------------------------------------------------------
xline   refp refn
+ tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ vbp vbn VDD VSS delay_line

* ---------------------------------------------------------------------------
* tap converters
* ---------------------------------------------------------------------------
* Tap 16's OUTBUF drives a copy of the routed clock net, so both converters
* carry the same load and their delays cancel in the loop.
xref    tp0 tn0 clk_pfd CLK_REF vbn VDD VSS diff2cmos
xfb     tp16 tn16 fb_pfd fb_dummy vbn VDD VSS diff2cmos
cwref   clk_pfd  VSS 3f
cwfb    fb_pfd   VSS 3f
cclock  CLK_REF  VSS 36f
cdummy  fb_dummy VSS 36f

* biased copies of the converter input on taps 1 to 15
xconv1  tp1 tn1 vbn VDD VSS converter_load
xconv2  tp2 tn2 vbn VDD VSS converter_load
xconv3  tp3 tn3 vbn VDD VSS converter_load
xconv4  tp4 tn4 vbn VDD VSS converter_load
xconv5  tp5 tn5 vbn VDD VSS converter_load
xconv6  tp6 tn6 vbn VDD VSS converter_load
xconv7  tp7 tn7 vbn VDD VSS converter_load
xconv8  tp8 tn8 vbn VDD VSS converter_load
xconv9  tp9 tn9 vbn VDD VSS converter_load
xconv10 tp10 tn10 vbn VDD VSS converter_load
xconv11 tp11 tn11 vbn VDD VSS converter_load
xconv12 tp12 tn12 vbn VDD VSS converter_load
xconv13 tp13 tn13 vbn VDD VSS converter_load
xconv14 tp14 tn14 vbn VDD VSS converter_load
xconv15 tp15 tn15 vbn VDD VSS converter_load

* ---------------------------------------------------------------------------
* sampler arrays
* ---------------------------------------------------------------------------
xstart  START
+ tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ START_WORD0 START_WORD1 START_WORD2 START_WORD3 START_WORD4 START_WORD5 START_WORD6 START_WORD7
+ START_WORD8 START_WORD9 START_WORD10 START_WORD11 START_WORD12 START_WORD13 START_WORD14 START_WORD15
+ START_CAPTURE START_STROBE VDD VSS sampler_array
xstop   STOP
+ tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
+ tp9 tn9 tp10 tn10 tp11 tn11 tp12 tn12 tp13 tn13 tp14 tn14 tp15 tn15 tp16 tn16
+ STOP_WORD0 STOP_WORD1 STOP_WORD2 STOP_WORD3 STOP_WORD4 STOP_WORD5 STOP_WORD6 STOP_WORD7
+ STOP_WORD8 STOP_WORD9 STOP_WORD10 STOP_WORD11 STOP_WORD12 STOP_WORD13 STOP_WORD14 STOP_WORD15
+ STOP_CAPTURE STOP_STROBE VDD VSS sampler_array

* tap 0 dummies, so cell 1 drives the same load as every other cell
xdummy0a VSS tp0 tn0 dummy_qa dummy_qba VDD VSS sampler
xdummy0b VSS tp0 tn0 dummy_qb dummy_qbb VDD VSS sampler

.ends luatapline
