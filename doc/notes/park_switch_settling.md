# Park current set by the switches instead of C_SC

The parked line spanned 1.686 ns at ff_cold and 3.608 ns at ss_cold in the CI run of 2026-12-25
(commit 8d88bcc), a spread of 2.1 to 1 that no choice of C_SC could fit into 2 to 4 ns.

A scratch run of park_bias alone (input_buffer, REF at 250 MHz, RST high, on the design of this
change) showed why. The switched node of C_SC swung between 1.10 and 1.42 V at ss_cold, where it
should run from VDD (1.62 V) down to the sense node (0.60 V). MSV (W = 2 um) and the transmission gate
TSY (2 and 4 um) have an on-resistance of a few kilohm, so C_SC (0.57 pF) charged and shared only part
of its charge in each half period. I_PARK then followed the switches' resistance, which spans about
3 to 1 over the corners, and not C_SC f_REF (VDD - VPARK). At ss_cold it came out at 48 uA against
147 uA by the formula.

The switches are now wide enough to settle in half a period at ss_cold (MSV 8 um, TSY 16 and 16 um),
and they run from a clock of their own, gated by RST inside park_bias (GCK and GCB), so that REF sees
only those two gates while the loop is locked. With the switches settled the park current follows the
formula within a few percent at every corner, and the parked span follows the capacitor ratio. With
C_SC of 11.5 um square and the schematic line the headroom bench gave 2.540 ns (ss_hot) to 2.633 ns
(ff_cold), and with 10.6 um 2.86 to 2.99 ns over the four corners (headroom bench, `signoff sim` at
each corner, 2026-12-25, schematic line with estimated wire loads).

The drawn line carries about 10.7 fF of wiring on each tap, so it parks longer for the same C_SC:
4.50 ns at ss_cold and 4.71 ns at tt with C_SC of 10.6 um. C_SC is set again for the extracted line;
the present value and the parked spans stand in the README's results table.
