# Line jitter against cell current and swing

The line's cells are Maneatis symmetric-load cells with 4 um loads and a 2 um pair at minimum length and
a 48 um tail at L = 0.5 um, biased by replica_bias, whose two half-cells copy the cell. The jitter bench
(the note on the jitter estimate) gives 3.24 ps at ss_hot for this design against the specification's
2.5 ps, with V_CTRL at 0.860 V at lock and 0.809 ps per cell. Analog power at tt is 3.42 mW against
3.7 mW. Nine design changes of the cell and its replica were simulated to see whether the jitter row
can be met within the power row. None meets both rows as simulated, but the best meets the jitter row
at an estimated 3.73 mW, within the estimate's accuracy of the power row, so these runs do not show the
jitter row out of reach. Every variant that comes close leaves the parked line at ss_cold longer than
its range.

## 1 Method

Every figure of jitter is from the jitter bench at ss_hot through `signoff sim` on one core. The
unchanged design ran as in CI, with the drawn line's extraction as VBN's load. Every variant ran with
`--schematic`, so the chain and the line held as VBN's load both carry the variant's schematic cell,
and the line lacks its drawn wiring. The chain of loaded cells, which sets jitter_ps, carries its own
tap wiring in every run, so jitter_ps compares directly across the runs and only the VBN figures
depend on the line. The drawn line was not changed. Loads longer than the minimum put the lock below
the jitter deck's search bracket, which starts 0.12 V below the lock estimate. For those runs the
bracket started 0.25 V below it (loads of L = 0.2 um) or 0.35 V below it (L = 0.25 um), with 12
search steps in place of 8. Every run found the cell delay within 0.03 ps of 250 ps.

Power was estimated, not measured. A scratch deck holds the jitter bench's loaded chain with the
replica, locks the cell to 250 ps by regula falsi on V_CTRL at tt, ss_hot and ss_cold, and reads the
static supply currents, fully switched, of the cell under test, the replica, one converter copy, one
tap converter and the idle charge pump, each from its own supply. Each block's current at tt from the
note on power at tt is scaled by the variant's ratio to the unchanged design in that deck. The pfd,
the input buffer, the ref tap and the reset stretcher are held at their currents, and the estimate is
3.42 mW plus 1.8 V times the sum of the changes. In that deck 19 cells draw 940 uA against the line's
998 uA of the CI run, so the estimate is good to a few tens of microamperes, about 0.05 mW. The
converters and the pump keep their sizes, so their currents follow VBN. A design that resized them
back to their present currents would move the estimate by the figure given in section 3.

Headroom was run with a scratch copy of the headroom bench at ss_cold on the schematic line. Its
probes read the line's tail nodes under their schematic names and are sized as the variant's tail
and pair, and for loads of L = 0.25 um its lock search starts 0.25 V below the estimate with 8 steps.
On the unchanged design this copy gives 101.5 mV of stack headroom (park tail) where the CI run gives
67.7 mV with the extracted line. The bench's own probes were then sized at 36 um for the tail and
4 um for the pair, against 48 um and 2 um in the cell. They now take the cell's sizes.

## 2 Results

The attempts and their figures at ss_hot are listed below. Widths are total widths at unchanged
finger counts, and "cell" is the cell under test's current at lock in the power deck. The parked line
is tap 16 less tap 0 at the park level in the headroom copy. The schematic line, without its drawn
wiring, parks faster than the drawn one.

| Attempt | Change (cell and both replica half-cells) | V_CTRL at lock | Cell current | Cell jitter | jitter_ps | Power at tt, estimate | Stack headroom, ss_cold | Parked line, ss_cold |
|---|---|---|---|---|---|---|---|---|
| Design | loads 4 um, pair 2 um, tail 48 um | 0.860 V | 45.1 uA | 0.809 ps | 3.24 ps | 3.42 mW (CI) | 101.5 mV | 1.91 ns |
| 1 | all devices 1.4x wider (5.6, 2.8, 67.2 um) | 0.868 V | 55.7 uA | 0.714 ps | 2.86 ps | 3.83 mW | 137.8 mV | 1.85 ns |
| 2a | loads 3 um | 0.838 V | 43.1 uA | 0.805 ps | 3.22 ps | 3.30 mW | not run | |
| 2b | loads L = 0.2 um | 0.710 V | 48.7 uA | 0.694 ps | 2.77 ps | 3.51 mW | 178.4 mV | 5.78 ns |
| 2c | loads L = 0.25 um | 0.629 V | 52.8 uA | 0.631 ps | 2.53 ps | 3.71 mW | 140.9 mV | beyond the window |
| 3a | as 1 with the pair at 1 um | 0.874 V | 52.9 uA | 0.739 ps | 2.95 ps | 3.57 mW | 20.3 mV | 1.69 ns |
| 3b | loads L = 0.2 um, 1.2x wider (4.8, 2.4, 57.6 um) | 0.717 V | 53.8 uA | 0.661 ps | 2.64 ps | 3.60 mW | 192.6 mV | 5.82 ns |
| 3c | loads L = 0.2 um, 1.4x wider (5.6, 2.8, 67.2 um) | 0.721 V | 59.4 uA | 0.619 ps | 2.48 ps | 3.79 mW | 201.6 mV | 5.85 ns |
| 3d | loads L = 0.25 um, 1.2x wider (4.8, 2.4, 57.6 um) | 0.638 V | 58.3 uA | 0.598 ps | 2.39 ps | 3.79 mW | 153.7 mV | beyond the window |
| 3e | loads L = 0.25 um, 1.1x wider (4.4, 2.2, 52.8 um) | 0.634 V | 55.4 uA | 0.616 ps | 2.46 ps | 3.73 mW | 147.8 mV | beyond the window |

Loads of L = 0.3 um at 4 um ran in the power deck only. They put the lock at 0.300 V at ss_cold and
the estimate at 3.97 mW, since the loads' gates add to each tap's load, so they were not carried on.

The power estimates split as follows. Negative changes of the converters and the pump come from a
lower VBN, positive ones from a higher VBN.

| Attempt | Line | Replica | Tap converters | Converter copies | Pump | Resized back |
|---|---|---|---|---|---|---|
| 1 | +292 uA | +8 uA | -36 uA | -21 uA | -14 uA | +0.13 mW |
| 2a | -44 uA | -2 uA | -11 uA | -6 uA | -4 uA | +0.04 mW |
| 2b | +5 uA | +33 uA | +3 uA | +2 uA | +4 uA | -0.02 mW |
| 2c | +63 uA | +54 uA | +20 uA | +12 uA | +11 uA | -0.08 mW |
| 3a | +190 uA | -11 uA | -49 uA | -28 uA | -19 uA | +0.17 mW |
| 3b | +125 uA | +21 uA | -25 uA | -14 uA | -8 uA | +0.08 mW |
| 3c | +259 uA | +22 uA | -40 uA | -23 uA | -14 uA | +0.14 mW |
| 3d | +183 uA | +40 uA | -11 uA | -6 uA | -2 uA | +0.03 mW |
| 3e | +120 uA | +45 uA | +2 uA | +1 uA | +4 uA | -0.01 mW |

## 3 Analysis

Across all ten runs jitter_ps times the square root of the cell current times the swing (VDD - V_CTRL
at lock, at 1.62 V) stays between 18.1 and 18.9 ps sqrt(uA V). The cell's jitter therefore follows
the charge it moves per crossing, as the white noise of a cell with a fixed delay should. The row
needs that product at about 54 uA V at ss_hot, 1.56 times the 34.2 uA V of the design.

Wider devices alone (attempt 1) add current but not swing. The pair's and the loads' gates are part of
each tap's load, so 1.4x of width gives 1.24x of current at ss_hot, 2.86 ps for 0.41 mW, and the row
would need about 1.6x of current, beyond the power row. Narrower loads (2a) give less load capacitance,
so the lock moves only 22 mV and the current falls. A narrower pair (3a) lowers the pair's noise, which
is two thirds of the cell's noise at the crossing, and its share of the tap load. Its noise density was
2.36 pA/rtHz against 2.70 pA/rtHz in attempt 1, but its jitter for the charge moved is the same as the
others', and it leaves 20 mV of stack headroom at the ss_cold park, against the 50 mV row.

Longer loads are the only change that raises the swing. At L = 0.2 um the swing rises from 0.76 to
0.91 V at ss_hot for 8 % more current, and at L = 0.25 um to 0.99 V. Loads of L = 0.25 um give 2.53 ps
at 3.71 mW at the present widths and 2.46 ps at 3.73 mW at 1.1x (3e). The power row is then missed by
0.03 mW, less than the estimate's accuracy, so the power row alone does not put the jitter row out of
reach. Deciding it needs a measured power, from the tdc bench on a line with these cells.

Longer loads move the lock low at ss_cold, to 0.43 to 0.49 V on the line (0.60 V now), while the park
level stays at 0.51 V. The parked line at ss_cold is then slower than the locked one, 5.8 ns at L = 0.2
um, and at L = 0.25 um tap 16 does not cross within the bench's window, against 2 to 4 ns for the parked
line. The design parks 0.09 V below its lock at ss_cold, and the same offset would put the park level
near 0.35 to 0.4 V there. Such a change needs that park level, new lock estimates in every bench that
searches for lock, a redrawn line, and fresh runs of every row that the line, the replica loop or
V_CTRL's range bears on (supply step, bias loop, pump headroom, lock and the VBN term). None of that was
run. The tails keep their headroom in these variants, at 141 to 202 mV at ss_cold.

The VBN term moved between 3.45 and 4.64 ps over the variants (4.25 ps for the design), and stays
the larger part of jitter_sum_ps in every run.

Runs: every run is from 2026-12-25, on the design of commit 78e9f77 (tails of twelve 4 um fingers),
and uses the schematic cell in the jitter bench's chain. The
jitter runs (jitter bench, ss_hot) are build/h1_base (extracted line as VBN's load, as in CI) and, with
`--schematic`, build/h1_a1_wider (1), build/h1_a2_swing (2a), build/h1_a2_longer (2b),
build/h1_a6_loads_l025 (2c), build/h1_a3_pair1 (3a), build/h1_a3_combined (3b),
build/h1_a4_combined_wider (3c), build/h1_a5_loads_l025 (3d) and build/h1_a7_loads_l025_wider11 (3e).
The power deck (scratch configuration build/h1_cfg/h1.toml, bench cell_bias, tt, ss_hot and ss_cold,
schematic cells) ran in build/h1_bias_base, build/h1_bias_a1, build/h1_bias_a2, build/h1_bias_a2c,
build/h1_bias_a6_l025, build/h1_bias_a3c, build/h1_bias_a3, build/h1_bias_a4, build/h1_bias_a5,
build/h1_bias_a7 and build/h1_bias_a6_l03, and in build/h1_bias_a2b, whose lock search missed and whose
figures are not used. The headroom copies (same configuration, ss_cold, schematic line) ran in
build/h1_head_base, build/h1_head_wider, build/h1_head_longer, build/h1_head_a6, build/h1_head_pair1,
build/h1_head_combined, build/h1_head_a4, build/h1_head_a5 and build/h1_head_a7. The edits are kept as
diffs in build/h1_variants, and the design in the tree is unchanged. No tdc run measured the power of
any variant, no headroom run covered 2a, no variant ran at a corner other than ss_hot for jitter and
ss_cold for headroom, and the park level was not changed for any of them.
