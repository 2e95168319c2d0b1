# Run time of the bias start-up and project benches

The benches that hold the drawn line simulate 600 devices or more: some 500 fingers of the extracted
line, its converters and, in most of them, the idle samplers. Every device is evaluated at every step
whether it switches or not, so a run costs roughly its simulated time over its step, and a bench that
holds the line still costs nearly as much per step as one that clocks it. The changes below shorten
windows that ran well past the point where their figures settle, hold the line still in bias_startup,
where only its load on VBN counts, and take longer steps only where a run at 1 ps steps and reltol 1e-5
shows the measured times unmoved.

## Changes and minutes

Minutes are wall minutes per run. Before is the CI run of 2026-12-25 (commit f414cfb), with eight runs
at once. After is `signoff sim` with two runs at once on the same machine while other simulations kept
its load average near 12, so both are loaded figures.

| Bench | Change | Before (min) | After (min) |
|---|---|---|---|
| bias_startup | line held still, live and 10 ns runs 250 ns, 1 us ramp to 1.15 us at up to 500 ps steps | 10.5 | 3.5 |
| rst_pulse | run ends at 400 ns instead of 440 ns | 7.5 | 5.3 |
| tap_loading | 10 ps steps instead of 2 ps | 4.6 | 0.8 |
| park_loop | settled run 300 ns instead of 1 us, release run 240 ns instead of 440 ns | 2.2 | 0.8 |
| bias_loop | park level from 100 to 140 ns of a 140 ns run instead of 160 to 200 ns | 1.4 | 0.8 |
| input_buffer | 10 ps steps instead of 2 ps, run ends at 8 ns | 0.7 | 0.1 |
| loop_gain | none | 5.7 | 5.7 |
| headroom | none | 3.8 | 3.8 |
| power_up | none | 4.6 | 4.6 |
| pfd_release | none | 1.3 | 1.3 |

Over the four corners the benches of this table other than bias_startup and bias_loop come to about
90 minutes against 121 before, with the unchanged benches counted at their CI minutes. That is still
about three times the 30 minutes that Architecture, section 10, gives the project's benches with the
converter and layout checks. bias_startup takes about 3.5 minutes a run against its 2, and bias_loop
stays within its minute.

## Figures before and after

Two circuit changes landed while this work ran: the replica amplifier at four cell currents (6eb515c)
and the park level from two load copies with the park detector's supply cut (b7c5c13). The after
figures include them, so they differ from the CI run for that reason too. The deck changes alone are
shown in the sections that follow. The after runs cover tt and ss_hot, and ss_cold for bias_startup and
bias_loop, the corner of the CI run's worst phase margin.

| Row | Corner | Before (CI) | After (`signoff sim`) |
|---|---|---|---|
| bias_startup (ns) | tt | 77.51 | 50.83 |
| bias_startup (ns) | ss_hot | 104.49 | 72.47 |
| bias_startup (ns) | ss_cold | 76.49 | 49.21 |
| relock_periods | tt | 1.00282 | 1.00262 |
| relock_periods | ss_hot | 1.00647 | 1.00635 |
| span_move (ps) | tt | 1.27 | 1.44 |
| span_move (ps) | ss_hot | 3.51 | 2.61 |
| park_start (ns) | tt | 45.19 | 45.03 |
| park_start (ns) | ss_hot | 49.45 | 54.03 |
| bias_stability (deg) | tt | 78.00 | 72.02 |
| bias_stability (deg) | ss_hot | 78.11 | 71.77 |
| bias_stability (deg) | ss_cold | 76.09 | 69.96 |
| bias_bandwidth | tt | 4.095 | 6.369 |
| bias_bandwidth | ss_hot | 3.427 | 5.280 |
| bias_bandwidth | ss_cold | 5.561 | 7.936 |
| ref_buffer_skew (ps) | tt | 0.838 | 0.865 |
| ref_buffer_skew (ps) | ss_hot | 4.204 | 4.104 |

## bias_startup

The line's input is tied to VDD and VSS instead of the REF buffer, so each cell and converter stands fully
switched as between two edges. VBN still sees the same tails and wiring at the same operating point,
while replica_bias, park_bias and the buffer keep running. Two capacitors of 10 fF stand for the line's
input gates on the buffer (an estimate from the s2d cell's input devices and wiring). Scratch decks made
from the CI run's ss_hot folder, all at 20 ps steps, gave these start times after the 10 ns ramp, each
against the live value of its own kind of run.

| Line | Live VBN (V) | Start after 10 ns ramp (ns) |
|---|---|---|
| clocked (CI run) | 0.64818 | 104.49 |
| held still | 0.64822 | 104.61 |

The live and 10 ns runs were 400 ns long, and VBN's REF-period mean settles within 0.2 % by 80 ns in the
live run at every corner. Cutting the CI run's waveforms to 250 ns (live value from 150 to 250 ns) gives
77.51, 104.45, 76.49 and 67.97 ns at tt, ss_hot, ss_cold and ff_cold, against 77.51, 104.49, 76.49 and
67.97 ns. The 1 us ramp's figure is 0 at every corner. After the ramp ends VBN stays within 0.25 % of the
live value, against the 1 % band, so the run now ends 150 ns after the ramp.

The 1 us ramp also runs at steps of up to 500 ps. With the line held still, 1.3 us of that ramp took
72 s of CPU at 500 ps and 102 s at 100 ps, where the 10 ns ramp at 20 ps ran at about 270 s per
microsecond. No tight run of the whole ramp was made, since 1.15 us at 1 ps steps would take over an
hour. Instead the 10 ns ramp was run with the line held still at several steps and compared with a run at
1 ps and reltol 1e-5. The greatest difference of VBN's REF-period mean over the first 195 ns was 0.17 mV
at 20 ps and 1.03 mV at 500 ps. On the 1 us ramp VBN's worst distance from the live value after the ramp
was 0.249 % in the CI run and 0.254 % at 500 ps (0.262 % at ss_hot in the after run). Both are far
inside the band of about 6.5 mV. The live and 10 ns runs stay at 20 ps.

| Step of the 10 ns ramp | Start (ns), live value of the 20 ps run | VBN against the tight run (mV) |
|---|---|---|
| 1 ps, reltol 1e-5 | 104.49 | |
| 20 ps | 104.61 | 0.17 |
| 200 ps | 105.12 | 1.25 |
| 500 ps | 105.00 | 1.03 |
| 20 ps with `bypass=1` | 106.09 | |

At 200 ps the start time moves by 0.6 ns, several times the 20 ps run's 0.12 ns, which is why the 10 ns
ramp keeps its step. Device bypass (`.options bypass=1`) cut the CPU time of the held line by a third at
20 ps and by half at 200 ps, but moved the start time by 1.6 ns at 20 ps, and is not used.

The same comparison on the after circuits, with scratch decks copied from the `signoff sim` folder at
ss_hot and live and 10 ns runs of 250 ns, gave 72.35 ns with the line clocked and 72.47 ns with it held
still.

## Steps checked against a tight run

Each candidate step was run beside a run at 1 ps steps and reltol 1e-5 from the same deck, and the worst
difference of the crossing times that the bench measures is given.

| Bench | Corner | Step | Worst crossing move (ps) | Figure, candidate and tight |
|---|---|---|---|---|
| input_buffer | ss_hot | 2 ps (before) | 0.01 | skew 4.204, 4.208 ps |
| input_buffer | ss_hot | 10 ps | 0.13 | skew 4.130, 4.208 ps |
| input_buffer | tt | 10 ps | 0.15 | skew 0.867, 0.842 ps |
| tap_loading | ss_hot | 2 ps (before) | 0.21 | span_move 3.51, 3.49 ps |
| tap_loading | ss_hot | 5 ps | 0.12 | span_move 3.48, 3.49 ps |
| tap_loading | ss_hot | 10 ps | 0.39 | span_move 3.49, 3.49 ps |
| loop_gain, line runs | ss_hot | 10 ps (before) | 0.88 | span difference 230.27, 230.45 ps |
| loop_gain, line runs | ss_hot | 20 ps | 1.80 | span difference 230.36, 230.45 ps |
| loop_gain, first pump run | ss_hot | 20 ps (before) | 1.8 (UP rise) | V_CTRL step 8.443, 8.428 mV |
| loop_gain, first pump run | ss_hot | 100 ps | 38 (UP rise) | V_CTRL step 8.351, 8.428 mV |

The loop_gain comparisons ran the line gain pair and the pump packets at the CI run's lock level, and
the tight pump deck was stopped after its first packet. input_buffer and tap_loading take 10 ps. The
loop_gain line runs at 20 ps move tap times by more than 1 ps, as "Time step of the line_inl and
supply_step testbenches" found for the line, and saved only a fifth of their time, since the switching
line keeps the steps short anyway. A 100 ps limit on the pump runs moved UP's rise by 38 ps and the
V_CTRL step by 0.9 %. loop_gain therefore keeps its steps, and so does headroom, whose lock search is the
same span measurement on the same line.

## Shorter windows

A transient cut short is the same waveform up to its new end, so a shorter window changes a figure
only through what the figure reads near the end.

park_loop reads the settled VPARK as the mean of the last 100 ns. VPARK is within 0.05 % of it 121 ns into
the settled run at ss_hot in the CI run and 104 ns in the after run, so that run ends at 300 ns. The
release run ends 200 ns after RST rises, twice the row's limit. Cut to these lengths, the CI run's
waveforms give the same park start at all four corners (45.19, 49.45, 43.31 and 23.07 ns).

rst_pulse reads the mean span of the last 42 ns and needs ten locked edges before that. In the after
runs RSTI fell 167 ns (tt) and 187 ns (ss_hot) after the pulse ended, against 131 ns in the CI run, and
the line held one period from 195 ns and 231 ns after the pulse ended. A first cut to 320 ns left
ss_hot with only about ten locked edges, so the run now ends at 400 ns, which leaves about 30.

bias_loop takes the park level as VPARK's mean over ten REF periods with RST high. The CI run averaged
from 160 to 200 ns of a 200 ns run. Both windows were run on the after circuits, the old one in scratch
decks copied from the `signoff sim` folders. They gave park levels of 0.923244 V (old) and 0.923233 V
(new) at tt and 0.806016 V and 0.806316 V at ss_hot, and the same bandwidth_ratio (6.369 and 5.280) and
worst phase margin (72.02 and 71.77 degrees) at both corners.

## Left as they were

loop_gain and headroom each run five 16 ns lock searches, and loop_gain adds four line-gain and four
pump runs, each with an operating point of the whole line. A tighter search bracket would save a run,
but in a crossing-corner `signoff sim` run of headroom the lock estimate missed by 180 mV (ff_hot_low),
so the bracket stays. headroom's park run waits 180 ns for the park level and took 82 s of the bench's
187 s in a timed scratch copy of the CI deck at ss_hot. The park level drifted by up to 22 mV between
150 and 196 ns at ss_cold in the CI run, so that run was not shortened. power_up runs to a fixed 160 ns
after its reset release, which is the row's own time. pfd_release's 59 short runs take about a minute,
and its reset pulse rows sit within 5 ps of their limits, so its step stays.

Runs: the figures here are from scratch decks made from the CI run's folders (commit f414cfb circuits)
and from `signoff sim` runs of 2026-12-25 on the working tree after commit 6eb515c; each paragraph and
table says which.

## Tail fingers and the tdc, supply_step and rst_pulse windows

The CI run of commit 78e9f77 took 36 minutes and 257 CPU-minutes, with the runs adding up to 245
minutes, of which tdc took 82. Two kinds of change followed.

The extracted line is simulated one finger a device, and its 504 devices were about half of every
bench that holds the whole IP. The tails went from twelve 4 um fingers to six 8 um fingers, which brings
the drawn unit from 24 to 18 devices (378 in the line) and its area from 3941 to 4602 um2. The kit bins
its models by finger width, 4 um falling in the bin from 3 to 5 um and 8 um in the bin from 7 um, so the
wider finger is a different device. With only the line and replica tails changed, the VBN-gated mirrors
on 4 um fingers carried other currents from the same VBN: the supply_step shift at tt rose from 89.5 to
95.1 ps and the tap-0 converter delay from 635 to 661 ps. Every VBN-gated mirror now uses 8 um fingers as
well (replica amplifier bias, converter tails and sinks, converter copies, charge pump and cp_buffer
mirrors, park_bias's cell-tail copies), which restores the ratios.

The windows were cut where the figures had settled. tdc now holds RST for 200 ns instead of 250 ns and
places its intervals from REF edge 73 instead of 113, so the run ends at 620 ns instead of 780 ns. The
line runs within 7 ns of the start at every corner, and the lock came 20 to 48 ns after the release in
the CI run. supply_step holds the raised supply for 20 cycles instead of 40 and ends at 260 ns instead
of 420 ns. In the CI run tap 16 was within about 1 ps of its new delay 70 ns after either step at tt and
ss_cold, and the worst shift is on the first two REF edges after a step. rst_pulse ends at 350 ns
instead of 400 ns, with about 20 locked edges left after the slowest relock of the CI run (ss_hot).

The figures at tt before and after are given below. The finger change is compared on the shortened
benches, and each window change on the circuits with 8 um fingers, old deck against new.

| Figure at tt | CI run, 4 um fingers | 8 um fingers, old deck | 8 um fingers, new deck |
|---|---|---|---|
| supply_step shift (ps) | 89.5 | 90.85 | 90.85 |
| rst_pulse relock_periods | 1.00262 | 1.00212 | 1.00212 |
| tdc span (ns) | 4.0066 | 4.0066 | 4.0059 |
| tdc park (ns) | 3.086 | 3.061 | 3.061 |
| tdc lock_ns | 31.66 | 31.66 | 29.66 |
| tdc power (mW) | 3.421 | 3.404 | 3.405 |
| tdc converter_match (ps) | 4.21 | 4.39 | 4.37 |
| tdc coding error, worst (LSB) | 0.54 | 0.54 | 0.54 |
| stack_headroom at ss_cold (mV), stale probes | 67.7 | | 68.2 |
| stack_headroom at ss_cold (mV), probes at the cell's sizes | | | 65.2 |

The new decks leave supply_step and rst_pulse unchanged to every printed digit, and every tdc event
lands at the same phase after tap 0. The tdc lock time is measured from RST's fall, and RSTI now falls
nearer to it. The headroom bench's probes had been left at a 36 um tail and a 4 um pair. They now take the cell's
48 um tail and 2 um pair, which gives 65.2 mV at ss_cold against 68.2 mV with the old probes. The tdc run at tt took 13.3 minutes against 19.1 minutes for the old deck, both
with six to eight other simulations on the machine.

Runs: `signoff sim` of 2026-12-25 on commit 0754d67, at tt unless named. build/t6_short_tt (supply_step,
only the line and replica tails at 8 um); in a second checkout of the same circuits, build/x6_ss_tt and
build/x6_oldshort_tt (supply_step and rst_pulse, new and old decks) and build/x6_tdc_tt and
build/x6_oldtdc_tt (tdc, new and old decks); build/t7_head_ssc and build/t8_head_ssc (headroom at
ss_cold, old and mended probes); build/t7_rst_tt (rst_pulse).
