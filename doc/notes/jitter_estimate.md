# Jitter estimate

## 1 Method

ngspice has no periodic noise analysis and its devices are silent in transient, so the line jitter row
and the VBN term are estimates from .noise. The jitter bench is a command bench: luatapline.jitter runs
two decks with the corner's header and cells and prints every figure.

The first deck (jitter.sp) holds a chain of four delay cells biased by replica_bias from a V_CTRL source.
The cell under test, its input tap and the next tap each carry a line tap's load (two idle sampler input
stages and a converter copy). The whole line with its converters is held still in the same circuit as
VBN's load. The lock level is found by regula falsi on the cell's delay, 250 ps. At that level, with the
inputs at the middle of the swing, .noise of v(OUTP,OUTN) gives the spectra of the cell's seven
transistors, whose sum is the cell's own output noise, and .ac with a floating unit current between
OUTP and OUTN gives the differential impedance. Their quotient, averaged over 1 to 10 GHz where the
output is capacitive, is the cell's own noise current density S_I. The script checks the device list
against the cell's netlist, so a device added to delay_cell can't drop out of the sum.

The second deck (jitter_tran.sp) runs the same chain without the line, switching at 250 MHz from the low
state. A trrandom source (gaussian, held 20 ps, sigma = sqrt(S_I / (2 TS)), seed 7) sits between OUTP
and OUTN of the cell under test. The run lasts 404 periods and the control, at sigma 0, 54 periods. The
first three periods of each are skipped. Each output crossing is paired with the last input crossing of
its own direction, the cell's jitter is the rms of these delays about each polarity's own mean with the
control's spread removed in quadrature, and jitter_ps is four times that.

The VBN term is the .noise of VBN, integrated from the DLL bandwidth to 100 GHz, times the span's
sensitivity to VBN. The sensitivity is sixteen times the cell delay change over the VBN change for
V_CTRL 10 mV either side of lock. The cells see V_CTRL only through VBN and VBP, and VBP follows VBN in
the replica, so this is the path that noise on VBN takes. The DLL bandwidth is beta f_REF / 2 pi, and the
loop_gain bench is too long to run inside this one, so the integral starts at the lowest bandwidth of
every corner (beta 0.14, below the least printed value of 0.147), which counts the most noise.
jitter_sum_ps adds the two terms linearly.

The line is left out of the transient because it would triple the cost of every point, and ngspice's
.if can't remove it within one deck: any .if makes ngspice evaluate the kit's model cards before the
rescap files define their parameters, and the run stops. Hence the two decks.

## 2 Changes from the previous estimate

The previous jitter bench integrated the cell's output noise at its balanced point from 1 MHz to
100 GHz, divided it by the crossing slew and multiplied the result by a noise factor of 4 and by 4 for
16 cells (21.1 ps at ss_hot). The changes are listed below.

| Item | Previous | Now |
|---|---|---|
| Cell noise | output noise less the previous cell's, integrated 1 MHz to 100 GHz | the cell's own devices, as a current density over 1 to 10 GHz |
| Time conversion | divided by the crossing slew, times a noise factor of 4 | seeded source in a switching chain, delays from crossings |
| Sum over the line | times 4, after the noise factor | sqrt(16), once |
| Noise source | none | one floating source between OUTP and OUTN, checked against .noise |
| VBN integral | from 1 MHz | from the lowest DLL bandwidth, 5.57 MHz |
| Tap loads | full samplers | idle sampler input stages, as the tap_loading bench holds them |
| VBN load | schematic line | the line as signoff supplies it (extracted where drawn) |

The factor of 4 counted the cell's excess noise and its gain a second time, because the .noise output
already holds both, and a crossing of about 250 ps never accumulates the noise below 100 MHz that the
stationary integral took in.

## 3 Results

The figures below are from the schematic cells with the extracted line as VBN's load, in run
build/run_jitter_final (jitter bench, ss_hot, 2026-12-25, `signoff sim` with one core). The run took
4.8 CPU-minutes.

| Figure | Value | Limit |
|---|---|---|
| V_CTRL at lock | 0.877 V | |
| S_I, band average | 2.36 pA/rtHz (flat within 0.15 dB) | |
| Source sigma as run | 0.373 uA (density 0.9997 of S_I) | |
| Worst source check over 1 to 10 GHz, 20 ps hold | 0.56 dB | 1 dB (project row) |
| Same check with a 10 ps hold | 0.13 dB | |
| Crossings of each polarity | 404 | at least 400 |
| Mean delay, rising and falling | 247.1 ps, 247.1 ps | |
| Spread of the noise run and of the control | 0.924 ps, 0.024 ps | |
| Cell jitter | 0.924 ps | |
| jitter_ps | 3.70 ps | 2.5 ps (specification) |
| VBN noise from 5.57 MHz | 83.0 uV | |
| Span sensitivity to VBN | 46.5 ns/V | |
| vbn_jitter_ps | 3.86 ps | 0.8 ps (project) |
| jitter_sum_ps | 7.55 ps | 3.3 ps (project) |
| VBN capacitance at 1 GHz | 5.11 pF | at least 1 pF (project) |

The source check compares the held source's density through the measured impedance with the cell's own
.noise density. At 20 ps the sinc droop of the hold (0.58 dB at 10 GHz) sets the worst point.

## 4 Checks of the transient

The checks below were run on the design a few minutes before the final run (tail W of 36 um), from the
folder of run build/run_jitter_third, with 204 noise periods and 24 control periods. The reference for
them is the first 200 delays of each polarity of that run.

| Run | Folder | Cell jitter |
|---|---|---|
| Reference, 20 ps hold, 20 ps maximum step | build/run_jitter_third | 0.905 ps |
| 10 ps hold, sigma for 10 ps | build/run_jitter_half | 0.865 ps |
| 20 ps hold, 5 ps maximum step, same draws | build/run_jitter_step | 0.901 ps |

The 10 ps hold draws a different sequence, and its difference of 4.4 % is within the combined standard
error of the two figures (about 5 %). The step run, with the same draws, changes the figure by 0.4 %.
In scratch runs with full samplers on the earlier cell sizes, dropping the sampler loads on the next tap
moved the cell delay by 0.1 ps and dropping those on the cell's input moved it by 4.5 ps, so every tap of
the chain keeps its load.

## 5 VBN term and the replica loop's bandwidth

The bias_loop bench breaks the replica loop at the replica tail's gate and prints its unity-gain
frequency and phase margin at the park level (VPARK averaged over the last ten REF periods of a 200 ns
run with RST high) and at the corner's lock estimate, then sweeps the swing as before. bandwidth_ratio is
the lower of the two unity-gain frequencies over the highest DLL bandwidth of every corner (beta 0.30,
11.9 MHz), and the project row bias_bandwidth holds it at 5 or more. The figures of the final runs
(bias_loop, 2026-12-25, schematic, extracted line) are given below.

| Corner | Run | Park unity | Lock unity | Worst margin | Ratio | CPU |
|---|---|---|---|---|---|---|
| ss_hot | build/run_jitter_final_loop_ss_hot | 57.6 MHz | 40.7 MHz | 77.4 deg | 3.41 | 39 s |
| tt | build/run_jitter_final_loop_tt | 64.7 MHz | 49.0 MHz | 77.0 deg | 4.10 | 49 s |
| ss_cold | build/run_jitter_final_loop_ss_cold | 89.0 MHz | 64.1 MHz | 74.9 deg | 5.37 | 56 s |
| ff_cold | build/run_jitter_final_loop_ff_cold | 69.1 MHz | 61.6 MHz | 76.4 deg | 5.16 | 65 s |

The VBN term and the bandwidth row pull against each other. At ss_hot 52 % of VBN's noise power from
5.57 MHz up comes from the replica's tail, 15 % from the replica's loads and 29 % from the amplifier's
mirror and pair. All of it lies within the replica loop's band, at a level set by these densities and not
by VBN's capacitance, so more capacitance with more amplifier current to keep the bandwidth leaves the
noise where it is. Scratch copies of replica_bias (build/run_jitter_vbn/variants, ss_hot, from the final
run's cells) show this; the MOS capacitor is nfet_01v8 gates of W 50 um, L 5 um, about 21 pF for ten.

| Variant | Added VBN capacitance | Amplifier | Replica | VBN noise | vbn_jitter | Lock unity | Ratio | Margin, park and lock |
|---|---|---|---|---|---|---|---|---|
| n0, as drawn | none | 1x | 1x | 82.9 uV | 3.85 ps | 40.7 MHz | 3.41 | 80.2 deg |
| n1 | 21 pF | 1x | 1x | 33.9 uV | 1.58 ps | 9.0 MHz | 0.76 | 87.9 deg |
| n2 | none | 2x | 1x | 114 uV | 5.31 ps | 81.1 MHz | 6.79 | 65.2 deg |
| n3 | 21 pF | 8x | 1x | 109 uV | 5.05 ps | 66.4 MHz | 5.56 | 52.3 deg |
| n4 | none | 2x | 8x | 55.4 uV | 2.57 ps | 80.6 MHz | 6.75 | 72.8 deg |
| n5 | 21 pF | 8x | 8x | 40.9 uV | 1.90 ps | 70.8 MHz | 5.93 | 73.2 deg |

Amplifier and replica multiples scale the widths (and the finger counts) of the amplifier's tail, pair
and mirror, and of the replica's loads, pair and tail. A replica eight times the cell carries eight tail
currents, and the amplifier at 8x carries sixteen, so n5 adds about 21 cell currents (roughly 1.2 mA)
and breaks the 3.7 mW power row. No variant meets 0.8 ps with a ratio of 5. Within the ratio, the VBN
noise falls only with less noise density per unit of replica current: a larger replica current relative
to the cells, a replica tail and amplifier mirror with lower gm per current, or a replica whose own noise
does not reach VBN. A change of that kind is an architecture change and needs the design review.

Runs: unless a paragraph names its run, the figures here are from schematic simulations of
2026-12-25 (single-bench `signoff sim` runs and scratch decks under build/run_jitter*), on the design in
the working tree after commit a2e5d10.
