# Drawn tap wiring against the estimated wire load

The delay cell schematic carries 2 fF per output (CWP and CWN) for the wiring of a line not yet drawn.
The drawn line, extracted by `signoff run signoff/delay_line.toml` (capacitance only, 2026-12-25, run
folder build/run_wiring_final), puts 6.33 fF of wiring on every TAPP net and 7.13 fF on every TAPN net,
the same on taps 0 to 16 to better than 0.01 %. The same command on the previous drawing (run folder
build/run_wiring_before) gave 10.95 and 11.23 fF. Both runs passed DRC and LVS (147 devices and 40
ports) and caught the planted fault. The aim of 5 fF per tap is not reached.

## 1 Drawing

Each tap leaves the unit at the top edge, past the VDD rail, on a metal4 route of 2.38 um from the
load's diode gate. The output columns sit over the drain strips of MLN1 and MLP1 and reach down only to
the pair's drains. The P jumper runs at the height of the pair's top gate wire and the N jumper at the
height of its bottom gate wire, 2.6 um lower, so each input column is a landing of 0.8 um and the two
jumpers no longer run side by side. The tail devices of neighbouring units abut by their drawn boxes,
which sets the pitch at 11.15 um (12.15 um before). The n-well is drawn across the full pitch, because
the load rows then stand 0.63 um apart, under the n-well spacing. Drain
metal1 covers a quarter of each drain strip, at the end where the drain bar lands.

The N output column reaches 1.8 um further down than the P column, to its jumper, and the N jumper
crosses the pair's source bar and the tail column. TAPN therefore carries 0.8 fF more than TAPP (a side
difference of 12 %, against 2.5 % before), equally on every tap.

## 2 Steps

The table below gives the wiring after each change, each from `signoff run signoff/delay_line.toml`
with every check passed, in the run folder named.

| Change | Pitch (um) | TAPP (fF) | TAPN (fF) | Run folder |
|---|---|---|---|---|
| previous drawing, taps to the bottom edge | 12.15 | 10.95 | 11.23 | build/run_wiring_before |
| taps to the top edge, jumpers at the gate wires | 12.15 | 7.42 | 8.13 | build/run_wiring_step1 |
| narrower pitch, one n-well across the load row | 11.15 | 7.31 | 8.02 | build/run_wiring_step2 |
| drain metal1 on a quarter of each strip | 11.15 | 6.71 | 7.43 | build/run_wiring_step3b |
| output columns over the drain strips | 11.15 | 6.46 | 7.25 | build/run_wiring_step4 |
| tap routes on metal4 above the load row | 11.15 | 6.33 | 7.13 | build/run_wiring_final |

## 3 Parts of the wiring

The table below gives the parts of the wiring of TAPP5 and TAPN5 in run build/run_wiring_final.

| Coupled to | TAPP5 (fF) | TAPN5 (fF) |
|---|---|---|
| VDD (rails, source strips, n-well) | 2.60 | 2.42 |
| VSS (rail and substrate) | 1.16 | 1.51 |
| the other side of the same tap | 0.66 | 0.66 |
| VBP | 0.55 | 0.44 |
| tail of cell 5 | 0.48 | 0.69 |
| tail of cell 6 | 0.15 | 0.45 |
| other side of taps 4 and 6 | 0.47 | 0.47 |
| same side of taps 4 and 6 | 0.24 | 0.34 |
| VBN | 0.02 | 0.15 |

A trial extraction with the tap routes cut off at the load row (`signoff extract`, run folder
build/run_wiring_scratch/x, at the 11.15 um pitch) took 0.40 fF off TAPP5, so most of the VDD term lies
in the load row itself, where the drain strips lie between source strips and the output column crosses
the n-well. Most of the VSS term is the metal4 jumper, about 10.5 um long over the substrate. Its length
follows the pitch, which the tail (12 fingers of 0.5 um in one row, 11.15 um) and the load row (four
devices in their own guard rings, 10.52 um) set. A narrower unit would need the tail in two rows and the
four loads in one guard ring.

## 4 Effect on the line

The extra load slows the line at a given V_CTRL. On the first drawn line (10.62 fF on TAPP and 10.88 fF
on TAPN in its own extraction), in line_inl at tt with no mismatch, the extracted line's first 16-tap
span at the preset V_CTRL of 0.980 V was 6.2 ns, against 4.2 ns on the schematic (runs
build/run_layout_inl and build/run_layout_inl_schematic, 2026-12-25). The loop then paired feedback
edges with the wrong reference edges and did not lock (span 24 ns from 140 ns on), while the schematic
locked at 4.008 ns.

With the preset lowered to 0.88 V (`--at vctrl_start=0.88`, run build/run_layout_inl_start088) that
line locked in 77.8 ns at a span of 4.004 ns and V_CTRL of 0.931 V, against 0.976 V on the schematic.
The table below compares the two runs (tt, no mismatch).

| Run | Lock (ns) | Span (ns) | INL (LSB) | DNL (LSB) |
|---|---|---|---|---|
| schematic, preset 0.980 V | 85.7 | 4.008 | 0.243 | 0.132 |
| extracted, preset 0.980 V | not locked | | | |
| extracted, preset 0.88 V | 77.8 | 4.004 | 0.215 | 0.107 |

line_inl has not been run on the present drawing, so its lock point, power and headroom at the slow
corner with 6.3 and 7.1 fF of wiring are not known yet.
