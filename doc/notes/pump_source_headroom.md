# Charge pump source out of saturation at ss_cold

With the line's stack widened, the headroom bench at ss_cold (schematic, 2026-12-25) still gave the
pump's UP source MPS only 41 mV beyond VDSAT at lock and -92 mV at a 2.5 ns park.

A scratch run of the pump at ss_cold with V_CTRL held at 0.52 V and 0.58 V showed MPS's drain at
1.31 to 1.38 V, although the node it feeds sat within 20 mV of V_CTRL. The steering switches MUP and
MUX (pfet, W = 1 um) pass a node near 0.6 V, where their gate overdrive is set by their source, so each
held its source about one threshold and a large overdrive above V_CTRL to carry the pump current.
The source's own diode MPD (W = 4 um, L = 0.5 um) also needed 1.43 V of VSG at the park current,
which left the bias device MB with 0.14 V of VDS.

MUP and MUX are now 4 um and MDN and MDX 2 um (still half the pfet), and MPD and MPS are 16 um.
The same run then put MPS's drain at 1.15 to 1.21 V and MB's drain at 0.33 to 0.39 V, and the
headroom bench gave the source 246 to 267 mV at ss_cold (extracted line, 2026-12-25).
