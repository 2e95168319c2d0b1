# Bias start-up limited by VBN's slew

The bias_startup bench ramps VDD and RST together from 0 V, in 1 us and in 10 ns, with REF running,
and measures the time from the end of the ramp to VBN's last entry into 1 % of the value of a live run
(on the REF-period mean). The bench gave the following, against the specification's 100 ns.

| Corner | 1 us ramp (ns) | 10 ns ramp (ns) | VBN, live (V) |
|---|---|---|---|
| tt | 61.8 | 206.3 | 0.880 |
| ss_hot | 143.2 | 309.7 | 0.860 |
| ss_cold | 279.5 | 413.0 | 0.879 |
| ff_cold | 0 | 124.6 | 0.886 |

After the 10 ns ramp the two steps of the start run one after the other. While RST is high V_CTRL
follows VPARK, which starts at VDD, so the replica asks for no swing and VBN stays near 0 V. VPARK
reaches the park level 50 ns (tt) to about 80 ns (ss_cold) after the ramp ends. VBN then rises at about
6 mV/ns at tt and 3 to 4 mV/ns at ss_hot and ss_cold, which is the replica amplifier's tail current
(W = 2 um, L = 2 um) into VBN's capacitance of 1.4 to 1.5 pF, most of it the decoupling that the VBN
row asks for. At ss_cold VBN also waits about 40 ns after VPARK has parked before it starts to rise.

A scratch run of the 10 ns ramp alone at tt with the tail three times wider (W = 6 um) doubled the
slew and gave 152 ns to 1 % of its own final value (0.893 V, against 0.880 V with the present tail).
Meeting 100 ns needs VBN to slew at about 20 mV/ns once VPARK has parked, so about 30 uA into VBN
during start-up, for example from a larger tail or a slew-boost path in replica_bias, with the bias
loop's phase margin checked again. No change has been made to replica_bias.

The replica amplifier's tail was first widened to W = 8 um (16 to 80 uA over corners), and replica_bias got a
start-up path. A detector nfet on VBN with a 1 uA pull-up drives an inverter, whose output turns on a
pfet from VDD to VBN while VBN sits below about one nfet threshold, below the VBN of every operating
point. While V_CTRL still sits near VDD this holds VBN near that threshold, so the line already runs,
and once V_CTRL parks the amplifier slews the rest of the way four times faster than before. A scratch
run of replica_bias with the line's tails, V_CTRL at 0.37 VDD and a 10 ns supply ramp reached 1 % of
its final VBN 44 ns after the ramp began at tt and 64 ns at ss_cold, against 130 ns and 282 ns before.
The bias_loop bench then gave a phase margin of 91 to 101 degrees over its swing sweep at tt and
ff_cold.

The bias_startup bench at ss_cold then gave 216 ns (83 ns for the 1 us ramp), against 413 ns. The line
linearity bench showed at the same time that the locked loop rang: a sample at tt overshot from
3.56 ns to 4.68 ns and took 140 ns to settle. A first-order DLL should not overshoot, and the
replica loop, whose unity-gain frequency was 15 to 30 MHz against a DLL bandwidth of about 10 MHz
(0.27 per cycle at 250 MHz), adds the second pole. The amplifier now has a tail of W = 16 um and a
pair of W = 16 um, and the bias_loop bench gives 27 to 101 MHz with 87 to 102 degrees of phase
margin over the park and lock swings of all four corners.

The CI run of 2026-12-25 (commit 8d88bcc) gave 139.4 ns at tt, 211.4 ns at ss_hot, 210.0 ns at ss_cold
and 79.8 ns at ff_cold, the 10 ns ramp being the worse of the two at every corner. The row stays
unmet. The remaining time is the park level's own settling (VPARK parks 50 to 80 ns after the ramp)
followed by VBN's slew; a larger slew current or a VPARK that starts from its park level rather than
from VDD are the next steps.

## Third change

A `signoff sim` run of bias_startup at ss_hot on the widened stack (2026-12-25, extracted line) gave
185.5 ns after the 10 ns ramp. A scratch run of the same deck with V_CTRL saved showed VPARK parked
about 80 ns after the ramp, but V_CTRL still 100 mV above it: the park switch (1 um n, 2 um p) fed
C_LOOP's charge into VPARK through tens of kilohm at ss_hot, a time constant of about 60 ns. A scratch
run of replica_bias alone also showed VBN rising at about 10 mV/ns through the start-up device. The
park switch is now 4 um n and 8 um p, and the start-up device 8 um. The same scratch deck then had
V_CTRL within 10 mV of VPARK 100 ns after the start and VBN within 1 % of its final value by about
120 ns, and the bias_startup bench at ss_hot gave 96.7 ns (1 us ramp: 0 ns), `signoff sim`,
2026-12-25. The tails then went from 36 to 48 um for headroom at the ss_cold park, which adds to
VBN's capacitance, and the CI run of commit f414cfb gave 104.5 ns at ss_hot (77.5 ns at tt, 76.5 ns at
ss_cold, 68.0 ns at ff_cold). The row stays open.

Runs: unless a paragraph names its run, the figures here are from schematic simulations (single-bench `signoff sim` runs and scratch decks) made on the design as it stood when this note was first committed (9e22969, 2026-12-25); where the README's CI run gives a figure of the same row, that run supersedes them. Paragraphs that name the CI run of 2026-12-25 take their figures from it.

## Fourth change: two park load copies

A scratch copy of the bias_startup deck at ss_hot (10 ns ramp, f414cfb's cells, 2026-12-25) with V_CTRL
saved showed the last 40 ns spent on the park level's own settling: VPARK was 120 mV from its final
value 50 ns after the ramp and approached it with a time constant of about 17 ns, which is C_LOOP and
CPK (3 pF) against the conductance of park_bias's one cell-load copy, while V_CTRL and VBN followed
within a few nanoseconds. park_bias now has two load copies carrying twice I_PARK, M1 twice as wide,
and M2 and the switched capacitor as before, so VPARK keeps its level at twice the conductance. M1
draws only while RST is high. The same scratch deck gave VBN within 1 % 84 ns after the start of the
ramp, against 114 ns, and VPARK moved by 0.3 mV. A `signoff sim` run of bias_startup at ss_hot
(2026-12-25) then gave 73.9 ns after the 10 ns ramp and 0 ns after the 1 us ramp. The park_loop
bench at all four corners (`signoff sim`, 2026-12-25) gave a phase margin of 70.3 to 80.1 degrees,
against 73.9 to 82.0 before, and a park start of 24.6 to 54.0 ns. The scratch deck ran without the
sign-off's ngspice start-up file, so only its two runs compare with each other. The CI run of commit
1055c9d, with the line held still in the bench, gave 72.5 ns at ss_hot and 43.1 to 72.5 ns over the
four corners, which meets the row.
