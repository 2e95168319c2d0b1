# luatapline crossing runs

luatapline is a delay-locked time-to-digital converter with a 250 ps LSB on SKY130 at 1.8 V. A line of
16 replica-biased cells is locked to the 4 ns period of a 250 MHz reference. Its sign-off corners pair
the slow process with the low supply and the fast process with the high one. The crossing runs take
each block's shortest bench once, outside CI, to corners that the specification's supply and
temperature ranges also allow, where process, supply, temperature and passives part. A block that
stops working there, or misses a row, is listed in section 5 with its cause.

## 1 Corners

The four crossing corners are defined in crossings/luatapline.toml as follows.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | -40 | high |
| ff_hot_low | ff | 1.62 | 105 | low |
| ss_passives_low | ss | 1.80 | 27 | low |
| ff_passives_high | ff | 1.80 | 27 | high |

## 2 Benches

Each block is represented by the bench below. Every bench that includes the delay line simulates the
drawn line's extraction (capacitance only), and every other block is a schematic. The crossing
configuration includes the locked limits, so the specification's replica phase margin row
(bias_stability) is judged beside the project's rows.

| Block | Bench | Rows judged |
|---|---|---|
| REF input buffer | input_buffer | ref_buffer_skew |
| tap converter | diff2cmos | none |
| sampler | sampler | none |
| event buffer | event_buffer | none |
| phase-frequency detector | pfd_release | pfd_pairing, pfd_start_lead, pfd_reset_pulse_min, pfd_reset_pulse_max |
| charge pump | charge_pump | none |
| park level amplifier | park_loop | park_stability, park_start |
| charge pump dummy-node buffer | cp_buffer | cp_buffer_stability |
| replica bias | bias_loop | bias_stability, bias_bandwidth |
| delay line, open loop | held_swing | none |
| line, replica and pump stacks | headroom | headroom, stack_headroom |
| park detector and reset stretcher, whole IP | power_up | power_up_release_span, power_up_lock |

## 3 Results

The figures below are from one run on 2026-12-25, 21:29 to 21:38 UTC, of commit e0d35db (48 runs,
46 CPU-minutes, run folder build/crossings):

    make crossings CROSSING_JOBS=8

This runs signoff sim on crossings/luatapline.toml with the twelve benches and the four corners, eight
at a time. A result of "failed" means the run gave no value, which signoff prints as not measured and
which counts here as a miss. Figures marked "no row" are printed by a bench that no row judges. Seven
of these benches bias the line from the lock estimate, which lands within 11 mV of the lock level
(section 4). No run failed.

### 3.1 ss_cold_high

The results at ss, 1.98 V and -40 C with high passives are given below.

| Bench | Figure | Limit | Value | Result |
|---|---|---|---|---|
| input_buffer | skew_ps | at most 5 ps | 3.426 | met |
| diff2cmos | delay_ps | none | 265.8 | no row |
| sampler | resolved | none | 8 of 8 | no row |
| event_buffer | resolved | none | 16 of 16 | no row |
| pfd_release | wrong_pairings | at most 0 | 0 | met |
| pfd_release | least_lead_ns | at most 0.3 ns | 0.1 | met |
| pfd_release | reset_pulse_min_ps | at least 150 ps | 198.5 | met |
| pfd_release | reset_pulse_max_ps | at most 300 ps | 198.9 | met |
| charge_pump | mismatch_pct | none | 5.96 | no row |
| park_loop | park_phase_margin_deg | at least 60 deg | 72.2 | met |
| park_loop | park_start_ns | at most 100 ns | 29.8 | met |
| cp_buffer | cp_buffer_phase_margin_deg | at least 60 deg | 91.6 | met |
| bias_loop | phase_margin_deg, worst | at least 60 deg | 67.7 | met |
| bias_loop | bandwidth_ratio | at least 5 | 10.42 | met |
| held_swing | loaded_shift_ps | none | -13.68 | no row, span 3.661 ns |
| headroom | headroom_mv | at least 50 mV | -72.1 | missed |
| headroom | stack_headroom_mv | at least 50 mV | 343.6 | met |
| power_up | span_release_ns | at most 3.7 ns | 3.198 | met |
| power_up | lock_periods | 0.95 to 1.05 | 0.993 | met |

### 3.2 ff_hot_low

The results at ff, 1.62 V and 105 C with low passives are given below.

| Bench | Figure | Limit | Value | Result |
|---|---|---|---|---|
| input_buffer | skew_ps | at most 5 ps | 4.172 | met |
| diff2cmos | delay_ps | none | 355.9 | no row |
| sampler | resolved | none | 8 of 8 | no row |
| event_buffer | resolved | none | 16 of 16 | no row |
| pfd_release | wrong_pairings | at most 0 | 0 | met |
| pfd_release | least_lead_ns | at most 0.3 ns | 0.1 | met |
| pfd_release | reset_pulse_min_ps | at least 150 ps | 214.6 | met |
| pfd_release | reset_pulse_max_ps | at most 300 ps | 215.2 | met |
| charge_pump | mismatch_pct | none | 5.02 | no row |
| park_loop | park_phase_margin_deg | at least 60 deg | 78.6 | met |
| park_loop | park_start_ns | at most 100 ns | 45.4 | met |
| cp_buffer | cp_buffer_phase_margin_deg | at least 60 deg | 98.7 | met |
| bias_loop | phase_margin_deg, worst | at least 60 deg | 74.7 | met |
| bias_loop | bandwidth_ratio | at least 5 | 4.60 | missed |
| held_swing | loaded_shift_ps | none | -19.31 | no row, span 3.884 ns |
| headroom | headroom_mv | at least 50 mV | 143.6 | met |
| headroom | stack_headroom_mv | at least 50 mV | 417.0 | met |
| power_up | span_release_ns | at most 3.7 ns | 3.377 | met |
| power_up | lock_periods | 0.95 to 1.05 | 1.006 | met |

### 3.3 ss_passives_low

The results at ss, 1.80 V and 27 C with low passives are given below.

| Bench | Figure | Limit | Value | Result |
|---|---|---|---|---|
| input_buffer | skew_ps | at most 5 ps | 0.534 | met |
| diff2cmos | delay_ps | none | 318.9 | no row |
| sampler | resolved | none | 8 of 8 | no row |
| event_buffer | resolved | none | 16 of 16 | no row |
| pfd_release | wrong_pairings | at most 0 | 0 | met |
| pfd_release | least_lead_ns | at most 0.3 ns | 0.1 | met |
| pfd_release | reset_pulse_min_ps | at least 150 ps | 240.2 | met |
| pfd_release | reset_pulse_max_ps | at most 300 ps | 240.9 | met |
| charge_pump | mismatch_pct | none | 4.80 | no row |
| park_loop | park_phase_margin_deg | at least 60 deg | 75.0 | met |
| park_loop | park_start_ns | at most 100 ns | 33.3 | met |
| cp_buffer | cp_buffer_phase_margin_deg | at least 60 deg | 90.7 | met |
| bias_loop | phase_margin_deg, worst | at least 60 deg | 68.9 | met |
| bias_loop | bandwidth_ratio | at least 5 | 7.79 | met |
| held_swing | loaded_shift_ps | none | -15.76 | no row, span 4.034 ns |
| headroom | headroom_mv | at least 50 mV | -27.3 | missed |
| headroom | stack_headroom_mv | at least 50 mV | 325.6 | met |
| power_up | span_release_ns | at most 3.7 ns | 3.549 | met |
| power_up | lock_periods | 0.95 to 1.05 | 1.007 | met |

### 3.4 ff_passives_high

The results at ff, 1.80 V and 27 C with high passives are given below.

| Bench | Figure | Limit | Value | Result |
|---|---|---|---|---|
| input_buffer | skew_ps | at most 5 ps | 1.890 | met |
| diff2cmos | delay_ps | none | 321.9 | no row |
| sampler | resolved | none | 8 of 8 | no row |
| event_buffer | resolved | none | 16 of 16 | no row |
| pfd_release | wrong_pairings | at most 0 | 0 | met |
| pfd_release | least_lead_ns | at most 0.3 ns | 0.1 | met |
| pfd_release | reset_pulse_min_ps | at least 150 ps | 180.1 | met |
| pfd_release | reset_pulse_max_ps | at most 300 ps | 180.4 | met |
| charge_pump | mismatch_pct | none | 6.26 | no row |
| park_loop | park_phase_margin_deg | at least 60 deg | 77.3 | met |
| park_loop | park_start_ns | at most 100 ns | 44.6 | met |
| cp_buffer | cp_buffer_phase_margin_deg | at least 60 deg | 99.0 | met |
| bias_loop | phase_margin_deg, worst | at least 60 deg | 73.7 | met |
| bias_loop | bandwidth_ratio | at least 5 | 5.93 | met |
| held_swing | loaded_shift_ps | none | -17.82 | no row, span 4.074 ns |
| headroom | headroom_mv | at least 50 mV | 41.9 | missed |
| headroom | stack_headroom_mv | at least 50 mV | 421.9 | met |
| power_up | span_release_ns | at most 3.7 ns | 2.837 | met |
| power_up | lock_periods | 0.95 to 1.05 | 1.001 | met |

## 4 Lock estimate

The benches that bias the line from the lock estimate take V_CTRL = 0.564 V + 2 mV/K * (T + 40 C) +
1.44 * (VDD - 1.62 V) - 0.085 V * (P + (VDD - 1.80 V) / 0.18 V), where P is the kit's nfet threshold
shift over 15 mV (+1 at ss, 0 at tt, -1 at ff). The last term is zero at the sign-off corners, where
the process moves with the supply, so it changes no sign-off bench. The estimate is compared below
with the lock level that the headroom bench's search found in this run.

| Corner | Estimate (V) | Lock level (V) | Estimate less lock (mV) |
|---|---|---|---|
| ss_cold_high | 0.9124 | 0.9225 | -10.1 |
| ff_hot_low | 1.0240 | 1.0275 | -3.5 |
| ss_passives_low | 0.8722 | 0.8711 | +1.1 |
| ff_passives_high | 1.0422 | 1.0400 | +2.2 |

Without the process term the estimate missed the lock by -178 to +159 mV, and seven runs of the
earlier crossing run (commit fdb56f2) failed. The note on the lock estimate at the crossing corners
gives those cases, the figures of scratch runs at the lock level on that commit, and the fit of the
process term.

## 5 Misses

### 5.1 Headroom

The headroom row is missed at ss_cold_high (-72.1 mV), ss_passives_low (-27.3 mV) and ff_passives_high
(41.9 mV). In each case the worst device is the replica's pair device, which copies a cell's fully
switched on device and is in triode by design. The row already stands open in the pending list for
that reason, and the stack_headroom row, which leaves that device out, is met at every crossing (325.6
to 421.9 mV). No change is proposed.

### 5.2 Replica loop bandwidth at ff_hot_low

The bias_bandwidth row is missed at ff_hot_low, 4.60 against 5, with the lock point taken at the
estimate, 3.5 mV below the lock level. There the line locks with the smallest swing (0.59 V) and so the
least tail current, and the replica amplifier's current follows it. The note on the replica loop
bandwidth at ff_hot_low gives the figures and the amplifier currents that would meet the row, to be
weighed against the power row.

### 5.3 held_swing off lock

held_swing holds V_CTRL at the estimate with no loop, and its span is steep in V_CTRL at the crossing
corners, about 35 ps a millivolt at ss_cold_high by the headroom search. Its line spanned 3.661 ns at
ss_cold_high and 3.884 ns at ff_hot_low, against 4.034 and 4.074 ns at the passives corners, so its
loaded shifts are taken up to 0.34 ns off lock. No row judges them.

### 5.4 Nearest margins

Two met rows come close to their limits. power_up_release_span is 3.549 ns against 3.7 ns at
ss_passives_low, the longest park of these runs. The park is longer at ss, 1.62 V, -40 C with low
passives, which these runs do not cover; there the span at release is past 3.7 ns, and with mismatch
the PFD pairs wrongly once after release before the line locks to one period (pending,
crossing_release_span). It was 3.753 ns at ss_passives_low, a miss, in the crossing run of
commit bb1e8cc, before C_SC grew from 11.5 to 12.0 um (note on the release span at ss_passives_low).
ref_buffer_skew is 4.172 ps against 5 ps at ff_hot_low.

## 6 What was not run

The long benches (tdc, line_inl, supply_step, loop_gain, rst_pulse, bias_startup, jitter, tap_loading
and sampler_load) were not run at the crossing corners, so the lock time, span, interval, supply step
and jitter rows have no crossing figure. The loop_gain bench would give the DLL's own beta at
ff_hot_low. The typical and sign-off corners were not run again here.
