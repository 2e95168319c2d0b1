# Lock estimate of the block benches at the crossing corners

Seven of the benches run at the crossing corners take V_CTRL from a lock estimate fitted on supply and
temperature alone:

    V_CTRL = 0.564 V + 2 mV/K * (T + 40 C) + 1.44 * (VDD - 1.62 V)

input_buffer, diff2cmos and held_swing hold V_CTRL there, cp_buffer sweeps from 0.2 V below it to 0.11
V above it, bias_loop takes it as the lock level, park_loop presets V_CTRL to it, and headroom starts
its lock search 80 mV either side of it. loop_gain, rst_pulse, supply_step, tap_loading, sampler_load
and jitter use the same fit and were not run at the crossings.

The fit was made at the four sign-off corners, where the slow process comes with the low supply and
the fast process with the high one. Its supply slope of 1.44 therefore carries the process shift as
well. At the crossing corners process and supply part, and the estimate lands near another corner's
lock level.

## Estimate against the lock level

The lock level below is the one that the headroom bench's own search found on the loaded, extracted
line (tap-0 to tap-16 span of 4.000 ns on the third REF edge). At ss_cold_high that search failed, and
the level is from a scratch run of the same deck with the search started at 0.923 V.

| Corner | Estimate (V) | Lock level (V) | Estimate less lock (mV) |
|---|---|---|---|
| ss_cold_high | 1.082 | 0.923 | +159 |
| ff_hot_low | 0.854 | 1.032 | -178 |
| ss_passives_low | 0.957 | 0.873 | +84 |
| ff_passives_high | 0.957 | 1.043 | -86 |

At the slow corners the estimate leaves the line too slow to reach tap 16 within a bench's window. At
the fast corners it gives the line a swing 0.09 to 0.18 V larger than at lock.

## Effect on the benches

The benches that failed or printed a figure away from lock are listed below. The failures are those of
the crossing run of 2026-12-25 (13:30 UTC, design at commit fdb56f2).

| Bench | Corner | What the estimate did |
|---|---|---|
| headroom | ss_cold_high | The whole first bracket (1.002 to 1.162 V) left tap 16 without an edge in 16 ns, the regula falsi divided by zero, and the run failed. |
| headroom | ss_passives_low | The bracket (0.877 to 1.037 V) missed the lock, which the search then reached by extrapolation (0.8726 V, span 3.999 ns). The bench's own message on the missed bracket begins with "Error:", so signoff voided the run. |
| bias_loop | ss_cold_high, ss_passives_low | The lock swing and the sweep around it (0.79 to 0.95 V) lie below the replica's operating range, where the loop gain at DC is -30 to -47 dB. The unity-gain measure found nothing and the run failed, so both the replica phase margin row and the bandwidth row have no value there. |
| bias_loop | ff_hot_low | The lock point was taken at a 0.77 V swing instead of 0.59 V. The bandwidth ratio printed 5.07 and met its row, but it is 4.18 at the lock level (note on the replica loop bandwidth at ff_hot_low). |
| diff2cmos | ss_cold_high | The converter's OUT rose 2.8 ns after its tap edge and did not fall within the run, so the run failed. |
| held_swing | ss_cold_high, ss_passives_low | The line was too slow for the measured tap-16 edges to come within the run, and the run failed. |
| held_swing | ff_hot_low, ff_passives_high | The runs passed with spans of 1.46 and 2.11 ns, not a locked line. |
| cp_buffer | ff_hot_low | The sweep (0.654 to 0.954 V) left out the park level (1.003 V) and the lock level. |
| input_buffer, park_loop | every crossing | The line's bias and the park start were taken off lock. The rows were met. |

## Figures at the lock level

Scratch copies of the run folders' decks were run with the estimate replaced by the corner's lock
level (ngspice -b with signoff's start-up file, 2026-12-25, 14:00 to 14:09 UTC). Every bench ran, and
every row but two was met. The headroom row, missed through the replica pair that is in triode by
design, stays open in the pending list. The bandwidth row at ff_hot_low is taken up in its own note.

| Figure | Limit | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| ref_buffer_skew (ps) | at most 5 | 3.793 | 4.151 | 0.822 | 1.806 |
| bias loop phase margin, worst of sweep (deg) | at least 60 | 67.8 | 75.2 | 68.9 | 74.1 |
| bias loop bandwidth ratio | at least 5 | 9.28 | 4.18 | 7.50 | 5.69 |
| cp_buffer phase margin (deg) | at least 60 | 90.7 | 97.6 |  | 98.1 |
| park_start from the lock level (ns) | at most 100 | 30.5 | 47.0 |  |  |
| headroom (mV) | at least 50 | -72.3 |  | -26.7 |  |
| stack_headroom (mV) | at least 50 | 363.2 |  | 342.9 |  |
| diff2cmos delay, rise (ps) | no row | 556 | 687 | 647 | 584 |
| held_swing span (ns) | no row | 3.993 | 4.026 | 4.012 | 4.020 |
| held_swing loaded shift for +50 mV (ps) | no row | -14.7 | -16.9 | -15.2 | -17.7 |

Blank cells were not run again. There the crossing run's figure was already taken at the lock level,
or, for park_start, the larger offsets at the other two corners moved it by 1 ns at most.

## Fix in the benches

Not made here. The benches need a lock level that carries the process. Two ways serve:

- A short lock search on the loaded line, as the headroom bench has, but opened with a bisection over
  0.4 to 1.4 V until both ends bracket 4 ns, so that no corner can leave the bracket. The headroom
  bench's message on a missed bracket should then no longer begin with "Error:". For the benches that
  take a second or two (diff2cmos, cp_buffer), the search costs more than the bench.
- A fit with a process term. The four lock levels above, with those that the benches' comments give
  for the sign-off corners (0.96 V tt, 0.56 V ss_cold, 0.85 V ss_hot, 1.08 V ff_cold), fit
  V_CTRL = V_P + 1.0 * (VDD - 1.62 V) + 2 mV/K * (T + 40 C) within 22 mV, with V_P of 0.56 V at ss,
  0.65 V at tt and 0.72 V at ff. A deck sees only the models of its process, so V_P needs a corner
  parameter, which the locked corners do not carry.

At the sign-off corners, where the fit was made, every one of these rows had a value in the CI run of
commit f414cfb.
