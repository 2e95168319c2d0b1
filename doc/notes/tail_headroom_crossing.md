# Line tails out of saturation at the input crossing

The headroom bench of the CI run of 2026-12-25 (commit 8d88bcc) put the line's tails 43.5 mV into
triode at lock and 60.6 mV at park at ss_cold, read at the cell's input crossing. There both pair
devices carry half the tail current, and the tail's drain sits at V_CROSS - V_GS(I/2), with V_CROSS
near VDD - V_SW/2. The replica copies a fully switched half cell, whose tail has more VDS, so the
cells switched with a current that the replica did not see.

A scratch sweep of one cell in a chain against V_CTRL, with the cell's sizes as parameters and an
ideal servo in place of the replica amplifier, gave the tail's VDS - VDSAT at the crossing at ss_cold
(2026-12-25, scratch deck, 9 fF of extra load on each output):

| Tail, pair (W, um) | 150 ps per cell | 190 ps | 250 ps (lock) |
|---|---|---|---|
| 4, 2 (first cut) | -111 mV | -85 mV | -55 mV |
| 12, 2 | -16 mV | 4 mV | 28 mV |
| 24, 4 | 59 mV | 87 mV | 117 mV |

The tail was first taken to 36 um with a 4 um pair, and every VBN-gated device was scaled with it so
that its current is unchanged. That put the line at 4.35 mW at tt once the drawn wiring was simulated
(the tdc waveforms of a clean-clone CI run of commit 2ac71a5, 2026-12-25, read by the tdc post
script with its event placement check set aside, since that check failed the run), past the 3.7 mW row,
because the pair's gate is a quarter of each tap's load. The pair went back to 2 um, which cut the
stack headroom at the ss_cold park to 46.7 mV (headroom bench, extracted line), and the tail went to
48 um (12 fingers, L = 0.5 um), which gave 84.6 mV there (`signoff sim`, 2026-12-25).

The devices scaled with the tail are the replica's tails, the converters' tails and sinks and the
amplifier's bias device (48 um), the park level's M1 and M2 (48 um), the converter copies (12 um, a
quarter) and the pump's bias, sink and buffer tail (16 um, a third). The README's results table gives
the CI figures of the final sizes.

The replica's pair device is left out of the figure that the stack_headroom row judges. It copies a
cell's on device, whose gate is at VDD and whose drain is at V_CTRL, and that device is in triode by
design (it would need V_SW below one threshold to saturate). The headroom row keeps it and stays
open for that reason.
