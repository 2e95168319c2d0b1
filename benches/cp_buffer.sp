* cp_buffer.sp   charge pump dummy-node buffer, loop gain over V_CTRL

* ---------------------------------------------------------------------------
* supply and bias
* ---------------------------------------------------------------------------
.param vctrl_set = 0.9
vdd    vdd   0 {vdd}
vctrl  vctrl 0 {vctrl_set}
xbias  vctrl vbn vbn vbp vdd 0 replica_bias

* lock level estimate, with park a little below it
.include $ROOT/benches/lock_estimate.spice
bguess guess 0 v = vctrl_estimate({vdd}, temper)

* ---------------------------------------------------------------------------
* buffer, loop open at its inverting input
* ---------------------------------------------------------------------------
* INN is a gate, so the break closes the loop for DC alone and leaves OUT
* without that gate's capacitance, the less stable side.
xdut   vctrl inn out vbn vdd 0 cp_buffer
lbreak out inn 1G
cinj   inn inj 1
vinj   inj 0 dc 0 ac 1

* ---------------------------------------------------------------------------
* dummy node's load: the pump's idle sources and their steering switches
* ---------------------------------------------------------------------------
* Idle, UP and DN both steer into the dummy node, so it carries the source
* and the sink through MUX and MDX, sized as in the charge pump. Junction
* areas follow the schematics' expressions.
xmb    pb  vbn 0   0   sky130_fd_pr__nfet_01v8 L=0.5  W=16  nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xmpd   pb  pb  vdd vdd sky130_fd_pr__pfet_01v8 L=0.5  W=16  nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xmps   ps  pb  vdd vdd sky130_fd_pr__pfet_01v8 L=0.5  W=16  nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xmns   ns  vbn 0   0   sky130_fd_pr__nfet_01v8 L=0.5  W=16  nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xmux   out 0   ps  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4   nf=2 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
xmdx   out vdd ns  0   sky130_fd_pr__nfet_01v8 L=0.15 W=2   nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'

.control
* V_CTRL from 0.2 V below the lock estimate to 0.1 V above it, park to lock
let worst = 180
let worst_vctrl = 0
let worst_unity = 0
let least_gain = 1000
let phase_deg = 0
let unity_hz = 0
let level = 0
let top = 0
op
let level = v(guess) - 0.2
let top = v(guess) + 0.11
while level < top
  alterparam vctrl_set = $&level
  reset
  ac dec 40 1k 10g
  let unity_hz = 0
  let phase_deg = 0
  let loop = -v(out) / v(inn)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=unity_hz
  let margin = 180 + phase_deg
  if unity_hz = 0
    let margin = 0
  end
  let dc_gain = loop_db[0]
  if margin < worst
    let worst = margin
    let worst_vctrl = level
    let worst_unity = unity_hz / 1e6
  end
  if dc_gain < least_gain
    let least_gain = dc_gain
  end
  echo "vctrl $&level unity_hz $&unity_hz margin $&margin dc_gain_db $&dc_gain"
  let level = level + 0.05
end

echo "cp_buffer_unity_mhz = $&worst_unity"
echo "cp_buffer_worst_vctrl_v = $&worst_vctrl"
echo "cp_buffer_dc_gain_db = $&least_gain"
echo "cp_buffer_phase_margin_deg = $&worst"
.endc
.end
