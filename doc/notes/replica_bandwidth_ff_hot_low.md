# Replica loop bandwidth at ff_hot_low

The bias_bandwidth row holds the replica loop's unity-gain frequency, the lower of park and lock, at
least five times the highest DLL bandwidth (beta 0.30 at 250 MHz, 11.94 MHz). At the fast, hot,
low-supply crossing (ff, 105 C, 1.62 V, passives low) the ratio is 4.18 at the lock level, and the row
is missed. The crossing run itself printed 5.07 there, because the bias_loop bench took its lock point
from the lock estimate, 0.18 V below the lock level (note on the lock estimate at the crossing
corners).

## Figures

The ratio at each crossing corner is given below, from scratch copies of the crossing run's bias_loop
decks with the lock level set to the one that the headroom bench's search found (2026-12-25, design at
commit fdb56f2). The pump current is the charge_pump bench's UP current at its own lock level, from
the crossing run. It tracks the line's tails and so ranks the corners by bias current.

| Corner | Lock swing (V) | Pump current (uA) | Unity gain, park (MHz) | Unity gain, lock (MHz) | Ratio |
|---|---|---|---|---|---|
| ss_cold_high | 1.057 | 17.6 | 146.7 | 110.7 | 9.28 |
| ss_passives_low | 0.927 | 15.8 | 97.7 | 89.6 | 7.50 |
| ff_passives_high | 0.757 | 12.4 | 98.0 | 67.9 | 5.69 |
| ff_hot_low | 0.588 | 9.8 | 60.6 | 49.9 | 4.18 |

The phase margin stays between 75 and 80 deg over the bench's sweep at ff_hot_low, so the loop is
stable there, only slow.

## Cause

The amplifier's current is four cell currents and follows the tails, so the loop's unity-gain
frequency falls with the lock current. A cell's current at a 250 ps delay goes with its swing, and the
swing at lock is smallest where the devices are fast, hot and at the low supply (0.59 V). ff_hot_low
therefore has the slowest replica loop of the four crossing corners.

An earlier crossing run of the same benches (2026-12-25, 12:46 UTC, commit 2b8fbf1 with the park
detector's supply switch not yet committed) had the amplifier at two cell currents. It gave 37.1 MHz
at park and 92.6 MHz at a 0.77 V swing at ff_hot_low, against 60.6 and 133.5 MHz now. Twice the
current thus raised the unity-gain frequency by 1.4 to 1.6 times.

## Fix

Not made here, since it changes replica_bias. A ratio of 5 at ff_hot_low needs about 20 % more
unity-gain frequency, which at the observed scaling is five to six cell currents in the amplifier, to
be weighed against the power row at tt. The bench holds every corner against beta 0.30, the highest of
the sign-off corners. The loop_gain bench has not been run at the crossings, so the beta of ff_hot_low
itself is not known.

## With the process term in the lock estimate

The crossing run of 2026-12-25 on commit 0754d67 with the lock estimate's process term (run folder
build/crossings of that change, recorded in "luatapline crossing runs") took the lock point at the
estimate, 7.6 mV below ff_hot_low's lock level, and gave a ratio of 4.52. The tails there moved to 8 um
fingers in the same commit. The row is still missed at that corner.
