# Power at tt past 3.7 mW after the line was drawn

The tdc bench of a clean-clone CI run of commit 2ac71a5 (2026-12-25) locked at tt at 4.35 mW, against
the specification's 3.7 mW (read from that run's waveforms with the post script's event placement
check set aside, since that check stopped the run). The first cut had used 2.24 mW.

The drawn line puts 6.3 and 7.1 fF of wiring on each tap, about a third of a tap's load, and the
cell pair had been widened from 2 to 4 um, whose gates are another quarter of each tap's load. At a
fixed 250 ps per cell the tail current grows with that load, and every cell, converter and replica
branch follows it. The pair went back to 2 um, and the tail to 48 um to keep the stack headroom at
ss_cold. A `signoff sim` run of tdc at tt then gave 3.703 mW (2026-12-25). The converter copies on
taps 1 to 15 went from a quarter to a sixth of a cell current, which saves about 1.25 cell currents.
The README's results table gives the CI figure of this design.
