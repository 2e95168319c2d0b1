# luatapline

luatapline is a delay-locked time-to-digital converter with a 250 ps LSB on SKY130 at 1.8 V, for the
receiver of a pulsed time-of-flight laser scanner. A line of 16 Maneatis symmetric-load differential
cells is locked to the 4 ns period of a 250 MHz reference, so each tap is one LSB. START and STOP each
sample the 16 taps with StrongARM flip-flops, and the conversion logic counts reference cycles between
them (the Nutt method):

    interval_lsb = 16 * coarse + stop_code - start_code

The cells are replica biased. The loop capacitor sits between V_CTRL and VDD, so a supply step carries
V_CTRL with it and leaves the cell swing, the tail current and the delay nearly unchanged.

## 1 Block diagram

The blocks and their connections are shown below. RSTI is the internal reset. reset_stretch holds it
from RST's rise until park_detect has latched that V_CTRL sits at the park level, then for 32 more REF
cycles, and releases it on REF.

```
 REF ─► input_buffer ─► s2d cell ─► conditioning cell ─tap0─► cell 1 ─► … ─► cell 16 ─tap16─► load cell
              │                                         │                                │
           ref_tap ─► reset_stretch, park_bias      diff2cmos ─► CLK_REF            diff2cmos ─► clock-net dummy
                                                        │                                │
                                                        └─────────────►  pfd  ◄──────────┘
                                                                          │ UP, DN
      park_bias ─VPARK─►  charge_pump, C_LOOP to VDD  ◄─ RSTI ◄─ reset_stretch ◄─ park_detect, RST
                                                                          │ V_CTRL
                                                                     replica_bias ─► VBN, VBP to every cell
 START ─► event_buffer ─► 16 samplers on taps 1..16 ─► START_WORD ─┐
 STOP  ─► event_buffer ─► 16 samplers on taps 1..16 ─► STOP_WORD  ─┼─► tdc_logic ─► result
                          CLK_REF, CAPTURE, STROBE ────────────────┘
```

START and STOP are taken on their rising edges and held high as in the benches, for 7 ns or more. A
pulse of a few hundred picoseconds can fail to give a STROBE at ss_hot, and that event is then lost.

The delay line is drawn (layout/delay_line.tcl) as a row of 21 equal units: an end dummy, the s2d cell,
the conditioning cell, cells 1 to 16, the load cell and an end dummy. Every tap leaves on an equal route
to the top edge, and the extracted line carries 6.1 fF of wiring on each TAPP and 6.8 fF on each TAPN.
Every bench that includes the line simulates that extraction (capacitance only).

## 2 Results

The table below is signoff's spec/table.md from the CI run of 2026-12-25 on a clean clone of commit
e0d35db (`.ci/run` with an empty HOME, 8 cores), which ended in SIGNOFF OPEN: every failing item stands
in signoff/pending. Worst is the worst corner's value, Where that corner, and Least and Greatest the
range over the corners or the 20 mismatch samples. signoff prints "on the schematic" for every row,
since every block but the line is a schematic. Every bench that includes the delay line simulates the
drawn line's extraction (capacitance only): tdc, line_inl, supply_step, headroom, loop_gain, rst_pulse,
power_up, bias_startup, bias_loop, input_buffer, tap_loading and the VBN part of jitter. The jitter
bench's chain of single cells is a schematic with the drawn line's tap wiring added. The commits after
e0d35db change only documents and the reasons in the pending list. Nothing here is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock time from reset release | at most 400 | 53.679 | ns | ss_hot | 25.575 | 53.679 | met on the schematic |
| Locked line delay in reference periods | at least 0.95, at most 1.05 | 0.99572 |  | ff_cold | 0.99572 | 1.0016 | met on the schematic |
| Locked 16-tap span | at least 3.96, at most 4.04 | 3.9829 | ns | ff_cold | 3.9829 | 4.0063 | met on the schematic |
| Line delay parked by reset | at least 2, at most 4 | 3.1969 | ns | ff_cold | 2.8278 | 3.1969 | met on the schematic |
| Worst coding error of eight intervals, 10 to 30 ns | at most 1.5 | 0.96001 | LSB | ff_cold | 0.5 | 0.96001 | met on the schematic |
| Intervals converted within 1.5 LSB, typical corner | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Intervals converted within 1.5 LSB | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Analog power, locked, no intervals | at most 3.7 | 3.4493 | mW | tt | 3.4493 | 3.4493 | met on the schematic |
| Endpoint-fit tap INL, worst of 20 mismatch samples | at most 0.5 | 0.23264 | LSB | tt sample 13 | 0.06602 | 0.23264 | met on the schematic |
| Endpoint-fit tap INL, stretch goal | at most 0.25 | 0.23264 | LSB | tt sample 13 | 0.06602 | 0.23264 | met on the schematic (stretch) |
| Tap DNL, worst of 20 mismatch samples | at most 0.35 | 0.14957 | LSB | tt sample 8 | 0.05467 | 0.14957 | met on the schematic |
| Last-tap shift for a 50 mV supply step | at most 50 | 95.703 | ps | ff_cold | 81.515 | 95.703 | missed on the schematic |
| Last-tap shift for a 50 mV supply step, stretch goal | at most 20 | 95.703 | ps | ff_cold | 81.515 | 95.703 | missed on the schematic (stretch) |
| Line jitter, noise estimate summed over 16 cells | at most 2.5 | 3.2124 | ps | ss_hot | 3.2124 | 3.2124 | missed on the schematic |
| Replica bias loop phase margin | at least 60 | 70.471 | deg | ss_cold | 70.471 | 77.903 | met on the schematic |
| Replica bias start-up after the supply ramp | at most 100 | 70.35 | ns | ss_hot | 39.444 | 70.35 | met on the schematic |
| Worst tap delay difference, model against transistors | at most 5 |  | ps |  |  |  | not measured |
| Self-checking logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Results checked by the logic bench | at least 100 | 8800 |  | tt | 8800 | 8800 | met |
| Unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations | at most 0 |  |  |  |  |  | not measured |
| Tap-0 converter delay less tap-16 converter delay at the PFD inputs, locked | at least -5, at most 5 | -2.2618 | ps | ss_cold | -2.2618 | 1.3938 | met on the schematic |
| Counter lag less the latest CAPTURE delay, the counter selection window | at least 0, at most 1 | 0.32371 | ns | ff_cold | 0.32371 | 0.44 | met on the schematic |
| Counter lag less the earliest CAPTURE delay, the counter selection window | at least 0, at most 1 | 0.32395 | ns | ff_cold | 0.32395 | 0.44055 | met on the schematic |
| Skew between REF buffer outputs, worst edge | at most 5 | 4.29 | ps | ss_hot | 0.744 | 4.29 | met on the schematic |
| Releases, 5 FB leads of 0.4 to 2 ns by 7 phases, with a wrong, missing or skipped DN | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Least FB lead on REF that the start gate pairs right | at most 0.3 | 0.125 | ns | ss_hot | 0.1 | 0.125 | met on the schematic |
| Shortest PFD reset pulse | at least 150 | 153.65 | ps | ff_cold | 153.65 | 294.21 | met on the schematic |
| Longest PFD reset pulse | at most 300 | 295.07 | ps | ss_cold | 153.89 | 295.07 | met on the schematic |
| Span at RSTI's release after power-up with a 20 ns RST, one period less the start gate's 0.3 ns | at most 3.7 | 3.4081 | ns | ff_cold | 2.9324 | 3.4081 | met on the schematic |
| Line delay in reference periods 160 ns after that release | at least 0.95, at most 1.05 | 1.0067 |  | ss_hot | 0.99532 | 1.0067 | met on the schematic |
| Span move on the REF edge after a clocked START array | at most 5 | 2.08 | ps | ff_cold | 0.5 | 2.08 | met on the schematic |
| Idle sampler input capacitance, stand-in against the sampler, worst level | at most 1 | 0.014394 | % | ss_hot | 0.011851 | 0.014394 | met on the schematic |
| Outputs not cleared by reset, or a wrong conversion after it | at most 0 | 0 |  | tt | 0 | 0 | met |
| Interval through d_cosim against the value set by the deck | at least 0, at most 0 | 0 | LSB | tt | 0 | 0 | met |
| Span jitter from the replica amplifier's noise on VBN, a .noise estimate | at most 0.8 | 4.2305 | ps | ss_hot | 4.2305 | 4.2305 | missed on the schematic |
| Cell jitter plus the VBN term, a .noise estimate (the project's own limit) | at most 3.3 | 7.4429 | ps | ss_hot | 7.4429 | 7.4429 | missed on the schematic |
| Seeded cell noise source against the cell's .noise density, worst over 1 to 10 GHz | at most 1 | 0.53449 | dB | ss_hot | 0.53449 | 0.53449 | met on the schematic |
| Capacitance from VBN to VSS at 1 GHz, replica and tails | at least 1 | 5.9629 | pF | ss_hot | 5.9629 | 5.9629 | met on the schematic |
| Replica loop unity-gain frequency over the highest DLL bandwidth, park and lock | at least 5 | 5.4198 |  | ss_hot | 5.4198 | 8.3389 | met on the schematic |
| Charge pump dummy-node buffer phase margin, park to lock | at least 60 | 92.148 | deg | ss_hot | 92.148 | 98.535 | met on the schematic |
| Park level amplifier phase margin, averaged switched capacitor | at least 60 | 70.37 | deg | ff_cold | 70.37 | 80.246 | met on the schematic |
| VPARK within 1 % of its settled value after RST rises, REF running | at most 100 | 51.93 | ns | ss_hot | 24.581 | 51.93 | met on the schematic |
| Worst VDS - VDSAT at park and lock: line and replica tails, replica pair, OTA pair, pump sink and source, cell pairs at their input crossing | at least 50 | -93.158 | mV | ss_cold | -93.158 | 20.249 | missed on the schematic |
| Worst VDS - VDSAT at park and lock of the devices meant to be saturated: the headroom row less the replica pair | at least 50 | 52.753 | mV | ss_cold | 52.753 | 479.19 | met on the schematic |
| Loop gain per cycle, lower of park and lock | at least 0.1 | 0.1637 |  | ss_hot | 0.1637 | 0.34989 | met on the schematic |
| Loop gain per cycle, higher of park and lock | at most 0.5 | 0.35366 |  | ff_cold | 0.18823 | 0.35366 | met on the schematic |
| Line delay in reference periods after a 3 ns reset pulse from lock | at least 0.95, at most 1.05 | 1.0066 |  | ss_hot | 0.99565 | 1.0066 | met on the schematic |
| Locked 16-tap span of each mismatch sample | at least 3.96, at most 4.04 | 4.0506 | ns | tt sample 4 | 3.9696 | 4.0506 | missed on the schematic |

The capture_window rows time the lag from tap 0 to CLK_REF only. The counters' clock-to-output and
clock tree, which the rule's window includes, wait for the flow (pending, logic_review).

At tt, with RST held for 200 ns, the whole TDC parks at 2.95 ns, locks 33.6 ns after RST falls, and
converts all eight intervals with a worst coding error of 0.54 LSB, at 3.45 mW. RSTI falls only after
park_detect has latched and 32 more REF cycles have passed, so a shorter RST adds its shortfall to the
lock time. The 20 line_inl samples give INL of 0.07 to 0.23 LSB, DNL of 0.05 to 0.15 LSB and spans
of 3.970 to 4.051 ns. The drawn line (signoff/delay_line.toml) passes DRC, LVS and its tap wiring row,
and its planted fault is caught, in the same CI run (SIGNOFF PASS). The crossing corners are covered
outside CI by "luatapline crossing runs".

## 3 Use

Two commands set up and run everything on a fresh machine with the tools listed in section 4:

| Command | Does |
|---|---|
| `make tdc` | installs the Python packages, builds the netlists and the logic image, runs the whole TDC at tt and prints its figures |
| `make check` | the same set-up, the unit tests, then `signoff run` on every configuration in signoff/ (the whole IP, and the drawn line's DRC, LVS and extraction) and the open items in signoff/pending |
| `make crossings` | each block's shortest bench at the crossing corners (slow and cold at 1.98 V, fast and hot at 1.62 V, passives against transistors), outside CI; prints the crossing table, whose figures "luatapline crossing runs" records |
| `make layout-png` | the picture of the drawn line in doc/plots |

`.ci/run` installs the system packages and calls `make check`. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

## 4 Tools

The project needs the `signoff` command, which judges every bench against the specification's limits,
and ngspice 45 with XSPICE d_cosim, Icarus Verilog, xschem, Magic, Netgen, KLayout and the sky130A PDK
under PDK_ROOT.
Python 3 with NumPy runs the measurements and pytest their tests.

## 5 Files

The sources are arranged as follows.

| Folder | Holds |
|---|---|
| xschem | leaf cells; pfd, charge_pump, cp_buffer, park_bias, park_loop, park_detect and reset_stretch are typed out by scripts/loop_schematics.py |
| spice | delay_line and sampler_array (typed out by scripts/), the top level luatapline (hand-written) |
| layout | the Magic script of the drawn line and its tap wiring measurement |
| crossings | the configuration of the crossing corners |
| rtl | tdc_logic and its co-simulation wrapper |
| benches | ngspice decks, one a bench |
| luatapline | measurements that the benches' post scripts run |
| signoff | configuration, the locked limits copy and the pending list |
| tb, tests | logic benches; unit tests and planted cases |
| doc | design review, notes on design failures, crossing-run table, plots |

## 6 CPU time

The minutes of each bench's runs in the same CI run, typed out by scripts/run_times.py from the times of
each run's deck and logs. Each ngspice run holds one thread and eight ran at once, so these are wall
minutes of loaded runs. The whole `.ci/run` took 23.6 minutes on 8 cores and 166 CPU-minutes (user time
of the whole run), within 30 minutes but past the 150 CPU-minutes that the recorded run may take
(pending, ci_time), and the runs below add up to 164 minutes. The four tdc runs are the longest path.
Benches that feed no row (line_sweep, charge_pump, sampler, event_buffer, diff2cmos, held_swing) are not run by
the sign-off. The choice of each bench's step and window is recorded in the notes on the time step of
the line_inl and supply_step testbenches and on the run time of the bias start-up and project benches.
The drawn unit's tail has six 8 um fingers, which keeps the extracted line at 378 devices.

| Bench | Runs | Minutes per run, mean | Longest run | Minutes in all |
|---|---|---|---|---|
| bias_loop | 4 | 0.8 | 0.9 (tt) | 3.3 |
| bias_startup | 4 | 2.5 | 2.5 (ff_cold) | 9.8 |
| cp_buffer | 4 | 0.0 | 0.0 (ss_hot) | 0.0 |
| headroom | 4 | 2.3 | 2.5 (ff_cold) | 9.3 |
| input_buffer | 4 | 0.1 | 0.1 (ss_cold) | 0.5 |
| jitter | 1 | 4.1 | 4.1 (ss_hot) | 4.1 |
| line_inl | 20 | 1.2 | 1.3 (tt_sample_15) | 23.9 |
| logic | 1 | 0.1 | 0.1 (tt) | 0.1 |
| logic_cosim | 1 | 0.0 | 0.0 (tt) | 0.0 |
| logic_reset | 1 | 0.0 | 0.0 (tt) | 0.0 |
| loop_gain | 4 | 3.4 | 3.6 (ff_cold) | 13.7 |
| park_loop | 4 | 0.7 | 0.7 (ss_hot) | 2.8 |
| pfd_release | 4 | 1.0 | 1.0 (ff_cold) | 4.0 |
| power_up | 4 | 2.2 | 2.8 (ff_cold) | 8.9 |
| rst_pulse | 4 | 3.7 | 3.8 (ff_cold) | 14.6 |
| sampler_load | 4 | 0.0 | 0.0 (ff_cold) | 0.0 |
| supply_step | 4 | 2.5 | 2.8 (ff_cold) | 9.9 |
| tap_loading | 4 | 0.6 | 0.7 (ss_hot) | 2.6 |
| tdc | 4 | 14.1 | 16.2 (ff_cold) | 56.6 |
