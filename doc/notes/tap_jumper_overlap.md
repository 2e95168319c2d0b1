# Tap jumpers of neighbouring units overlapped

Each tap reaches the next unit's inputs on a metal4 jumper. In the first drawn line the input columns
sat one track right of the output columns, so every jumper was one track longer than the pitch and
touched the next unit's jumper. `signoff extract signoff/delay_line.toml delay_line` (2026-12-25)
reported the ports INP and TAPP0, INN and TAPN0, and every later tap pair as shorted.

Each input column now sits one track (0.7 um) left of its output column. The jumpers are then one
track shorter than the pitch, which leaves 0.36 um of metal4 between neighbours, and the P and N jumpers
of a tap keep equal length. The pair's gate wires cross to reach them. LVS then matched 147 devices
and 40 ports.
