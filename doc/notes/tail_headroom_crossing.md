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

The tail is now 36 um (12 fingers, L = 0.5 um) and the pair 4 um, and every VBN-gated device is
scaled with it so that its current is unchanged: the replica's tails, the converters' tails and
sinks (36 um), the pump's bias, sink and buffer tail (18 um, half a cell), the converter copies
(9 um, a quarter) and the park level's M1 and M2 (36 um). With 24 um the bench gave 42 mV at the
ss_cold park, which is why the tail went to 36 um. The headroom bench at ss_cold then gave 88 mV on
the schematic line and 65.5 mV on the extracted line (lock, the worst point), `signoff sim` of
2026-12-25.

The replica's pair device is left out of the figure that the stack_headroom row judges. It copies a
cell's on device, whose gate is at VDD and whose drain is at V_CTRL, and that device is in triode by
design (it would need V_SW below one threshold to saturate). The headroom row keeps it and stays
open for that reason.
