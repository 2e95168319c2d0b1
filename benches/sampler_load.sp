* sampler_load.sp   idle sampler input load against its stand-in

* ---------------------------------------------------------------------------
* supply and idle clock
* ---------------------------------------------------------------------------
* Each tap's load is taken as the input capacitance at 1 GHz, one side at a
* time, with the pair at a level of the tap swing (V_CTRL to VDD) and the
* other input at the opposite level, as on a switched tap.
.param level = 1.0
.param other = 1.0
vdd    vdd  0 {vdd}
vclk   clks 0 0
rclk   clks clk 50

* ---------------------------------------------------------------------------
* full sampler and the input stage that stands in for it
* ---------------------------------------------------------------------------
vfp    fp 0 dc {level} ac 1
vfn    fn 0 dc {other}
xfull  clk fp fn q qb vdd 0 sampler

vip    ip 0 dc {level} ac 1
vin    in 0 dc {other}
xidle  ip in vdd 0 sampler_input

* lock level of V_CTRL, the low end of the swing
.include $ROOT/benches/lock_estimate.spice
bguess lock_estimate 0 v = vctrl_estimate({vdd}, temper)

.control
* search state, made before the first analysis so that it outlasts it
let low = 0
let high = 0
let levels = vector(5)
let here = 0
let there = 0
let worst = 0
let c_full_min = 1
let c_full_max = 0
let k = 0

op
let low = v(lock_estimate)
let high = v(vdd)
while k < 5
  let levels[k] = low + (high - low) * k / 4
  let k = k + 1
end

let k = 0
while k < 5
  let here = levels[k]
  let there = levels[4 - k]
  alterparam level = $&here
  alterparam other = $&there
  reset
  ac lin 1 1e9 1e9
  let c_full = imag(-i(vfp)) / (2 * pi * 1e9)
  let c_idle = imag(-i(vip)) / (2 * pi * 1e9)
  let error = abs(c_idle / c_full - 1) * 100
  echo "level $&here c_full $&c_full c_idle $&c_idle error_pct $&error"
  if error > worst
    let worst = error
  end
  if c_full < c_full_min
    let c_full_min = c_full
  end
  if c_full > c_full_max
    let c_full_max = c_full
  end
  let k = k + 1
end

let c_full_min_ff = c_full_min * 1e15
let c_full_max_ff = c_full_max * 1e15
echo "input_cap_min_ff = $&c_full_min_ff"
echo "input_cap_max_ff = $&c_full_max_ff"
echo "idle_load_error_pct = $&worst"
.endc
.end
