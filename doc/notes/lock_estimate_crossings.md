# Lock estimate of the block benches at the crossing corners

Thirteen benches take V_CTRL from a lock estimate that was fitted at the four sign-off corners on
supply and temperature alone:

    V_CTRL = 0.564 V + 2 mV/K * (T + 40 C) + 1.44 * (VDD - 1.62 V)

The estimate now carries a process term as well, which is described in the last section. Seven of
these benches are run at the crossing corners. input_buffer, diff2cmos and held_swing hold V_CTRL
there, cp_buffer sweeps from 0.2 V below it to 0.11 V above it, bias_loop takes it as the lock level,
park_loop presets V_CTRL to it, and headroom starts its lock search 80 mV either side of it. loop_gain,
rst_pulse, supply_step, tap_loading, sampler_load and jitter use the same estimate and were not run at
the crossings.

The fit was made at the four sign-off corners, where the slow process comes with the low supply and
the fast process with the high one. Its supply slope of 1.44 therefore carries the process shift as
well. At the crossing corners process and supply part, and the fit on supply and temperature lands
near another corner's lock level.

## Estimate against the lock level

The lock level below is the one that the headroom bench's own search found on the loaded, extracted
line (tap-0 to tap-16 span of 4.000 ns on the third REF edge) in the crossing run of commit fdb56f2.
At ss_cold_high that search failed, and the level is from a scratch run of the same deck with the
search started at 0.923 V. The estimate is the fit on supply and temperature alone.

| Corner | Estimate (V) | Lock level (V) | Estimate less lock (mV) |
|---|---|---|---|
| ss_cold_high | 1.082 | 0.923 | +159 |
| ff_hot_low | 0.854 | 1.032 | -178 |
| ss_passives_low | 0.957 | 0.873 | +84 |
| ff_passives_high | 0.957 | 1.043 | -86 |

At the slow corners the estimate leaves the line too slow to reach tap 16 within a bench's window. At
the fast corners it gives the line a swing 0.09 to 0.18 V larger than at lock.

## Effect on the benches before the process term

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

Scratch copies of that run's decks were run with the estimate replaced by the corner's lock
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

## Process term

The estimate subtracts a term that carries the process:

    V_CTRL = 0.564 V + 2 mV/K * (T + 40 C) + 1.44 * (VDD - 1.62 V) - 0.085 V * (P + (VDD - 1.80 V) / 0.18 V)

P is a process index, the kit's nfet threshold shift sw_vth0_sky130_fd_pr__nfet_01v8 over 15 mV. The
corner's parameter file sets it to +1 at ss, 0 at tt and -1 at ff, and every deck sees it because the
sign-off header includes that file. At the sign-off corners the process moves with the supply. tt at
1.80 V, ss at 1.62 V and ff at 1.98 V each give P + (VDD - 1.80 V) / 0.18 V = 0, so the term vanishes
there and no sign-off bench is biased differently. At the crossing corners the sum is +2 at
ss_cold_high, -2 at ff_hot_low, +1 at ss_passives_low and -1 at ff_passives_high, and the term takes
back the process share of the supply slope.

The estimate is defined once, as the function vctrl_estimate in benches/lock_estimate.spice, which
every one of the thirteen decks includes and evaluates in a B-source. bias_loop and supply_step,
which need the value inside .control, read that source's node.

A scratch deck that held the estimate lines of all thirteen decks with the kit's parameter files
printed the former estimate at tt, ss_hot, ss_cold and ff_cold (0.9572, 0.8540, 0.5640 and 1.0824 V),
with no deck off by more than 1e-15 V. The bias_loop bench at the four sign-off corners (2026-12-25, 19:33 to
19:35 UTC, run folder build/h3_signoff_bias_loop) echoed the same four levels as its lock level.

The coefficient of 85 mV was checked against the lock levels. A least-squares fit gives 84.5 mV on the
levels of the table above and 83.9 mV on those of the run below. 85 mV is kept, because the residual
of about -10 mV that ss_cold_high and ff_hot_low share has the same sign at both, and no slope takes it
out.

The crossing run of 2026-12-25 (19:03 to 19:27 UTC, run folder build/crossings) was made on commit
0754d67 with the process term in the benches. Its lock levels are again those of the headroom bench's
search, and they are compared with the estimate below.

| Corner | P + (VDD - 1.80 V) / 0.18 V | Fit on supply and temperature (V) | Estimate (V) | Lock level (V) | Estimate less lock (mV) |
|---|---|---|---|---|---|
| ss_cold_high | +2 | 1.0824 | 0.9124 | 0.9248 | -12.4 |
| ff_hot_low | -2 | 0.8540 | 1.0240 | 1.0316 | -7.6 |
| ss_passives_low | +1 | 0.9572 | 0.8722 | 0.8741 | -1.9 |
| ff_passives_high | -1 | 0.9572 | 1.0422 | 1.0428 | -0.6 |

Against the lock levels of commit fdb56f2 the estimate is off by -10.6, -8.0, -0.8 and -0.8 mV in the
same order.

Every one of the 48 runs gave its figures. headroom, bias_loop and held_swing now give values at
ss_cold_high and ss_passives_low, and diff2cmos at ss_cold_high. headroom's first bracket holds the lock
at every corner, so its search no longer extrapolates. cp_buffer's sweep at ff_hot_low (0.824 to
1.124 V) now takes in the park level (1.003 to 1.007 V in the other benches) and the lock level.

Three things remain, and none of them is a failed run.

- The headroom row is missed at ss_cold_high (-72.6 mV), ss_passives_low (-27.2 mV) and
  ff_passives_high (43.8 mV). In each case the worst device is the replica's pair device, which is in
  triode by design, and the row stands open in the pending list. stack_headroom is met everywhere.
- The bias_bandwidth row is missed at ff_hot_low, with a ratio of 4.52 against 5 at the estimate,
  7.6 mV below the lock level. The note on the replica loop bandwidth at ff_hot_low takes this up.
- held_swing's line is still short of lock at ss_cold_high and ff_hot_low, with spans of 3.569 and
  3.779 ns, against 3.938 and 3.980 ns at the passives corners. The span is steep in V_CTRL there. At
  ss_cold_high the headroom search saw 3.56 ns at 0.9124 V and 4.04 ns at 0.9259 V, about 35 ps a
  millivolt. Its supply-step figures, which no row judges, are therefore taken with the span 0.2 to
  0.45 ns short of lock. A second term of about +2.5 mV * (P + (VDD - 1.80 V) / 0.18 V)^2 would also
  vanish at the sign-off corners and take out most of the shared residual. It has not been tried.
