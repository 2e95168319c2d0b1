# Cells faster after a supply step with the swing held

The supply_step bench of the CI run of 2026-12-25 (commit 8d88bcc) moved tap 16 by 52 to 141 ps for
a 50 mV step, against 50 ps. V_CTRL followed VDD within 0.5 mV, so the loop capacitor was not the
cause, and the earlier note on the supply step suspected the tap loads.

The held_swing bench separates the cells from the loop. It runs the line open loop with V_CTRL tied
to VDD less the corner's lock swing, steps VDD by 50 mV, and prints the relative change of the
16-tap span, once for the line with its converters and idle samplers on every tap and once for a
bare copy of the line on the same bias. Runs of 2026-12-25, `signoff sim` at each corner:

| Design | tt, loaded | tt, bare | ss_cold, loaded | ss_cold, bare |
|---|---|---|---|---|
| first cut (commit ac0aa15, schematic) | -0.95 % | -0.93 % | -3.38 % | -3.33 % |
| stack widened, first replica amplifier (schematic) | -1.47 % | -1.55 % | | |
| the same, ideal servo in place of the amplifier (scratch) | -0.37 % | -0.37 % | | |
| stack widened, amplifier mended (extracted line) | -0.39 % | -0.45 % | -0.53 % | -0.51 % |

The loaded and bare lines move alike, so the tap loads are not the cause. With an ideal servo the
widened line moved only -0.37 %, so most of the shift came from the replica amplifier. Its tail,
biased from VBN through a mirror diode of W = 8 um and L = 2 um, left that diode's gate at 0.17 V and
the tail itself in triode (0.12 V of VSD at tt), with the pair's wells at VDD. The amplifier's gain
was about 35 (31 dB at ss_cold), its systematic offset was -26 mV, and the offset moved by 0.9 mV for
the 50 mV step, which at 37 ns/V of line gain is the shift seen.

The mirror diode and the tail are now L = 0.5 um and wide (32 and 64 um), the pair (32 um) sits in its
own well tied to its source, and the nfet mirror is 16 um at L = 1 um, so its gate sits near VBN.
The systematic offset is about -8 mV, the gain 37 to 72 dB over the corners, and the phase margin of
the replica loop 74 to 83 degrees (bias_loop). With the held swing the span then moves -0.39 % at tt,
-0.53 % at ss_cold, -0.46 % at ss_hot and +0.05 % at ff_cold on the extracted line.
