* park_loop.sp   park level amplifier: loop gain and start from reset

* ---------------------------------------------------------------------------
* supply, reset and reference
* ---------------------------------------------------------------------------
.param vac        = 1
.param iac        = 0
.param rst_at     = 40e-9
.param vctrl_from = {0.55 * vdd}
vdd    vdd     0 {vdd}
vref   ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref   ref_src ref 50
vrst   rst_src 0 pwl(0 0 {rst_at} 0 {rst_at + 100p} {vdd})
rrst   rst_src rst 50
vup    up_src  0 0
rup    up_src  up 50
vdn    dn_src  0 0
rdn    dn_src  dn 50

* V_CTRL starts at the corner's lock level, held by C_LOOP until the park
* switch closes. The estimate is the one the headroom bench searches from.
.ic v(vctrl)={vctrl_from}
.include $ROOT/benches/lock_estimate.spice
bguess lock_estimate 0 v = vctrl_estimate({vdd}, temper)

* ---------------------------------------------------------------------------
* park level with its load: park switch, C_LOOP and the replica's input
* ---------------------------------------------------------------------------
xbuf   ref refp refn vdd 0 input_buffer
xpark  refp refn rst vpark vdd 0 park_bias
xcp    up dn rst vctrl vpark vbn vdd 0 charge_pump
xbias  vctrl vbn vbn vbp vdd 0 replica_bias

* ---------------------------------------------------------------------------
* the same, loop open at g, REF still and RST high
* ---------------------------------------------------------------------------
* .ac can't switch C_SC, so its average conductance f_REF C_SC stands in for
* it from VDD to the sense node while REF rests low. The capacitance follows
* the corner's cap_mim_m3_1 parameters. The loop is probed at g by voltage and
* by current injection, which gives the return ratio whatever the impedances.
.param csc = {sw_cap_mim_ca * (16 + sw_cap_mim_dw*1e6)**2}
vlrst  lrst  0 {vdd}
vlref  lref  0 0
vlrefb lrefb 0 {vdd}
xopen  lref lrefb lrst ovpark osense og oga vdd 0 park_loop
rsc    vdd osense {1 / (250e6 * csc)}
vprobe og oga dc 0 ac {vac}
iprobe 0 og dc 0 ac {iac}
xocp   oup odn lrst ovctrl ovpark ovbn vdd 0 charge_pump
xobias ovctrl ovbn ovbn ovbp vdd 0 replica_bias
voup   oup 0 0
vodn   odn 0 0

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* loop gain, voltage then current injection
* ---------------------------------------------------------------------------
let unity_hz = 0
let phase_deg = 0
let vpark_v = 0
op
let vpark_v = v(ovpark)
echo "park_vpark_v = $&vpark_v"
ac dec 40 1k 10g
let voltage_ratio = -v(oga) / v(og)
set voltage_plot = $curplot
alterparam vac = 0
alterparam iac = 1
reset
ac dec 40 1k 10g
let current_ratio = i(vprobe) / (1 - i(vprobe))
let loop = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let margin = 180 + phase_deg
if unity_hz = 0
  let margin = 0
end
let dc_gain = loop_db[0]
let unity_mhz = unity_hz / 1e6
let dc_phase = loop_deg[0]
echo "park_dc_phase_deg = $&dc_phase"
echo "park_unity_mhz = $&unity_mhz"
echo "park_dc_gain_db = $&dc_gain"
echo "park_phase_margin_deg = $&margin"

* ---------------------------------------------------------------------------
* start from reset: settled run, then RST rising at 40 ns
* ---------------------------------------------------------------------------
* VPARK is within 0.05 % of its settled value 125 ns into the settled run at
* every corner, so the last 100 ns of 300 ns give that value, and the release
* run ends 200 ns after RST rises, twice the row's limit.
alterparam iac = 0
alterparam rst_at = 1e-12
reset
tran 20p 300n
let vpark = v(vpark)
let ramp_end = vpark * 0
wrdata park_start_live.dat vpark ramp_end

op
let lock_level = v(lock_estimate)
alterparam vctrl_from = $&lock_level
alterparam rst_at = 40e-9
reset
tran 20p 240n
let vpark = v(vpark)
let ramp_end = vpark * 0 + 40.1e-9
wrdata park_start_release.dat vpark ramp_end
.endc
.end
