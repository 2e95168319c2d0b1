# RSTI released before the line was parked

reset_stretch once counted its 32 REF cycles from RSTI's rise, so after a short RST at power-up it
released the loop whatever V_CTRL was doing. V_CTRL rides up with VDD on C_LOOP and reaches VPARK
only through the park switch. In a scratch run from a 10 ns VDD ramp with a 20 ns RST (schematic,
2026-12-25), V_CTRL was still 30 mV above VPARK at the release at ss_hot. A line slower than one
period at release pairs FB edge k with REF edge k+2 and heads for two periods.

## 1 Detector

park_detect holds the count until the line is parked. Two load copies at V_CTRL and VPARK (ten and
seven unit fingers at the cell load's length) feed a mirror, and the V_CTRL side wins once V_CTRL is
within about 30 mV of VPARK. A tail copy at VBN must also conduct, so a line without bias current
never reads parked. PARKED latches the result, and reset_stretch counts its 32 REF cycles from
PARKED's rise.

The trip point over V_CTRL - VPARK, from a DC sweep at each corner's park level (schematic,
2026-12-25), is given below.

| Corner | VPARK (V) | Trip (mV) |
|---|---|---|
| tt | 0.94 | 31 |
| ss_hot | 0.84 | 46 |
| ss_cold | 0.57 | 34 |
| ff_cold | 1.09 | 8 |

At ff_cold V_CTRL settles about 9 mV below VPARK, so it still reads parked with 17 mV to spare.
Mismatch of the two load copies (about 8 mV sigma) is not simulated.

## 2 Hazards

Every node reads "not parked" at 0 V. A first comparator, whose sense node was held low only by a
weak device, latched PARKED at 7.6 ns on the copies' leakage during the ramp.

CSN, 200 fF on the sense node, averages the 50 mV of REF ripple on VPARK. Without it the comparator
tripped on the peaks with V_CTRL still 74 mV high on average at tt.

The line's tail current cannot stand in for V_CTRL. While V_CTRL is far above lock the replica
amplifier is out of regulation and VBN already sits near its park value.

## 3 Result

The span at release is held to 3.7 ns at the sign-off corners, one period less the 0.3 ns that the
start gate needs. In the CI run of 2026-12-25 on a clean clone of e0d35db (schematic, drawn line
extracted), the power_up bench gave 2.93 to 3.41 ns there, and 0.995 to 1.007 periods 160 ns later.
