# PFD start gate needed FB to lead REF by over 0.7 ns

After a reset the PFD ignores REF until the first FB edge, so FB edge k pairs with REF edge k+1.
The gate opened through the UP flip-flop, its output inverters and the gate latch, and the DN
flip-flop sampled the gate on the REF edge. If FB edge k led REF edge k+1 by less than that path
delay, REF edge k+1 was missed and FB edge k paired with REF edge k+2.

This was first seen in the line_inl testbench at tt with V_CTRL started by .ic at 0.988 V, a span
of 3.75 ns. FB led REF by 0.25 ns, the first UP pulse lasted 4.5 ns, and V_CTRL rose by 31 mV in
one pulse. The span then overshot to 4.60 ns before settling. A scratch deck of the PFD and charge
pump at ss_cold put the gate 0.68 ns after FB (0.33 ns to the UP flip-flop's output, 0.15 ns to UP,
0.2 ns through the latch), so a park above 3.3 ns there paired wrong.

## 1 Fix

FB now opens DN's input directly while the UP flip-flop's master holds the 1 that it shows on that
FB edge (a NAND of FB and the master node, then a NAND with the latched gate). The latch, still
set through UP, keeps the input open once the first reset has cleared the master. DN's input
rises two gates after FB, 0.11 ns at ss_cold, against 0.68 ns before. A dummy NAND on REF and on
DN's master matches the load that the new gate puts on FB and on UP's master, so the converters
stay matched.

The least lead that still pairs right is printed by pfd_release (schematic, 2026-12-25).

| Corner | Least lead (ns) | Run |
|---|---|---|
| tt | 0.1 (the sweep's shortest) | build/run_startup_pfd2_tt |
| ss_hot | 0.125 | build/run_startup_pfd2_ss_hot |
| ss_cold | 0.125 | build/run_startup_pfd2_ss_cold |
| ff_cold | 0.1 (the sweep's shortest) | build/run_startup_pfd2_ff_cold |

## 2 Release inside the UP flip-flop's recovery time

A release within about 0.2 ns ahead of an FB edge lets the UP flip-flop's master come out of its
clear as it closes. At ss_cold, 0.14 ns ahead of FB with FB leading REF by 0.4 ns, the master took
1.3 ns to resolve and UP rose 1.3 ns after FB, after REF edge k+1, so that pairing was wrong; at
0.15 ns UP came 0.11 ns late and the start path opened just as REF rose. From 0.13 ns ahead or
earlier the edge was skipped cleanly, and from 0.16 ns on it paired right (scratch decks,
2026-12-25). This is metastability of the flip-flop, which no gate can pair. The IP releases RSTI
on REF, more than 1.5 ns ahead of the next FB edge at any park of 2 to 3.4 ns, so pfd_release
leaves releases within 0.2 ns of an FB edge out of its sweep.

Runs: the line_inl figures of the second paragraph are from a schematic simulation made on the
design as it stood at b12767a (2026-12-24); every other figure is from the schematic runs named
beside it, made on 2026-12-25.
