# PFD reset pulse longer than 300 ps at the slow corners

The devices that force the PFD's latch nodes while cleared (see "PFD flip-flop set itself again
after its own clear") load the reset path, and the longest reset pulse became 305.7 ps at ss_cold
and 305.5 ps at ss_hot against the project's 300 ps row, while ff_cold gave 158.8 ps against its
150 ps floor. The pulse runs from the later output's rise through the NAND of both outputs (RA),
the clear driver (RB) and each flip-flop's output NOR, so it scales with gate delay. Its ratio
between the slow and the fast corner is 1.9, against the row's 2, which leaves about 2 % either
side to centre it.

Widening RB or shrinking RC moved both ends together and left ss_hot above 298 ps. The pull-down
of RA is now 1.2 um instead of 1 um, which shortens every corner by about 3.5 %.

The table below gives the pulse printed by pfd_release over its 35 releases (schematic, 2026-12-25).

| Corner | Shortest (ps) | Longest (ps) | Run |
|---|---|---|---|
| tt | 205.1 | 205.6 | build/run_startup_pfd2_tt |
| ss_hot | 291.6 | 292.9 | build/run_startup_pfd2_ss_hot |
| ss_cold | 294.2 | 295.1 | build/run_startup_pfd2_ss_cold |
| ff_cold | 153.7 | 153.9 | build/run_startup_pfd2_ff_cold |

The margins are 5 ps at ss_cold and 4 ps at ff_cold, so any added load on the reset path (rall,
rallb or the flip-flops' clear devices) needs this bench again.
