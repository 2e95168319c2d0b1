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
