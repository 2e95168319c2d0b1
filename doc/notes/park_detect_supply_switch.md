# PARKED chattered at ff_cold behind the detector's supply switch

The CI run of commit 994e25a locked the tdc bench at ff_cold 147.6 ns after RST fell, where tt locked
in 31.7 ns, though the line had parked within 40 ns of the start. A scratch copy of that run's deck
(2026-12-25, sign-off ngspice settings, 300 ns) with the detector's nodes saved showed PARKED rising and
falling once a REF period through the whole of RST. The detector's sense node sat at 0.85 to 0.91 V,
at the threshold of the gate that reads it, so "seen" followed VPARK's switched-capacitor ripple, and
the latch, which RST clears whenever "seen" is low, cleared the reset stretcher's count every cycle.
The count could only run once RST had fallen.

The supply switch added to cut the detector's current while locked (note on line power) was 4 um
wide and dropped 87 mV at ff_cold and 1.98 V, where the load copies at VPARK and V_CTRL carry their
most current. The sense node's high level follows the copies' shared source, so it fell by about as
much. Scratch runs of the same deck gave the following.

| Detector supply switch | Switch drop (mV) | sense, mean (V) | PARKED | RSTI falls |
|---|---|---|---|---|
| 4 um | 87 | 0.875 | toggles every REF period | 131 ns after RST |
| 16 um | 32 | 1.002 | rises at 24.6 ns and holds | 7.5 ns after RST |
| no switch (400 um) | 2 | 1.075 | rises at 24.4 ns and holds | 7.5 ns after RST |

A CPK twice as large, which cut VPARK's ripple from 86 to 60 mV, did not stop the chatter. The switch
is now 32 um wide. The README's CI run gives the lock times of the mended design at every corner.
