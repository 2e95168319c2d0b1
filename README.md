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

The delay line is drawn (layout/delay_line.tcl) as a row of 21 equal units: an end dummy, the s2d cell,
the conditioning cell, cells 1 to 16, the load cell and an end dummy. Every tap leaves on an equal route
to the top edge, and the extracted line carries 6.3 fF of wiring on each TAPP and 7.1 fF on each TAPN.
Every bench that includes the line simulates that extraction (capacitance only).

## 2 Results

The table below is signoff's spec/table.md from the CI run of 2026-12-25 on a clean clone of commit
1055c9d (`.ci/run` with an empty HOME, 8 cores), which ended in SIGNOFF OPEN: every failing item stands
in signoff/pending. Worst is the worst corner's value, Where that corner, and Least and Greatest the
range over the corners or the 20 mismatch samples. signoff prints "on the schematic" for every row,
since every block but the line is a schematic. Every bench that includes the delay line simulates the
drawn line's extraction (capacitance only): tdc, line_inl, supply_step, headroom, loop_gain, rst_pulse,
power_up, bias_startup, bias_loop, input_buffer, tap_loading and the VBN part of jitter. The jitter
bench's chain of single cells is a schematic with the drawn line's tap wiring added. The commits after
1055c9d change only documents and the reasons in the pending list. Nothing here is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock time from reset release | at most 400 | 47.713 | ns | ss_hot | 19.627 | 47.713 | met on the schematic |
| Locked line delay in reference periods | at least 0.95, at most 1.05 | 1.0064 |  | ss_hot | 0.99498 | 1.0064 | met on the schematic |
| Locked 16-tap span | at least 3.96, at most 4.04 | 4.0257 | ns | ss_hot | 3.9799 | 4.0257 | met on the schematic |
| Line delay parked by reset | at least 2, at most 4 | 3.3415 | ns | ff_cold | 2.9446 | 3.3415 | met on the schematic |
| Worst coding error of eight intervals, 10 to 30 ns | at most 1.5 | 1 | LSB | ss_hot | 0.54002 | 1 | met on the schematic |
| Intervals converted within 1.5 LSB, typical corner | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Intervals converted within 1.5 LSB | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Analog power, locked, no intervals | at most 3.7 | 3.4213 | mW | tt | 3.4213 | 3.4213 | met on the schematic |
| Endpoint-fit tap INL, worst of 20 mismatch samples | at most 0.5 | 0.44626 | LSB | tt sample 3 | 0.13912 | 0.44626 | met on the schematic |
| Endpoint-fit tap INL, stretch goal | at most 0.25 | 0.44626 | LSB | tt sample 3 | 0.13912 | 0.44626 | missed on the schematic (stretch) |
| Tap DNL, worst of 20 mismatch samples | at most 0.35 | 0.24614 | LSB | tt sample 17 | 0.10992 | 0.24614 | met on the schematic |
| Last-tap shift for a 50 mV supply step | at most 50 | 90.284 | ps | ss_cold | 89.276 | 90.284 | missed on the schematic |
| Last-tap shift for a 50 mV supply step, stretch goal | at most 20 | 90.284 | ps | ss_cold | 89.276 | 90.284 | missed on the schematic (stretch) |
| Line jitter, noise estimate summed over 16 cells | at most 2.5 | 3.2371 | ps | ss_hot | 3.2371 | 3.2371 | missed on the schematic |
| Replica bias loop phase margin | at least 60 | 69.962 | deg | ss_cold | 69.962 | 78.504 | met on the schematic |
| Replica bias start-up after the supply ramp | at most 100 | 72.47 | ns | ss_hot | 43.13 | 72.47 | met on the schematic |
| Worst tap delay difference, model against transistors | at most 5 |  | ps |  |  |  | not measured |
| Self-checking logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Results checked by the logic bench | at least 100 | 8800 |  | tt | 8800 | 8800 | met |
| Unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations | at most 0 |  |  |  |  |  | not measured |
| Tap-0 converter delay less tap-16 converter delay at the PFD inputs, locked | at least -5, at most 5 | 4.2061 | ps | tt | -0.080264 | 4.2061 | met on the schematic |
| Counter lag less the latest CAPTURE delay, the counter selection window | at least 0, at most 1 | 0.86963 | ns | ss_cold | 0.54482 | 0.86963 | met on the schematic |
| Counter lag less the earliest CAPTURE delay, the counter selection window | at least 0, at most 1 | 0.87032 | ns | ss_cold | 0.54493 | 0.87032 | met on the schematic |
| Skew between REF buffer outputs, worst edge | at most 5 | 4.303 | ps | ff_cold | 0.865 | 4.303 | met on the schematic |
| Releases, 5 FB leads of 0.4 to 2 ns by 7 phases, with a wrong, missing or skipped DN | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Least FB lead on REF that the start gate pairs right | at most 0.3 | 0.125 | ns | ss_hot | 0.1 | 0.125 | met on the schematic |
| Shortest PFD reset pulse | at least 150 | 153.65 | ps | ff_cold | 153.65 | 294.21 | met on the schematic |
| Longest PFD reset pulse | at most 300 | 295.07 | ps | ss_cold | 153.89 | 295.07 | met on the schematic |
| Span at RSTI's release after power-up with a 20 ns RST, one period less the start gate's 0.3 ns | at most 3.7 | 3.539 | ns | ff_cold | 3.0186 | 3.539 | met on the schematic |
| Line delay in reference periods 160 ns after that release | at least 0.95, at most 1.05 | 0.99178 |  | ff_cold | 0.99178 | 1.0061 | met on the schematic |
| Span move on the REF edge after a clocked START array | at most 5 | 2.61 | ps | ss_hot | 1.32 | 2.61 | met on the schematic |
| Idle sampler input capacitance, stand-in against the sampler, worst level | at most 1 | 0.014394 | % | ss_hot | 0.011851 | 0.014394 | met on the schematic |
| Outputs not cleared by reset, or a wrong conversion after it | at most 0 | 0 |  | tt | 0 | 0 | met |
| Interval through d_cosim against the value set by the deck | at least 0, at most 0 | 0 | LSB | tt | 0 | 0 | met |
| Span jitter from the replica amplifier's noise on VBN, a .noise estimate | at most 0.8 | 4.2519 | ps | ss_hot | 4.2519 | 4.2519 | missed on the schematic |
| Cell jitter plus the VBN term, a .noise estimate (the project's own limit) | at most 3.3 | 7.489 | ps | ss_hot | 7.489 | 7.489 | missed on the schematic |
| Seeded cell noise source against the cell's .noise density, worst over 1 to 10 GHz | at most 1 | 0.536 | dB | ss_hot | 0.536 | 0.536 | met on the schematic |
| Capacitance from VBN to VSS at 1 GHz, replica and tails | at least 1 | 6.0612 | pF | ss_hot | 6.0612 | 6.0612 | met on the schematic |
| Replica loop unity-gain frequency over the highest DLL bandwidth, park and lock | at least 5 | 5.2802 |  | ss_hot | 5.2802 | 7.9963 | met on the schematic |
| Charge pump dummy-node buffer phase margin, park to lock | at least 60 | 91.576 | deg | ss_hot | 91.576 | 97.414 | met on the schematic |
| Park level amplifier phase margin, averaged switched capacitor | at least 60 | 70.292 | deg | ff_cold | 70.292 | 80.137 | met on the schematic |
| VPARK within 1 % of its settled value after RST rises, REF running | at most 100 | 54.03 | ns | ss_hot | 24.68 | 54.03 | met on the schematic |
| Worst VDS - VDSAT at park and lock: line and replica tails, replica pair, OTA pair, pump sink and source, cell pairs at their input crossing | at least 50 | -92.708 | mV | ss_cold | -92.708 | 23.222 | missed on the schematic |
| Worst VDS - VDSAT at park and lock of the devices meant to be saturated: the headroom row less the replica pair | at least 50 | 67.715 | mV | ss_cold | 67.715 | 472.64 | met on the schematic |
| Loop gain per cycle, lower of park and lock | at least 0.1 | 0.16753 |  | ss_hot | 0.16753 | 0.36495 | met on the schematic |
| Loop gain per cycle, higher of park and lock | at most 0.5 | 0.40584 |  | ff_cold | 0.19429 | 0.40584 | met on the schematic |
| Line delay in reference periods after a 3 ns reset pulse from lock | at least 0.95, at most 1.05 | 1.0064 |  | ss_hot | 0.99555 | 1.0064 | met on the schematic |
| Locked 16-tap span of each mismatch sample | at least 3.96, at most 4.04 | 4.0701 | ns | tt sample 4 | 3.9646 | 4.0701 | missed on the schematic |

At tt the whole TDC parks at 3.09 ns, locks 31.7 ns after RST falls, and converts all eight intervals
with a worst coding error of 0.54 LSB, at 3.42 mW. The 20 line_inl samples give INL of 0.14 to 0.45
LSB, DNL of 0.11 to 0.25 LSB and spans of 3.965 to 4.070 ns. The drawn line (signoff/delay_line.toml)
passes DRC, LVS and its tap wiring row, and its planted fault is caught, in the same CI run (SIGNOFF
PASS). The crossing corners are covered outside CI by "luatapline crossing runs".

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
minutes of loaded runs. The whole `.ci/run` took 37 minutes on 8 cores and 264 CPU-minutes (user time
of the whole run), against the 30 minutes and 200 CPU-minutes that the plan allows, and the runs below
add up to 261 minutes: this stands in signoff/pending. The four tdc runs are the longest path. Benches
that feed no row (line_sweep, charge_pump, sampler, event_buffer, diff2cmos, held_swing) are not run by
the sign-off. The choice of each bench's step and window is recorded in the notes on the time step of
the line_inl and supply_step testbenches and on the run time of the bias start-up and project benches.

| Bench | Runs | Minutes per run, mean | Longest run | Minutes in all |
|---|---|---|---|---|
| bias_loop | 4 | 0.8 | 1.0 (ff_cold) | 3.1 |
| bias_startup | 4 | 3.5 | 3.9 (ff_cold) | 14.0 |
| cp_buffer | 4 | 0.0 | 0.0 (ss_hot) | 0.1 |
| headroom | 4 | 3.1 | 3.7 (ff_cold) | 12.4 |
| input_buffer | 4 | 0.2 | 0.2 (ss_cold) | 0.6 |
| jitter | 1 | 4.9 | 4.9 (ss_hot) | 4.9 |
| line_inl | 20 | 2.0 | 2.5 (tt_sample_10) | 39.5 |
| logic | 1 | 0.1 | 0.1 (tt) | 0.1 |
| logic_cosim | 1 | 0.0 | 0.0 (tt) | 0.0 |
| logic_reset | 1 | 0.0 | 0.0 (tt) | 0.0 |
| loop_gain | 4 | 4.9 | 5.6 (ff_cold) | 19.7 |
| park_loop | 4 | 0.8 | 0.9 (ss_hot) | 3.4 |
| pfd_release | 4 | 1.4 | 1.4 (tt) | 5.5 |
| power_up | 4 | 3.5 | 4.9 (ff_cold) | 14.2 |
| rst_pulse | 4 | 5.7 | 6.4 (ff_cold) | 22.9 |
| sampler_load | 4 | 0.0 | 0.0 (ff_cold) | 0.0 |
| supply_step | 4 | 5.5 | 6.4 (ff_cold) | 21.9 |
| tap_loading | 4 | 1.0 | 1.0 (tt) | 3.8 |
| tdc | 4 | 23.7 | 28.2 (ff_cold) | 94.8 |
