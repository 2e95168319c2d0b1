* ---------------------------------------------------------------------------
* jitter_chain.spice   loaded cell chain of the jitter bench
* ---------------------------------------------------------------------------
* Included by both jitter decks. Needs vctrl_set and balanced as parameters
* and the nodes vbn, vbp and vdd.

* ---------------------------------------------------------------------------
* reference through 50 ohm
* ---------------------------------------------------------------------------
* With balanced = 1 the inputs rest at the swing's middle, so every output
* sits at its crossing point. Otherwise they start low and toggle at the
* 250 MHz reference rate.
.param vcm_set = {(vdd + vctrl_set) / 2}
vinp   inp_src 0 dc {balanced == 1 ? vcm_set : vctrl_set} ac 0.5
+ pulse({vctrl_set} {vdd} 0.2n 100p 100p 1.9n 4n)
vinn   inn_src 0 dc {balanced == 1 ? vcm_set : vdd} ac 0.5 180
+ pulse({vdd} {vctrl_set} 0.2n 100p 100p 1.9n 4n)
rinp   inp_src inp 50
rinn   inn_src inn 50

* ---------------------------------------------------------------------------
* previous cell, cell, next cell, after
* ---------------------------------------------------------------------------
xprev  inp inn ap an vbp vbn vdd 0 delay_cell
xcell  ap an bp bn vbp vbn vdd 0 delay_cell
xnext  bp bn cp cn vbp vbn vdd 0 delay_cell
xafter cp cn dp dn vbp vbn vdd 0 delay_cell

* ---------------------------------------------------------------------------
* tap loads
* ---------------------------------------------------------------------------
* Each tap carries a line tap's load: two samplers, never clocked here, so
* their idle input stages, and a converter copy, and every output carries
* the drawn line's tap wiring, 6.3 fF on P and 7.1 fF on N (tap_wiring row of
* the drawn line's configuration).
cwap ap 0 6.3f
cwan an 0 7.1f
cwbp bp 0 6.3f
cwbn bn 0 7.1f
cwcp cp 0 6.3f
cwcn cn 0 7.1f
cwdp dp 0 6.3f
cwdn dn 0 7.1f
xsap1  ap an vdd 0 sampler_input
xsap2  ap an vdd 0 sampler_input
xcap   ap an vbn vdd 0 converter_load
xsbp1  bp bn vdd 0 sampler_input
xsbp2  bp bn vdd 0 sampler_input
xcbp   bp bn vbn vdd 0 converter_load
xscp1  cp cn vdd 0 sampler_input
xscp2  cp cn vdd 0 sampler_input
xccp   cp cn vbn vdd 0 converter_load
