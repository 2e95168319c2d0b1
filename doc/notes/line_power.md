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

## Reset stretcher and park detector while locked

The CI run of commit f414cfb gave 3.758 mW. A scratch copy of the power_up deck at tt with a 0 V
source in each block's supply (2026-12-25, mean over the last 80 ns, 160 ns after RSTI's release)
gave 2136 uA in all, of which the reset stretcher drew 248 uA and the park detector 21 uA. The
stretcher's count stays cleared through lock, and its flip-flops had a forcing nfet on the master
node. Where the input passgate was open and the input high, that nfet fought it: half of every REF
period in the first stage, and all the time in the done stage, whose input is tied high. The count's
flip-flops now go without the forcing devices, since their clear lasts many cycles (the PFD keeps
them for its short reset pulse). The park detector's supply is cut once it has latched PARKED and RST is low. The same
deck then gave 1904 uA: 16 uA in the stretcher and none in the detector, 3.43 mW in that deck
against 3.84 mW before. Both runs are schematic runs without the sign-off's ngspice start-up file, so
they compare with each other only. The replica amplifier then went to four cell currents (note on
the supply step), and the CI run of commit 1055c9d gave 3.42 mW at tt from the tdc bench.

| Block | Before (uA) | After (uA) |
|---|---|---|
| delay_line | 997 | 998 |
| replica_bias | 265 | 266 |
| tap 0 and tap 16 converters | 261 | 261 |
| converter copies | 146 | 146 |
| charge_pump | 102 | 102 |
| pfd | 77 | 77 |
| input_buffer and ref_tap | 39 | 39 |
| reset_stretch | 248 | 16 |
| park_detect | 21 | 0 |
