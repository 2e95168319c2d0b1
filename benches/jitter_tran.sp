* jitter_tran.sp   switching chain with the cell's own noise source

* Second of the jitter bench's two decks, run by luatapline.jitter after
* jitter.sp. jitter_bias.spice, written by the script into the run folder,
* sets the lock level and the source's sigma from the first deck's results.

* ---------------------------------------------------------------------------
* supply and bias
* ---------------------------------------------------------------------------
.param balanced  = 0
.include jitter_bias.spice

* no noise analysis runs here, so KLU is safe
.options klu
vdd    vdd    0  {vdd}
vctrl  vctrl  0  {vctrl_set}
xbias  vctrl vbn vbn vbp vdd 0 replica_bias

* ---------------------------------------------------------------------------
* cell chain
* ---------------------------------------------------------------------------
.include $ROOT/benches/jitter_chain.spice

* ---------------------------------------------------------------------------
* cell noise between the outputs
* ---------------------------------------------------------------------------
* trrandom holds each gaussian draw for hold_set, so its one-sided density is
* 2 sigma^2 hold_set at low frequency, falling as sinc^2 above. Each hold is
* a breakpoint, which sets the cost of the run whether sigma is zero or not.
inoise bp nsense dc 0 trrandom(2 {hold_set} 0 {sigma_set} 0)
vsense nsense bn 0

.control
let period = 4e-9
let settle = 3
let noise_periods = 404
let control_periods = 54
let stop = 0
let measure_from = settle * period
save v(ap) v(an) v(bp) v(bn) i(vsense)

* ---------------------------------------------------------------------------
* noise run, then the control at sigma 0
* ---------------------------------------------------------------------------
setseed 7
let stop = (settle + noise_periods) * period
tran 20p $&stop 0 20p
let din = v(ap) - v(an)
let dout = v(bp) - v(bn)
let source = i(vsense)
let begin = 0 * time + measure_from
set wr_singlescale
set wr_vecnames
wrdata jitter_noise_run.dat din dout source begin

alterparam sigma_set = 0
reset
let stop = (settle + control_periods) * period
tran 20p $&stop 0 20p
let din = v(ap) - v(an)
let dout = v(bp) - v(bn)
let source = i(vsense)
let begin = 0 * time + measure_from
wrdata jitter_control_run.dat din dout source begin
.endc
.end
