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

The figures below are from one run on 2026-12-25, 13:30 to 13:59 UTC, of the design at commit fdb56f2
(48 runs, 57 CPU-minutes):

    signoff sim crossings/luatapline.toml input_buffer diff2cmos sampler event_buffer pfd_release \
      charge_pump park_loop cp_buffer bias_loop held_swing headroom power_up \
      --corner ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high -j 2 --out build/tc_crossings

This is `make crossings CROSSING_JOBS=2` with another output folder. A result of "failed" means the
run gave no value, which signoff prints as not measured and which counts here as a miss. Figures
marked "no row" are printed by a bench that no row judges. Seven of these benches bias the line from a
lock estimate that is wrong at these corners (section 5.3), so the figures of section 4 at the
corner's lock level complete the tables.

### 3.1 ss_cold_high

The results at ss, 1.98 V and -40 C with high passives are given below.

| Bench | Figure | Limit | Value | Result |
|---|---|---|---|---|
| input_buffer | skew_ps | at most 5 ps | 4.109 | met |
| diff2cmos | delay_ps | none | none | failed |
| sampler | resolved | none | 8 of 8 | no row |
| event_buffer | resolved | none | 16 of 16 | no row |
| pfd_release | wrong_pairings | at most 0 | 0 | met |
| pfd_release | least_lead_ns | at most 0.3 ns | 0.1 | met |
| pfd_release | reset_pulse_min_ps | at least 150 ps | 198.5 | met |
| pfd_release | reset_pulse_max_ps | at most 300 ps | 198.9 | met |
| charge_pump | mismatch_pct | none | 5.64 | no row |
| park_loop | park_phase_margin_deg | at least 60 deg | 72.0 | met |
| park_loop | park_start_ns | at most 100 ns | 29.5 | met |
| cp_buffer | cp_buffer_phase_margin_deg | at least 60 deg | 90.8 | met |
| bias_loop | phase_margin_deg, worst | at least 60 deg | none | failed |
| bias_loop | bandwidth_ratio | at least 5 | none | failed |
| held_swing | loaded_shift_ps | none | none | failed |
| headroom | headroom_mv | at least 50 mV | none | failed |
| headroom | stack_headroom_mv | at least 50 mV | none | failed |
| power_up | span_release_ns | at most 3.7 ns | 3.275 | met |
| power_up | lock_periods | 0.95 to 1.05 | 1.000 | met |

### 3.2 ff_hot_low

The results at ff, 1.62 V and 105 C with low passives are given below.

| Bench | Figure | Limit | Value | Result |
|---|---|---|---|---|
| input_buffer | skew_ps | at most 5 ps | 4.441 | met |
| diff2cmos | delay_ps | none | 561.3 | no row |
| sampler | resolved | none | 8 of 8 | no row |
| event_buffer | resolved | none | 16 of 16 | no row |
| pfd_release | wrong_pairings | at most 0 | 0 | met |
| pfd_release | least_lead_ns | at most 0.3 ns | 0.1 | met |
| pfd_release | reset_pulse_min_ps | at least 150 ps | 214.6 | met |
| pfd_release | reset_pulse_max_ps | at most 300 ps | 215.2 | met |
| charge_pump | mismatch_pct | none | 4.95 | no row |
| park_loop | park_phase_margin_deg | at least 60 deg | 78.6 | met |
| park_loop | park_start_ns | at most 100 ns | 46.6 | met |
| cp_buffer | cp_buffer_phase_margin_deg | at least 60 deg | 97.7 | met |
| bias_loop | phase_margin_deg, worst | at least 60 deg | 73.3 | met |
| bias_loop | bandwidth_ratio | at least 5 | 5.07 | met, but missed at lock (4.18) |
| held_swing | loaded_shift_ps | none | -5.92 | no row, span 1.46 ns |
| headroom | headroom_mv | at least 50 mV | 144.5 | met |
| headroom | stack_headroom_mv | at least 50 mV | 421.6 | met |
| power_up | span_release_ns | at most 3.7 ns | 3.467 | met |
| power_up | lock_periods | 0.95 to 1.05 | 1.000 | met |

### 3.3 ss_passives_low

The results at ss, 1.80 V and 27 C with low passives are given below.

| Bench | Figure | Limit | Value | Result |
|---|---|---|---|---|
| input_buffer | skew_ps | at most 5 ps | 1.177 | met |
| diff2cmos | delay_ps | none | 981.2 | no row |
| sampler | resolved | none | 8 of 8 | no row |
| event_buffer | resolved | none | 16 of 16 | no row |
| pfd_release | wrong_pairings | at most 0 | 0 | met |
| pfd_release | least_lead_ns | at most 0.3 ns | 0.1 | met |
| pfd_release | reset_pulse_min_ps | at least 150 ps | 240.2 | met |
| pfd_release | reset_pulse_max_ps | at most 300 ps | 241.0 | met |
| charge_pump | mismatch_pct | none | 4.57 | no row |
| park_loop | park_phase_margin_deg | at least 60 deg | 74.8 | met |
| park_loop | park_start_ns | at most 100 ns | 34.4 | met |
| cp_buffer | cp_buffer_phase_margin_deg | at least 60 deg | 90.0 | met |
| bias_loop | phase_margin_deg, worst | at least 60 deg | none | failed |
| bias_loop | bandwidth_ratio | at least 5 | none | failed |
| held_swing | loaded_shift_ps | none | none | failed |
| headroom | headroom_mv | at least 50 mV | none | failed |
| headroom | stack_headroom_mv | at least 50 mV | none | failed |
| power_up | span_release_ns | at most 3.7 ns | 3.678 | met |
| power_up | lock_periods | 0.95 to 1.05 | 1.006 | met |

### 3.4 ff_passives_high

The results at ff, 1.80 V and 27 C with high passives are given below.

| Bench | Figure | Limit | Value | Result |
|---|---|---|---|---|
| input_buffer | skew_ps | at most 5 ps | 1.981 | met |
| diff2cmos | delay_ps | none | 436.7 | no row |
| sampler | resolved | none | 8 of 8 | no row |
| event_buffer | resolved | none | 16 of 16 | no row |
| pfd_release | wrong_pairings | at most 0 | 0 | met |
| pfd_release | least_lead_ns | at most 0.3 ns | 0.1 | met |
| pfd_release | reset_pulse_min_ps | at least 150 ps | 180.1 | met |
| pfd_release | reset_pulse_max_ps | at most 300 ps | 180.4 | met |
| charge_pump | mismatch_pct | none | 6.13 | no row |
| park_loop | park_phase_margin_deg | at least 60 deg | 77.3 | met |
| park_loop | park_start_ns | at most 100 ns | 45.9 | met |
| cp_buffer | cp_buffer_phase_margin_deg | at least 60 deg | 98.1 | met |
| bias_loop | phase_margin_deg, worst | at least 60 deg | 72.6 | met |
| bias_loop | bandwidth_ratio | at least 5 | 8.21 | met |
| held_swing | loaded_shift_ps | none | -8.69 | no row, span 2.11 ns |
| headroom | headroom_mv | at least 50 mV | 44.7 | missed |
| headroom | stack_headroom_mv | at least 50 mV | 432.9 | met |
| power_up | span_release_ns | at most 3.7 ns | 2.899 | met |
| power_up | lock_periods | 0.95 to 1.05 | 1.003 | met |

## 4 Figures at the lock level

The rows that the lock estimate touches were run again as scratch copies of the run folders' decks,
with the estimate replaced by the corner's lock level (ngspice -b with signoff's start-up file,
2026-12-25, 14:00 to 14:09 UTC). The lock level is the one that the headroom bench's search found:
0.923 V at ss_cold_high (in a scratch run), 1.032 V at ff_hot_low, 0.873 V at ss_passives_low and
1.043 V at ff_passives_high. The figures are given below. Blank cells were not run again. There the
crossing run's figure was already taken at the lock level, or, for park_start, the larger offsets at
the other two corners moved it by 1 ns at most.

| Figure | Limit | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| skew_ps | at most 5 ps | 3.793 | 4.151 | 0.822 | 1.806 |
| phase_margin_deg, worst | at least 60 deg | 67.8 | 75.2 | 68.9 | 74.1 |
| bandwidth_ratio | at least 5 | 9.28 | 4.18 | 7.50 | 5.69 |
| cp_buffer_phase_margin_deg | at least 60 deg | 90.7 | 97.6 | | 98.1 |
| park_start_ns | at most 100 ns | 30.5 | 47.0 | | |
| headroom_mv | at least 50 mV | -72.3 | | -26.7 | |
| stack_headroom_mv | at least 50 mV | 363.2 | | 342.9 | |

diff2cmos and held_swing, which have no row, ran at every corner at the lock level. The converter's
rising delay was 556 to 687 ps, and the held-swing line spanned 3.993 to 4.026 ns and moved -14.7 to
-17.7 ps for the 50 mV step.

## 5 Misses

### 5.1 Headroom

The headroom row is missed at ss_cold_high (-72.3 mV) and ss_passives_low (-26.7 mV) at the lock level
(section 4), and at ff_passives_high (44.7 mV). In each case the worst device is the replica's pair
device, which copies a cell's fully switched on device and is in triode by design. The row already
stands open in the pending list for that reason, and the stack_headroom row, which leaves that device
out, is met at every crossing (342.9 to 432.9 mV). No change is proposed.

### 5.2 Replica loop bandwidth at ff_hot_low

The bias_bandwidth row is missed at ff_hot_low, 4.18 against 5 at the lock level. There the line locks
with the smallest swing (0.59 V) and so the least tail current, and the replica amplifier's current
follows it. By the scaling seen so far, five to six cell currents in the amplifier, against four now,
would meet the row, to be weighed against the power row. The note on the replica loop bandwidth at
ff_hot_low gives the figures.

### 5.3 Benches biased from the lock estimate

Seven runs failed: headroom, bias_loop and held_swing at ss_cold_high and ss_passives_low, and
diff2cmos at ss_cold_high. The benches take V_CTRL from a lock estimate fitted on supply and
temperature at the sign-off corners, which misses the lock level by -178 to +159 mV at the crossings.
At the slow corners the line is then too slow to reach tap 16 in the bench's window, or the replica is
outside its operating range. At the fast corners the runs passed, but held_swing's line and
bias_loop's lock point were taken off lock. The benches need a lock level that carries the process,
from a wider lock search or a fit with a process term. The note on the lock estimate at the crossing
corners gives the cases and both fixes. At the lock level every one of these benches ran, and its rows
are met except as listed in 5.1 and 5.2.

### 5.4 Nearest margins

Two met rows come close to their limits. power_up_release_span is 3.678 ns against 3.7 ns at
ss_passives_low, where the park is longest. ref_buffer_skew is 4.441 ps against 5 ps at ff_hot_low.

## 6 What was not run

The long benches (tdc, line_inl, supply_step, loop_gain, rst_pulse, bias_startup, jitter, tap_loading
and sampler_load) were not run at the crossing corners, so the lock time, span, interval, supply step
and jitter rows have no crossing figure. The loop_gain bench would give the DLL's own beta at
ff_hot_low. The typical and sign-off corners were not run again here.
