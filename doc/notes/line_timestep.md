# Time step of the line_inl and supply_step testbenches

The line_inl deck was run from its own start state (V_CTRL preset, loop running) over the first
10 ns at several settings, and the tap crossings were compared with a run at reltol = 1e-5 and a
1 ps maximum step. The window holds two tap-0 edges and the first full pass of the line, and every
run started from the same operating point. The results below are the worst differences over all
17 taps, as absolute crossing times and as times from tap 0 of the same edge.

| Maximum step | reltol | Tap time (ps) | From tap 0 (ps) | CPU for 10 ns (s) |
|---|---|---|---|---|
| 200 ps | 1e-3 | 68.9 | 63.4 | 6.8 |
| 50 ps  | 1e-3 | 14.0 | 8.4  | 7.5 |
| 20 ps  | 1e-3 | 1.5  | 1.6  | 14.6 |
| 20 ps  | 1e-4 | 1.2  | 1.7  | 14.3 |
| 20 ps  | 1e-5 | 1.4  | 1.7  | 24.0 |
| 10 ps  | 1e-3 | 0.4  | 0.7  | 20.3 |

The error follows the step and hardly the tolerance. line_inl therefore runs at a 10 ps maximum
step with the default reltol, which keeps the taps within 1 ps.

supply_step runs at 20 ps, because 580 ns at 10 ps would take about 19 CPU minutes against its
12 minute budget. Its figure is the difference of two tap-16 delays of the same circuit a few
cycles apart, which share most of the 1.5 ps error, but this is not shown by a run.

The CPU times were taken with five other simulations sharing the machine.

Runs: unless a paragraph names its run, the figures here are from schematic simulations (single-bench `signoff sim` runs and scratch decks) made on the design as it stood when this note was first committed (f09a162, 2026-12-25); where the README's CI run gives a figure of the same row, that run supersedes them.

## Integration error against a tight run

A second study asked whether the error comes from the integration or from reading crossings
between saved points, over more settings and with the loop running. Scratch decks were made from
the CI run of 2026-12-25 (commit f414cfb) for line_inl samples 1 and 15 and for supply_step at tt,
and each was compared with the same deck at reltol 1e-5 and a 1 ps maximum step. These scratch
decks ran without the sign-off's ngspice start-up file, which sets `ngbehavior=hsa`. That mode draws
different mismatch from the same seed, so the two line_inl runs are mismatch samples of their own
and not the sign-off's samples 1 and 15. Each comparison is between settings of the same circuit.

The error is the integration's. Crossings taken from a cubic through the two saved points on each
side of a crossing agree with the linear interpolation of the measurement within 0.3 ps up to 50 ps
steps and within 0.9 ps at 100 ps, against errors of 13 and 62 ps there, so the saved points
themselves are late. The trapezoidal rule at a fixed step slows every cell a little, and the error
adds up along the line. The step control does not see it. With the default chgtol of 1e-14 C the
charge tolerance exceeds the charge on the femtofarad tap nodes, so the truncation error never
limits the step, and reltol changes nothing. A smaller chgtol hands the step to the step control,
but it places its points worse than a fixed maximum step does. At chgtol 1e-17 the run took 1454
points for 7.1 ps, where a fixed 10 ps step took 2068 points for 0.85 ps. Gear integration was worse
than the trapezoidal rule in both forms tried. Looser Newton tolerances saved 2 to 6 % of the
iterations, and the looser of the two moved the taps by 4 ps. Device bypass moved them by 40 ps.

The table gives the worst difference over all 17 taps in the first 20 ns of sample 1, from the
deck's start state.

| Settings                        | Tap time (ps) | From tap 0 (ps) | Points | Iterations | Analysis (s) |
|---------------------------------|---------------|-----------------|--------|------------|--------------|
| 1 ps, reltol 1e-5 (reference)   |               |                 | 20068  | 55413      | 332          |
| 10 ps                           | 0.85          | 1.10            | 2068   | 8265       | 46           |
| 12.5 ps                         | 0.92          | 1.37            | 1668   | 7096       | 56           |
| 15 ps                           | 1.11          | 1.75            | 1408   | 6344       | 20           |
| 20 ps                           | 1.63          | 2.72            | 1068   | 5388       | 46           |
| 50 ps                           | 12.9          | 15.2            | 474    | 3656       | 24           |
| 100 ps                          | 61.8          | 50.2            | 309    | 3192       | 38           |
| 200 ps                          | 108.9         | 96.6            | 258    | 3173       | 30           |
| 200 ps, chgtol 1e-15            | 41.0          | 41.1            | 526    | 4462       | 24           |
| 200 ps, chgtol 1e-16            | 14.6          | 15.0            | 909    | 5961       | 36           |
| 50 ps, chgtol 1e-16             | 10.2          | 10.3            | 980    | 6037       | 35           |
| 200 ps, chgtol 1e-17            | 7.1           | 7.5             | 1454   | 8146       | 53           |
| 200 ps, chgtol 1e-16, gear      | 19.9          | 20.2            | 1604   | 9076       | 61           |
| 20 ps, gear, maxord 6           | 7.1           | 9.4             | 1068   | 5845       | 41           |
| 10 ps, reltol 3e-3              | 0.86          | 1.11            | 2068   | 8073       | 79           |
| 10 ps, vntol 1e-5, abstol 1e-10 | 4.1           | 3.5             | 2068   | 7745       | 94           |
| 10 ps, bypass=1                 | 40.3          | 36.8            | 2068   | 7349       | 57           |

Analysis seconds are ngspice's own count. Other simulations held the machine's load average at 10
to 13 on its 8 cores through these runs, and runs of equal work differed by up to a factor of two,
so the Newton iterations are the measure of cost.

With the loop running, sample 1 ran 64 ns from the deck's start of 0.950 V and sample 15 ran 56 ns
from 0.955 V. In these scratch samples both starts lay past the lock, so the line first swung up to
1.5 ns long and was still pulling in at the end. The late edges are those from 40 ns (sample 1) and
36 ns (sample 15) on, after nine to ten cycles of loop action. The INL column is the largest change of any
edge's endpoint-fit INL over the run.

| Sample | Step    | Tap time, all edges (ps) | Tap time, late edges (ps) | From tap 0, late edges (ps) | INL (LSB) | Iterations |
|--------|---------|--------------------------|---------------------------|-----------------------------|-----------|------------|
| 1      | 1 ps    |                          |                           |                             |           | 181692     |
| 1      | 10 ps   | 0.85                     | 0.43                      | 0.26                        | 0.0003    | 23740      |
| 1      | 12.5 ps | 0.92                     | 0.74                      | 0.28                        | 0.0003    | 19929      |
| 1      | 15 ps   | 1.11                     | 0.70                      | 1.02                        | 0.0004    | 17469      |
| 1      | 20 ps   | 2.99                     | 1.58                      | 1.59                        | 0.0007    | 14377      |
| 15     | 1 ps    |                          |                           |                             |           | 159497     |
| 15     | 10 ps   | 0.65                     | 0.39                      | 0.62                        | 0.0002    | 19911      |
| 15     | 12.5 ps | 0.77                     | 0.58                      | 1.04                        | 0.0003    | 16765      |
| 15     | 15 ps   | 1.30                     | 1.19                      | 1.08                        | 0.0003    | 14579      |
| 15     | 20 ps   | 1.87                     | 1.60                      | 2.93                        | 0.0008    | 11837      |

The supply_step deck at tt, started 10 mV short of its lock estimate, was run with the step moved
to 20 ns and the run ending at 34 ns, so the line is still pulling in and the edges after the step
carry both. The tap columns are the worst differences of REF to tap 16 and REF to tap 0 over all
edges, and the shift is each edge's move against the last edge before the step.

| Step    | Tap 16 (ps) | Tap 0 (ps) | Worst shift (ps) | Shift against the reference (ps) | Points |
|---------|-------------|------------|------------------|----------------------------------|--------|
| 1 ps    |             |            | 169.05           |                                  | 34116  |
| 10 ps   | 0.67        | 0.42       | 168.92           | 0.12                             | 3516   |
| 20 ps   | 1.60        | 1.50       | 169.21           | 0.37                             | 1816   |
| 30 ps   | 4.67        | 2.79       | 167.25           | 2.62                             | 1240   |
| 40 ps   | 13.8        | 0.59       | 161.62           | 7.43                             | 963    |
| 50 ps   | 25.7        | 8.77       | 148.36           | 21.8                             | 808    |

line_inl now runs at a 12.5 ps maximum step. Its taps stay within 0.92 ps of the tight runs in all
four comparisons, no edge's INL moves by more than 0.0003 LSB, and it needs about 16 % fewer
iterations than 10 ps. Times from tap 0 move by up to 1.37 ps over the first 20 ns, but by at most
1.04 ps over the late edges. At 15 ps the taps move by 1.1 to 1.3 ps. supply_step keeps its 20 ps
step. Its shift stays within 0.4 ps of the tight run, though tap 16 itself moves by 1.6 ps, more
than the 1 ps that the architecture allows a tap time. A 10 ps step would bring tap 16 within 0.7 ps
and double the run.

## Start states and windows

In the CI run of f414cfb the 20 line_inl samples at tt locked with V_CTRL between 0.943 and 0.959 V,
so the old start of 0.950 V lay above the lock of samples 8, 13, 18 and 20. Six samples (2, 8, 13,
14, 18 and 20) first swung the line 1.1 to 1.4 ns long and settled within 40 ps of their span only
after 54 to 58 ns, while the other fourteen took 14 to 22 ns. V_CTRL now starts at 0.935 V, short of
every sample's lock, and the measuring window opens at 44 ns. Over the nine measured edges of the CI
run each sample's INL varied by less than 0.002 LSB, so five edges measure as well as nine. The run
ends at 67 ns, after the fifth edge has left tap 16.

The supply_step deck's lock estimate lands 3.8, 1.6 and 4.2 mV above the lock at tt, ss_hot and
ss_cold and 3.6 mV below it at ff_cold (V_CTRL at lock in the tdc runs of the CI run). From above,
the loop first swings the line 0.8 to 1.5 ns long and then rings for about 100 ns, which is why the
step came at 160 ns. V_CTRL now starts 10 mV short of the estimate, the step comes at 100 ns and the
run ends at 420 ns, with both levels still held 40 cycles. Since the shift is taken against the
cycles before the step, the measurement now fails a run whose span moves by more than 2 ps over
those five cycles, and prints that spread as drift_ps.

## tdc

tdc keeps its 20 ps maximum step. Its XSPICE devices make ngspice lower trtol from 7 to 1 for the
whole circuit, and the step control then holds about 40 % of the steps below 20 ps. A scratch copy
of the `signoff sim` tdc run at tt (2026-12-25, working tree after 6eb515c) with `set xtrtol=7`,
which keeps trtol at 7, ran beside it. It took 8.5 % fewer points and 15 % less CPU, but moved
span_ns from 4.0067 to 4.0105 ns, converter_match_ps from 4.21 to 4.34 and the event phases by 2
to 3 ps, so it is not used. Its run length is set by the first interval at 450 ns or later and the
eight intervals 40 ns apart, and the `signoff sim` run took 20.1 minutes with the load average
near 3.

## Run times and figures

Two circuit changes landed between the CI run and the new runs, the park level from two load copies
with the park detector's supply cut (b7c5c13) and the replica amplifier at four cell currents
(6eb515c). They changed the supply step response, and since the netlist changed, the same seeds now
draw other mismatch. The old and the new decks were therefore also run side by side on the new
circuit, as scratch copies of the `signoff sim` run folders with the sign-off's start-up file.

| Bench, run                                              | Old deck        | New deck        |
|---------------------------------------------------------|-----------------|-----------------|
| line_inl, CI run, eight runs at once (min per sample)   | 4.8             |                 |
| line_inl, `signoff sim` -j 3, load 5 to 6 (min)         |                 | 1.2 to 1.8      |
| line_inl sample 1, scratch, load 2 to 4 (CPU s)         | 147             | 74              |
| supply_step at tt, CI run (min)                         | 8.8             |                 |
| supply_step at tt, `signoff sim`, load 7 to 9 (min)     |                 | 5.1             |
| supply_step at tt, scratch, load 1 to 3 (CPU s)         | 291             | 242             |

Scaled by the scratch runs, the CI run would take about 2.4 minutes for a line_inl sample and
7.3 minutes for supply_step.

| Figure               | CI run, old deck       | New circuit, old deck | New circuit, new deck  |
|----------------------|------------------------|-----------------------|------------------------|
| line_inl, worst INL  | 0.379 LSB (sample 4)   |                       | 0.446 LSB (sample 3)   |
| line_inl, worst DNL  | 0.228 LSB (sample 15)  |                       | 0.246 LSB (sample 17)  |
| line_inl, span       | 3.956 to 4.079 ns      |                       | 3.965 to 4.070 ns      |
| line_inl, lock_ns    | 13.7 to 57.7 ns        |                       | 21.7 to 29.7 ns        |
| sample 1 INL, DNL    |                        | 0.2784, 0.1125 LSB    | 0.2787, 0.1126 LSB     |
| sample 1 span        |                        | 3.9816 ns             | 3.9807 ns              |
| sample 3 INL, DNL    |                        | 0.4460, 0.1649 LSB    | 0.4463, 0.1650 LSB     |
| sample 3 span        |                        | 4.0473 ns             | 4.0471 ns              |
| supply_step at tt    | 128.8 ps               | 89.50 ps              | 89.45 ps               |
| supply_step, ss_hot  | 120.0 ps               |                       | 89.28 ps               |
| supply_step, ff_cold | 132.4 ps               |                       | 89.69 ps               |

On the same circuit the new decks move INL and DNL by at most 0.0003 LSB, a span by 0.9 ps and the
supply step by 0.05 ps. With the new start the first spans of the line_inl samples were 3.10 to
3.64 ns, and every sample was within 40 ps of its span by 30 ns without swinging more than 21 ps
past it. Their V_CTRL locked between 0.946 and 0.967 V. The drift before the supply step was 0.07,
0.05 and 0.01 ps at tt, ss_hot and ff_cold. ss_cold was not run with the new supply_step deck.

Runs: the tables of this note's later sections come from scratch decks of 2026-12-25 made from the CI
run of f414cfb, from `signoff sim` runs of line_inl (all 20 samples at tt), supply_step (tt,
ss_hot and ff_cold) and tdc (tt) of 2026-12-25 on the working tree after 6eb515c, and from scratch
copies of those run folders. Other simulations shared the machine throughout, at the load averages given.
