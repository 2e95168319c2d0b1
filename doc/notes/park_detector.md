# RSTI released before the line was parked

reset_stretch counted its 32 REF cycles from RSTI's rise, so after a short RST at power-up it
released the loop about 140 ns from the start whatever the park level was doing. V_CTRL rides up
with VDD on C_LOOP and reaches VPARK only through the park switch, which at ss_cold carries
C_LOOP's current with a drop of over 100 mV. In a scratch run of the whole loop from a 10 ns VDD
ramp with RST high for 20 ns (schematic, 2026-12-25), V_CTRL was still 170 mV above VPARK at
100 ns at ss_cold and 30 mV above it at the release at ss_hot. A line whose replica bias starts
late makes no FB edge at all at the release (see "Line dead after power-up"), and a line slower
than one period pairs FB edge k with REF edge k+2 and heads for two periods.

## 1 Detector

park_detect holds the count until the line is parked. Two load copies at V_CTRL and VPARK (ten
and seven unit fingers at the cell load's length) feed a mirror, and the V_CTRL side wins once
V_CTRL is within about 30 mV of VPARK. A tail copy at VBN must also conduct, so a line without
bias current never reads parked. The result is latched in PARKED, which RST clears unless the
detector already reads parked. reset_stretch counts its 32 REF cycles from PARKED's rise and
releases RSTI on REF as before.

The trip point over V_CTRL - VPARK, from a DC sweep of the cell at each corner's park level, is
given below.

| Corner | VPARK (V) | VBN (V) | Trip (mV) |
|---|---|---|---|
| tt | 0.94 | 0.67 | 31 |
| ss_hot | 0.84 | 0.63 | 46 |
| ss_cold | 0.57 | 0.73 | 34 |
| ff_cold | 1.09 | 0.69 | 8 |

At ff_cold V_CTRL settles about 9 mV below VPARK, so the least trip point still reads parked
there with 17 mV to spare. Mismatch of the two load copies (about 8 mV sigma) is not simulated.

## 2 Faults met on the way

A detector that compared the line's tail current with the park current read parked at 40 ns at
tt, with V_CTRL 90 mV above VPARK: while V_CTRL is far above its lock level the replica amplifier
is out of regulation and VBN already sits near its park value.

The first comparator pulled its sense node up when parked, and its nodes start at 0 V at power-up
and were held only by a weak device. During the ramp both copies leak more than that device
carries, and PARKED latched at 7.6 ns. Every node of the detector now reads "not parked" at 0 V.

VPARK carries about 50 mV of ripple at REF from the switched capacitor. Without CSN the comparator
tripped on its peaks, with the mean of V_CTRL - VPARK still 74 mV at tt (build/run_startup_pu4_tt).
CSN, 200 fF on the sense node, averages it; the same bench then set PARKED at a mean of 41 mV.

## 3 Power-up results

The power_up bench runs the whole IP from the VDD ramp with idle sampler arrays, stops 160 ns
after the release and traces each edge through taps 0, 4, 8, 12 and 16. Its figures are listed
below (schematic, 2026-12-25).

| Corner | PARKED (ns) | Release (ns) | Span at release (ns) | Locked delay (periods) | Run |
|---|---|---|---|---|---|
| tt | 93.6 | 229.7 | 3.222 | 1.0018 | build/run_startup_pu5_tt |
| ss_hot | 119.3 | 254.0 | 3.111 | 1.0056 | build/run_startup_pu5_ss_hot |
| ss_cold | 102.6 | 238.0 | 3.169 | 0.9972 | build/run_startup_pu5_ss_cold |
| ff_cold | 72.7 | 205.5 | 3.365 | 0.9947 | build/run_startup_pu5_ff_cold |

The release now comes 205 to 254 ns after power-up instead of about 140 ns. The span at release is
held to 3.7 ns at the sign-off corners, one period less the 0.3 ns that the start gate needs. The
ff_cold span of 3.365 ns is the park level itself, close to 3.4 ns.
