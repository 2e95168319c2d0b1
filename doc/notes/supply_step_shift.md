# Last-tap shift for a 50 mV supply step exceeds 50 ps

The supply_step testbench steps VDD of the whole IP up by 50 mV and back down 40 REF cycles later,
with 200 ps edges, after the loop has locked from a preset V_CTRL. The shift of tap 16 against the
REF source edge exceeds the specification's 50 ps at every corner.

| Corner | shift_ps | Tap 0 against REF (ps) | Span, first cycles (ps) | V_CTRL follows (mV) |
|---|---|---|---|---|
| tt      | 59.3  | -4.7  | -55  | 49.8 |
| ss_hot  | 67.1  | -7.2  | -56  | 49.7 |
| ss_cold | 150.2 | -13.7 | -140 | 49.6 |
| ff_cold | 3672  | not taken | not taken | 50.6 |

V_CTRL follows VDD to within 0.5 mV, so the loop capacitor and the V_CTRL node behave as intended.
The REF path (input_buffer and the single-to-differential cell) adds 5 to 14 ps. Most of the shift
is the line itself, which runs 1.4 % (tt) to 3.5 % (ss_cold) faster with VDD - V_CTRL held. VBN
moves by less than 1 mV at ss_cold, so the replica bias neither causes nor corrects the change.
The loop then removes the shift over about ten cycles.

The cause has not been shown by a run. Since the cell's swing and tail current are held, the
likely source is capacitance on the taps that depends on the tap common mode against VSS, such as
the idle sampler and converter input pairs and the junctions. A supply_step run of the line with
its tap loads removed, and one with the loads alone, would separate the two.

At ff_cold the rising step moved tap 16 by 47 ps, but after the falling step the loop lost its
pairing and the span swung between 3.3 and 4.6 ns to the end of the run, which gives the 3672 ps.

At ss_hot the loop still rings by about 3 ps a cycle when the step arrives at 260 ns, which adds a
few picoseconds to that corner's figure.

The CI run of 2026-12-25 (commit 8d88bcc, with the PFD's clear mended) gave 56.3 ps at tt, 52.3 ps at
ss_hot, 140.6 ps at ss_cold and 62.2 ps at ff_cold, where the loop now keeps its pairing through both
steps. The row stays unmet and the cause is still not shown by a run.

A scratch open-loop run at tt then separated the tap loads from the line (2026-12-25, not a project
bench). The line, its replica_bias and both converters were driven from the REF input buffer with
V_CTRL held at VDD - 0.794 V by a source (the tt lock), at VDD = 1.80 V and 1.85 V, once with the
taps loaded as in the IP (two sampler arrays, the converter copies, the tap-0 dummies) and once with
those loads removed. The fifth edge's span moved as follows.

| Taps | Span at 1.80 V (ps) | Span at 1.85 V (ps) | Move (ps) | Move (%) | REF to tap 16 (ps) |
|---|---|---|---|---|---|
| loaded | 4013.8 | 3975.1 | -38.7 | -0.96 | -43.8 |
| bare | 3401.3 | 3370.2 | -31.1 | -0.92 | -36.2 |

The line speeds up by the same share with and without its tap loads, so the loads are not the cause:
the cells' own nodes are. With VDD - V_CTRL held, the cell's output common mode rises with VDD, and
the junctions and gates on those nodes that are referred to VSS lose capacitance. The REF input
buffer adds about 5 ps. Holding the span would need V_CTRL to move about 1 mV more than VDD for a
50 mV step at tt (a line gain near 40 ns/V), or the cells' node capacitance to be referred to VDD.

Runs: unless a paragraph names its run, the figures here are from schematic simulations (single-bench `signoff sim` runs and scratch decks) made on the design as it stood when this note was first committed (9e22969, 2026-12-25); where the README's CI run gives a figure of the same row, that run supersedes them. Paragraphs that name the CI run of 2026-12-25 take their figures from it.

## After the stack and the replica amplifier were mended

The held_swing bench (note on replica supply rejection) showed the cells' own steady shift fall from
-0.95 % to -0.39 % at tt and from -3.38 % to -0.53 % at ss_cold. The supply_step bench at tt
(`signoff sim`, 2026-12-25, extracted line) still gave 94.4 ps, but now as a transient: tap 16 moved
-70 and -85 ps against REF on the first two REF edges after the step, then +25 ps, and settled within
30 ns at -2 ps. Tap 0 moved by 19 ps on the first edge only.

An open-loop run of the line with the swing held (the held_swing deck with every REF edge printed)
shows the same transient without the DLL: the span is about 3 % short on the first edge after the
step and recovers in about 4 ns, the replica loop's time constant. VBN jumps by about 2 mV at the
step. The 21 line tails (W = 36 um) have their drains on the tail nodes, which follow VDD and V_CTRL
up by 50 mV, and their gate-drain overlap (about 0.2 pF in all) couples that step into VBN's 5 pF.
At about 46 ns/V of span sensitivity to VBN, 2 mV is 90 ps. Scratch runs of the supply_step deck with
the step at 120 ns gave 85 ps as drawn, 83 ps with the replica amplifier's mirror gate tied to VDD
by 0.3 pF, 83 ps with the amplifier pair's wells back at VDD, and 71 ps with 10 pF more on VBN, which
also slowed the replica loop and left a longer tail after the step. None of these is adopted. Holding
VBN against the tails' own drain coupling needs much more VBN capacitance with a replica loop fast
enough to stay five times above the DLL, which is the same trade as the VBN jitter term (note on the
jitter estimate). The row stays unmet.

## Third change: a faster replica amplifier

At a supply step the error on VBN is the tails' coupled charge, and it lasts until the replica loop
takes it out, so what it does to a REF edge falls with the loop's transconductance rather than with
VBN's capacitance. The replica amplifier now runs at four cell currents instead of two, with its
tail and mirror twice as wide. Scratch copies of the CI run's supply_step deck at tt (commit f414cfb's
cells with only the amplifier changed, 2026-12-25, with the sign-off's own ngspice start-up file, which
reproduces the CI run's 128.8 ps) gave the following.

| Amplifier | shift_ps | Tap 16 on the first three REF edges (ps) | bias_stability, worst |
|---|---|---|---|
| two cell currents, as in the CI run | 128.8 | -80, -129, -35 | 76 deg |
| four, pair twice as wide | 72.3 | -72, -62, -4 | 59.0 deg at ss_cold |
| four, pair as before | 89.9 | -76, -90, -12 | 70.0 deg at ss_cold |

The wider pair loads the replica's output node and missed the bias_stability row (`signoff sim`
bias_loop, 2026-12-25), so the pair stays as it was. With it the bias_loop bench gave 70.0 to 78.5
degrees and a bandwidth ratio of 5.28 (ss_hot) to 7.99 (`signoff sim`, four corners, 2026-12-25),
which meets the bias_bandwidth row. The amplifier adds about two cell currents, about 0.19 mW at
tt, which the locked power now has room for (note on line power). The VBN noise in the replica
loop's wider band rises (note on the jitter estimate, variant n2), so the vbn_jitter row loses.
This is the third recorded change for this row. The CI run of commit 1055c9d gave 89.3 to 90.3 ps
over the four corners, and the row stays unmet.

## After the finger and converter changes

With every VBN-gated device on 8 um fingers and the tap converter's diode loads and mirrored second
stage, the CI run of commit e4e1a33 gave 81.5 to 95.7 ps over the four corners, the worst at ff_cold
(89.3 to 90.3 ps in the CI run of 1055c9d). The finger change alone moved tt from 89.5 to 90.85 ps in
the note on bench run time. The row stays unmet.
