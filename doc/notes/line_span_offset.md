# Span offset of the locked line over mismatch

The line_inl samples of the CI run of commit f414cfb locked with spans of 3.956 to 4.079 ns against
the line_span row's 3.96 to 4.04 ns, a spread of about 30 ps rms around 4.003 ns. At lock the PFD
aligns FB's converter output with REF's one period later, so the span's offset from 4 ns is the
loop's static phase error less the difference of the two converters' delays.

A scratch copy of sample 1's deck (the worst, 4.079 ns) with the PFD inputs and the pump's UP and DN
saved separated the two parts (2026-12-25, with the sign-off's own ngspice settings, which reproduce
the CI figure exactly).

| Figure | Sample 1 |
|---|---|
| span less 4 ns | +78.7 ps |
| tap 0 to clk_pfd, converter delay | 625.2 ps |
| tap 16 to fb_pfd, converter delay | 569.5 ps |
| difference, tap 16 less tap 0 | -55.7 ps |
| fb_pfd less clk_pfd, static phase error | +23.1 ps |
| UP and DN widths | 209 and 233 ps |

The converters give about two thirds of the offset. Each converter takes close to 600 ps from its tap to
the PFD, through a mirror-loaded pair and a second stage whose falling edge is a constant sink current,
and its delay depends on the swing and common mode that the mismatched cells leave on its tap.

Two variants of the converter in the same scratch deck tested whether device area sets the spread.

| Converter | tap 0 delay (ps) | Difference (ps) | span less 4 ns (ps) |
|---|---|---|---|
| as drawn | 625.2 | -55.7 | +78.7 |
| mirror at 2/0.3 um (four times the area) | 617.4 | -54.0 | +77.1 |
| mirror, second stage and inverter at four times the area | 901.0 | -82.0 | +104.9 |

The spread follows the converter's delay, not its devices' areas: the larger stages were slower and
worse. A shorter converter, with its first stage less sensitive to the tap's common mode, is the next
step. Neither variant was adopted, and the row stays open.

## A shorter converter

A complementary self-biased amplifier of the Bazes type was set aside before it was drawn. At lock
the taps swing from VDD down to about V_CTRL, so they cross 0.42 V (tt), 0.53 V (ss_cold) and 0.45 V
(ff_cold) below VDD, where a PMOS pair sits below its threshold (|VTP| 0.56 V at tt and 0.82 V at
ss_cold). The variant keeps the converter's input pair and tail, so tap 0 and tap 16 still see a
cell input, and replaces everything up to SECOND. Each drain of the pair has a PMOS diode load. The
diode on RIGHT drives a PMOS twice its width into SECOND for the rising edge, and the diode on LEFT
drives an equal PMOS into an NMOS diode whose twice as wide mirror pulls SECOND down. Both edges of
SECOND are thus driven by a mirrored pair current, with no constant-current sink. The two output
devices on SECOND carry current only while SECOND moves, so their width costs no standing current.
The inverter and the two equal output buffers are as before. The old sink's gate was part of VBN's
load, so an NMOS capacitor of two thirds of its width stands in its place on VBN.

The devices of the variant are listed below.

| Device | Nodes (drain, gate, source) | W/L (um) | Reason |
|---|---|---|---|
| MT | TAIL, VBN, VSS | 48/0.5 | tail equal to the cell tail |
| MIN, MIP | LEFT and RIGHT, INN and INP, TAIL | 2/0.15 | input, sized like the cell pair |
| MLL, MLR | LEFT and RIGHT, diode | 2/0.15 | diode loads, minimum L for a fast node |
| MPR | SECOND, RIGHT, VDD | 4/0.15 | rising edge, twice MLR |
| MPL | DOWN, LEFT, VDD | 2/0.15 | falling path, 1:1, as it draws standing current |
| MND | DOWN, diode | 1/0.15 | diode of the falling path |
| MNS | SECOND, DOWN, VSS | 2/0.15 | falling edge, twice MND to match MPR |
| MP3, MN3, MPO, MNO, MPB, MNB | as before | as before | inverter and output buffers |
| MCB | VSS, VBN, VSS | 32/0.5 | VBN capacitance of the old sink's gate |

In the old converter FIRST swings widely against INP, so the gate-drain charge of MIP made the tap
see far more than the copies on taps 1 to 15. The effective input
capacitance was read as the charge drawn from INP over a rising tap edge (9.0 to 10.5 ns of the
diff2cmos deck) over the tap's change. The new converter presents about half the old value. Its
diode-loaded drains swing much less, so the copies now carry the same pair with diode loads of a sixth
of the width over length (0.42/0.2 um) at their sixth of a cell current, which gives them the new
converter's capacitance within 4 %.

| Corner | Old converter (fF) | Old copy (fF) | New converter (fF) | New copy (fF) |
|---|---|---|---|---|
| tt | 4.83 | 1.76 | 2.36 | 2.45 |
| ss_hot | 4.60 | 1.75 | 2.44 | 2.49 |
| ss_cold | 3.65 | 1.68 | 2.44 | 2.51 |
| ff_cold | 5.04 | 1.80 | 2.36 | 2.44 |

The diff2cmos bench gave the following delays from the tap's crossing.

| Corner | OUT rising, old (ps) | OUT rising, new (ps) | OUTBUF rising, old (ps) | OUTBUF rising, new (ps) | OUT falling, old (ps) | OUT falling, new (ps) |
|---|---|---|---|---|---|---|
| tt | 615.2 | 330.5 | 660.4 | 372.8 | 680.0 | 367.1 |
| ss_hot | 761.7 | 374.3 | 822.4 | 429.1 | 727.7 | 412.3 |
| ss_cold | 807.1 | 313.3 | 874.3 | 374.2 | 668.8 | 383.5 |
| ff_cold | 501.8 | 284.9 | 538.7 | 320.6 | 618.1 | 317.9 |

Supply current was measured with a 0 V source in the supply of the two converter copies of a scratch
copy of the diff2cmos deck, averaged over two periods. The new converter draws less at tt, where the
power row is held, and more at ss_cold, where the two wide output devices fight longer while SECOND
moves.

| Corner | Old, per converter (uA) | New, per converter (uA) |
|---|---|---|
| tt | 115.7 | 110.5 |
| ss_hot | 103.7 | 101.1 |
| ss_cold | 106.7 | 117.2 |
| ff_cold | 133.3 | 131.4 |

The converter's own mismatch did not fall with its delay. Over the diff2cmos bench's 20 mismatch
samples at tt, copy_match (two converters on one tap) had a standard deviation of 13.6 ps with the old
converter and 20.3 ps with the new one, and the delay 26.4 and 21.4 ps. A 10 mV gate offset on each
device in turn showed that the input pair, the tail and each diode and its mirror add a few ps each,
and none dominates. Wider mirrors made the converter slower without a clear gain, and an NMOS mirror
at L = 0.3 um gave 12.8 ps at 380 ps of delay in a scratch run, which was not taken further.

The line_inl bench gave the following spans over its 20 samples. The first cut was the same
topology with both mirrors 1:1, and with the copies unchanged.

| Converter | Span range (ns) | Outside 3.96 to 4.04 ns | Worst INL (LSB) | Worst DNL (LSB) |
|---|---|---|---|---|
| old, CI run of commit 1055c9d | 3.965 to 4.070 | 2 | 0.446 | 0.246 |
| first cut, 1:1 mirrors, old copies | 3.949 to 4.045 | 4 | 0.235 | 0.140 |
| mirrored pair, diode-loaded copies | 3.962 to 4.041 | 1 (sample 9, 4.0409 ns) | 0.214 | 0.138 |

The INL fell by half because tap 0 and tap 16 no longer carry about 3 fF more than the other taps.
Scratch copies of all 20 of the last run's decks with the PFD inputs saved split each span as in
the first section, on one locked cycle after 58 ns.

| Figure, 20 samples | Mean (ps) | Standard deviation (ps) | Range (ps) |
|---|---|---|---|
| tap 0 to clk_pfd | 313.4 | 11.5 | 292.4 to 333.6 |
| converter difference, tap 16 less tap 0 | 3.3 | 17.5 | -25.9 to 41.8 |
| static phase error | 10.7 | 16.3 | -19.9 to 48.7 |
| span less 4 ns | 7.4 | 22.6 | -37.6 to 40.3 |

The recorded tap 0 and tap 16 waveforms of the first cut's samples 6, 11 and 16 were replayed into two
converters without mismatch. Their difference was 6.4, 4.0 and -8.0 ps against 49.5, 31.6 and -35.8 ps
in the line, so the converters' own mismatch, not the shape of the taps, sets the converter
difference. The old converter gave -4.5, -8.4 and 4.0 ps on the same replay.

The tdc bench at tt stopped in its post script, since start 2 and stop 1 landed off their
placement. The deck places its boundary events open loop for the old converter delay, so the new
converter needs that lead moved. The same run's waveforms read with the placement check set aside
gave a converter_match of 0.13 ps, 3.464 mW against the CI run's 3.421 mW, a counter lag of
0.359 ns and a lag less CAPTURE delay of 0.369 ns, with 8 conversions and a worst coding error of
0.54 LSB. The power rises because the copies on taps 1 to 15 now present the larger capacitance, so
the line locks at a V_CTRL of 0.950 V.

The tdc bench at the other three corners ran through, and with tt it gave the following for the
variant.

| Corner | converter_match (ps) | Lag less CAPTURE delay (ns) | Conversions | Worst coding error (LSB) |
|---|---|---|---|---|
| tt, placement check set aside | 0.13 | 0.369 | 8 | 0.54 |
| ss_hot | -0.21 | 0.439 | 8 | 1.00 |
| ss_cold | -2.11 | 0.382 | 8 | 0.96 |
| ff_cold | 1.69 | 0.325 | 8 | 0.54 |

The shorter converter halves the converter delay and the INL, and the copies now present the
converter's input capacitance, so it is adopted, with its tail and VBN capacitor on 8 um fingers like
every other VBN-gated device. The tdc deck's lead moves from 351 to 307 ps, the 44 ps by which the
lighter tap 0 comes earlier at tt. Its span range is narrower, but with its own mismatch no smaller
the three runs differ by no more than their draws could, one sample still misses line_span by 0.9 ps,
and the static phase error alone reaches 48.7 ps in sample 4. The row stays open. Meeting it needs
both the converters' own mismatch and the pump's static phase error below about 9 ps rms. The README's
CI run gives the figures of the adopted design.

Runs: `signoff sim` on 2026-12-25, on the circuits of commit 78e9f77 (tails on 4 um fingers), in build/h2_conv_base_tt (diff2cmos, tt), build/h2_conv_base
(diff2cmos, four corners), build/h2_conv_base_mc (diff2cmos, tt, 20 samples), build/h2_conv_v1
(diff2cmos, four corners, first cut), build/h2_inl_v1 (line_inl, tt, 20 samples, first cut),
build/h2_conv_final (diff2cmos, four corners), build/h2_conv_final_mc (diff2cmos, tt, 20 samples),
build/h2_inl_final (line_inl, tt, 20 samples), build/h2_tdc_tt (tdc, tt) and build/h2_tdc_corners
(tdc, ss_hot, ss_cold and ff_cold), all but the first three on the variant. Scratch decks of the same
day in build/h2_scratch gave the supply currents and input capacitances (diff2cmos deck, four
corners), the gate-offset and scratch mismatch runs (diff2cmos deck, tt), the PFD-input copies of
the 20 line_inl samples, the replays, and the tt figures of the tdc run read without its placement
check. The CI row is from the CI run of commit 1055c9d.
