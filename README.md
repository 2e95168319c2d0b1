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
8d88bcc (`.ci/run`, 8 cores). Every figure is from the schematic netlists with estimated wire loads: no block
is drawn or extracted yet. Worst is the worst corner's value, Where that corner, and Least and Greatest the
range over the corners or the 20 mismatch samples. Rows that are missed stand in signoff/pending with their
reasons. That run ended in SIGNOFF FAIL because the pending list did not yet hold them; the present list
was written from that run's report.json to hold every missed item, and the commits after 8d88bcc change
only documents and that list. Nothing here is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock time from reset release | at most 400 | 75.47 | ns | ss_hot | 55.422 | 75.47 | met on the schematic |
| Locked line delay in reference periods | at least 0.95, at most 1.05 | 0.99761 |  | ff_cold | 0.99761 | 1.0018 | met on the schematic |
| Locked 16-tap span | at least 3.96, at most 4.04 | 3.9904 | ns | ff_cold | 3.9904 | 4.0074 | met on the schematic |
| Line delay parked by reset | at least 2, at most 4 | 1.686 | ns | ff_cold | 1.686 | 3.6077 | missed on the schematic |
| Worst coding error of eight intervals, 10 to 30 ns | at most 1.5 | 0.95998 | LSB | ff_cold | 0.49999 | 0.95998 | met on the schematic |
| Intervals converted within 1.5 LSB, typical corner | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Intervals converted within 1.5 LSB | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Analog power, locked, no intervals | at most 3.7 | 2.2441 | mW | tt | 2.2441 | 2.2441 | met on the schematic |
| Endpoint-fit tap INL, worst of 20 mismatch samples | at most 0.5 | 0.25112 | LSB | tt sample 4 | 0.08512 | 0.25112 | met on the schematic |
| Endpoint-fit tap INL, stretch goal | at most 0.25 | 0.25112 | LSB | tt sample 4 | 0.08512 | 0.25112 | missed on the schematic (stretch) |
| Tap DNL, worst of 20 mismatch samples | at most 0.35 | 0.20436 | LSB | tt sample 14 | 0.066604 | 0.20436 | met on the schematic |
| Last-tap shift for a 50 mV supply step | at most 50 | 140.61 | ps | ss_cold | 52.253 | 140.61 | missed on the schematic |
| Last-tap shift for a 50 mV supply step, stretch goal | at most 20 | 140.61 | ps | ss_cold | 52.253 | 140.61 | missed on the schematic (stretch) |
| Line jitter, noise estimate summed over 16 cells | at most 2.5 | 21.106 | ps | ss_hot | 21.106 | 21.106 | missed on the schematic |
| Replica bias loop phase margin | at least 60 | 89.374 | deg | ss_hot | 89.374 | 94.537 | met on the schematic |
| Replica bias start-up after the supply ramp | at most 100 | 211.41 | ns | ss_hot | 79.75 | 211.41 | missed on the schematic |
| Worst tap delay difference, model against transistors | at most 5 |  | ps |  |  |  | not measured |
| Self-checking logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Results checked by the logic bench | at least 100 | 8800 |  | tt | 8800 | 8800 | met |
| Unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations | at most 0 |  |  |  |  |  | not measured |
| Tap-0 converter delay less tap-16 converter delay, locked | at least -5, at most 5 | 14.008 | ps | ss_cold | -1.7508 | 14.008 | missed on the schematic |
| Counter lag less CAPTURE delay, the counter selection window | at least 0, at most 1 | 0.40463 | ns | ff_cold | 0.40463 | 0.57503 | met on the schematic |
| Skew between REF buffer outputs, worst edge | at most 5 | 10.499 | ps | ss_cold | 2.947 | 10.499 | missed on the schematic |
| Release phases, of 80 over one period, where DN leads the first UP | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Shortest PFD reset pulse | at least 150 | 158.79 | ps | ff_cold | 158.79 | 305.67 | met on the schematic |
| Longest PFD reset pulse | at most 300 | 305.67 | ps | ss_cold | 158.79 | 305.67 | missed on the schematic |
| Span move on the REF edge after a clocked START array | at most 5 | 4.08 | ps | ss_hot | 0.57 | 4.08 | met on the schematic |
| Outputs not cleared by reset, or a wrong conversion after it | at most 0 | 0 |  | tt | 0 | 0 | met |
| Interval through d_cosim against the value set by the deck | at least 0, at most 0 | 0 | LSB | tt | 0 | 0 | met |
| Span jitter from the replica amplifier's noise on VBN, a .noise estimate | at most 0.8 | 4.7678 | ps | ss_hot | 4.7678 | 4.7678 | missed on the schematic |
| Cell jitter plus the VBN term, a .noise estimate (the project's own limit) | at most 3.3 | 25.874 | ps | ss_hot | 25.874 | 25.874 | missed on the schematic |
| Capacitance from VBN to VSS at 1 GHz, replica and tails | at least 1 | 1.5098 | pF | ss_hot | 1.5098 | 1.5098 | met on the schematic |
| Charge pump dummy-node buffer phase margin, park to lock | at least 60 | 91.943 | deg | ss_cold | 91.943 | 97.162 | met on the schematic |
| Park level amplifier phase margin, averaged switched capacitor | at least 60 | 70.468 | deg | ff_cold | 70.468 | 80.598 | met on the schematic |
| VPARK within 1 % of its settled value after RST rises, REF running | at most 100 | 113.45 | ns | ss_cold | 27 | 113.45 | missed on the schematic |
| Worst VDS - VDSAT at park and lock: line and replica tails, replica pair, OTA pair, pump sink and source, cell pairs at their input crossing | at least 50 | -64.095 | mV | ss_cold | -64.095 | 45.61 | missed on the schematic |
| Loop gain per cycle, lower of park and lock | at least 0.1 | 0.14744 |  | ss_hot | 0.14744 | 0.2729 | met on the schematic |
| Loop gain per cycle, higher of park and lock | at most 0.5 | 0.29449 |  | ss_cold | 0.18255 | 0.29449 | met on the schematic |
| Line delay in reference periods after a 3 ns reset pulse from lock | at least 0.95, at most 1.05 | 0.99647 |  | ff_cold | 0.99647 | 1.0024 | met on the schematic |

At tt the whole TDC parks at 1.99 ns, locks 55 ns after reset release, holds a span of 4.001 ns and converts
all eight intervals with a worst coding error of 0.54 LSB, at 2.24 mW. The 20 line_inl samples lock within
50 ns with INL of 0.09 to 0.25 LSB and DNL of 0.07 to 0.20 LSB; their settled spans range from 3.924 to
4.067 ns.

## 3 Use

Two commands set up and run everything on a fresh machine with the tools listed in section 4:

| Command | Does |
|---|---|
| `make tdc` | installs the Python packages, builds the netlists and the logic image, runs the whole TDC at tt and prints its figures |
| `make check` | the same set-up, the unit tests, then `signoff run` on every configuration in signoff/ (the whole IP, and the drawn line's DRC, LVS and extraction) and the open items in signoff/pending |
| `make crossings` | each block's shortest bench at the crossing corners (slow and cold at 1.98 V, fast and hot at 1.62 V, passives against transistors), outside CI; writes doc/crossing_runs.md |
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
each run's deck and logs. Each ngspice run holds one thread and at most eight ran at once, so these are
close to CPU minutes. The whole run took 65 minutes, against the 40 minutes that the plan allows: this
stands in signoff/pending.

| Bench | Runs | Minutes per run, mean | Longest run | Minutes in all |
|---|---|---|---|---|
| bias_loop | 4 | 0.0 | 0.0 (tt) | 0.1 |
| bias_startup | 4 | 7.2 | 7.6 (ff_cold) | 28.6 |
| cp_buffer | 4 | 0.0 | 0.0 (ff_cold) | 0.0 |
| headroom | 4 | 5.0 | 5.5 (ff_cold) | 20.0 |
| input_buffer | 4 | 0.0 | 0.0 (ss_cold) | 0.0 |
| jitter | 1 | 1.0 | 1.0 (ss_hot) | 1.0 |
| line_inl | 20 | 9.0 | 10.0 (tt_sample_15) | 179.9 |
| logic | 1 | 0.1 | 0.1 (tt) | 0.1 |
| logic_cosim | 1 | 0.0 | 0.0 (tt) | 0.0 |
| logic_reset | 1 | 0.0 | 0.0 (tt) | 0.0 |
| loop_gain | 4 | 7.5 | 7.8 (ff_cold) | 30.0 |
| park_loop | 4 | 1.3 | 1.4 (ff_cold) | 5.3 |
| pfd_release | 4 | 2.5 | 2.6 (tt) | 10.1 |
| rst_pulse | 4 | 8.9 | 9.3 (ss_hot) | 35.5 |
| supply_step | 4 | 9.9 | 10.1 (ff_cold) | 39.5 |
| tap_loading | 4 | 3.7 | 3.9 (ss_cold) | 14.8 |
| tdc | 4 | 24.3 | 29.1 (ff_cold) | 97.0 |
