# Reset stretch re-asserted itself

A transient of reset_stretch alone at tt (REF at 250 MHz, RST low after 20 ns, then a 3 ns RST pulse at 300 ns) showed RSTI falling for two REF cycles and rising again every 36 cycles, with RST low. The release gate took RSTI low once the done flip-flop was set, but done is cleared while RSTI is low, so the gate raised RSTI again two REF cycles later. The whole IP would have parked again every 144 ns.

The gate now holds the release. RSTI stays low once it has fallen, until RST rises, because the release gate passes the count only while the registered RSTI is high (GK, a NAND of rq and the inverted done). The same transient then gave one release, 133 ns (33 REF cycles) after the 3 ns pulse, and RSTI stayed low to the end of the 1 us run.

The done flip-flop still powers up in either state. With RST high from power-up and done set, RSTI falls two REF cycles after RST does, so park_bias gets only the time that RST itself was high.

The count is now held cleared until the park detector sets PARKED (see "RSTI released before the line was parked"), so a done flip-flop that powers up set is cleared before the count starts, and the release comes 32 REF cycles after PARKED rises.

Runs: unless a paragraph names its run, the figures here are from schematic simulations (single-bench `signoff sim` runs and scratch decks) made on the design as it stood when this note was first committed (b12767a, 2026-12-24); where the README's CI run gives a figure of the same row, that run supersedes them.
