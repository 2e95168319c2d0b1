===========================
luatapline design review
===========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases
through the specification and the plan. Each finding below names the failing case, its severity, the fix
now in the design, the test or run that covers it, and its status in the sign-off run that the README's
results table names (CI run of 2026-12-25, all on the schematic with estimated wire loads; no block is
drawn yet).

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 7 27 20 22 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R1
     - serious
     - Counters captured at STROBE, about 1 ns after the event, read the next count for a quarter to a
       half of all event phases at ss, so a 21 ns interval codes 100 LSB instead of 84.
     - Both counters are captured on CAPTURE, a copy of the sampler clock; the code selects the counter
       whose edge lies far from the event (section 3, case S1).
     - ``logic`` bench: event phase over 4 ns in 10 ps steps, lag minus CAPTURE delay of -150 to
       1150 ps, REF duty 45 and 55 %. ``tdc`` intervals at codes 0, 2, 3, 4, 7, 8, 10, 11 and 15 and
       within 20 ps of tap-0 edges on both sides; ``tdc`` prints the lag minus CAPTURE delay.
     - Covered for the RTL and the transistor path: the logic bench checked 8800 results with 0 failures; tdc converts 8 of 8 at every corner (worst 0.96 LSB, ff_cold). Not run on a routed netlist, as the flow is not built yet.
   * - R2
     - serious
     - The logic clock net loads only the tap-0 converter, so the span locks 37 to 112 ps long.
     - Each converter drives its PFD input and an equal OUTBUF; tap 16's OUTBUF drives a copy of the
       routed clock net (36 fF).
     - ``tdc`` carries the clock net inside the IP, ahead of the bridge, and prints both converter
       delays; project row ``converter_match`` (within 5 ps, every corner).
     - Met at tt, ss_hot and ff_cold (1.1, 3.5 and -1.8 ps); missed at ss_cold, 14.0 ps, although the span there is 4.0007 ns. Pending.
   * - R3
     - serious
     - A START held high keeps 16 StrongARM latches evaluating and slows the line by 80 to 200 ps.
     - event_buffer gives the samplers a 0.5 ns pulse and the SR latch holds the word.
     - ``tdc`` holds START and STOP high through each interval, with stops at code 15;
       ``tap_loading`` bench and project row ``span_move`` (under 5 ps).
     - Met: span_move at most 4.08 ps (ss_hot); tdc converts code-15 stops within 1 LSB at every corner.
   * - R4
     - serious
     - Long pfet loads leave V_CTRL near 0.1 V at ss_cold, so tails, replica and pump sink leave
       saturation.
     - Loads at L = 0.15 um, matched by width; lock V_SW at most 1.25 V.
     - ``headroom`` bench at park and at lock; project row ``headroom`` (at least 50 mV, every
       corner); ``line_sweep`` bench of delay against V_CTRL.
     - Missed: the headroom row gives -64.1 mV at ss_cold (replica pair and line tails), 3.2 mV at ff_cold and 19.2 mV at tt (replica pair at park), 45.6 mV at ss_hot. Pending.
   * - R5
     - serious
     - A loop gain of 0.05 per cycle takes 350 ns to lock from park.
     - Loop gain per cycle held between 0.1 and 0.5 from park to lock.
     - ``loop_gain`` bench (one charge packet, change of span); project rows ``loop_gain_min`` and
       ``loop_gain_max``; ``tdc`` lock_ns at every corner.
     - Met: loop gain 0.147 to 0.294 per cycle over the four corners; lock 55 to 75 ns.
   * - R6
     - moderate
     - The jitter budget assumed too low a noise factor and left out the replica amplifier's noise on
       VBN, which is common to all cells.
     - VBN carries 1 pF of cap_mim_m3_1 to VSS inside replica_bias.
     - ``jitter`` bench at ss_hot prints the cell estimate, the VBN term and their sum; project rows
       on the VBN term and the sum.
     - Missed: jitter 21.1 ps, VBN term 4.77 ps, sum 25.9 ps at ss_hot; VBN carries 1.51 pF. Pending, with the note on the jitter estimate.
   * - R7
     - moderate
     - The CI run approaches the time limit.
     - tdc has a 60 minute limit; faults aim at short benches.
     - CPU time per bench in the README, from the CI run.
     - Missed: the CI run took 65 minutes on 8 cores; CPU minutes per bench in the README. Pending.
   * - R8
     - moderate
     - After a 1 us ramp VBN is settled before the ramp ends, so a time to enter the band is negative.
     - start_ns is the time from the end of the ramp to the last entry into the band, 0 where it
       never leaves (section 3, case S4 adds the live reference value).
     - ``bias_startup`` bench at every corner; unit tests of the measure.
     - The measure holds (unit tests); the row is missed: 79.8 to 211.4 ns against 100 ns. Pending.
   * - R9
     - moderate
     - A line_inl with V_CTRL from an ideal source misses each sample's own locked bias.
     - Each sample locks with the real PFD, charge pump, loop capacitor and converters from a preset
       V_CTRL on the short side of lock.
     - ``line_inl`` prints lock time and span per sample.
     - Met: all 20 samples lock, within 50 ns, with the real loop; INL at most 0.251 LSB and DNL at most 0.204 LSB. The samples settle with static span offsets of -76 to +67 ps (open point 4.4).
   * - R10
     - moderate
     - Unbiased converter copies make the last tap step about 1.1 LSB.
     - converter_load copies carry a 5 uA tail.
     - ``line_inl`` with the real converters, printing the tap-16 step.
     - Printed per sample: tap-16 step 0.95 to 1.08 LSB over the 20 samples; DNL, which holds it, at most 0.204 LSB.
   * - R11
     - moderate
     - The interval budget summed to exactly 1.5 LSB.
     - Sources other than quantization held to 0.3 LSB with 0.2 LSB in reserve.
     - ``tdc`` intervals with the start just before a tap-0 edge and the stop just after.
     - Met: worst coding error 0.50 to 0.96 LSB over the corners, with starts and stops 20 ps from tap-0 edges on both sides at tt.

2 Architecture changes
======================

The replica bias has one port more than the plan. VBNR is the gate of the replica's own tail, tied to
VBN at the top level. The bias_loop bench opens the loop there, with the replica and all 18 cell
tails still loaded, which the plan's port list gave no place for.

The plan's single RST became two. RST at the pin starts the internal reset RSTI, which reset_stretch
holds for 32 REF cycles from its rise and releases on REF (section 3, case S2). The park switch, the
PFD, park_bias and the logic run from RSTI.

Three more changes depart from the plan's blocks. A small block, ref_tap (two equal inverters), takes
REF from the input buffer's two outputs for reset_stretch and park_bias, so that the s2d cell's
inputs carry equal loads. park_bias runs its switched-capacitor switches from a clock of its own,
gated by RST inside the block and split into two phases that never overlap. park_detect sits
between V_CTRL, VPARK and reset_stretch, as the plan asks. A fresh reviewer, given only the
specification, the plan and a list of these changes with the new sizes, worked them through by hand
and reported the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Status
   * - F1
     - serious
     - If park_bias's RST were the pin and not RSTI, the park level would collapse while the park
       switch is still closed.
     - None needed: park_bias and the park switch both take RSTI at the top level.
     - Checked in spice/luatapline.spice; rst_pulse and power_up run the case.
   * - F2
     - serious
     - An nfet-input dummy-node buffer in the pump is cut off at ss_cold, where V_CTRL sits near
       0.5 V.
     - None needed: the buffer has a pfet pair in its own well with a mirrored pfet tail.
     - The pump's steering node sat within 20 to 45 mV of V_CTRL at ss_cold (scratch run, note on
       the pump source headroom).
   * - F3
     - serious
     - The drawn wiring lengthens the park past 3.7 ns if C_SC was set on the schematic line.
     - C_SC was set on the extracted line.
     - Parked spans in the README's results table.
   * - F4
     - moderate
     - Power at tt near or over 3.7 mW once the wiring and the wider pair are counted.
     - Pair back to 2 um (a quarter of each tap's load), converter copies at a sixth of a cell current, C_SC set again;
       the reset stretcher's count without forcing devices and the park detector's supply cut once parked (note on line power).
     - See the README's results table.
   * - F5
     - moderate
     - ck and ckb overlap at their crossing, so MSV and the transmission gate are briefly on together
       and feed VDD into the sense node.
     - Two phases from cross-coupled NOR gates, each waiting for the other's driven gate.
     - park_loop met at tt and ss_cold after the change; parked spans in the README.
   * - F6
     - moderate
     - The tails' gate-drain capacitance kicks VBN by about 2 mV on a 50 mV supply step, worth 25 to
       115 ps of span for a period or two.
     - Replica amplifier at four cell currents, which takes the coupled charge out of VBN sooner (note on the supply step, third change).
     - supply_step; the README's results table gives the figures, and the row stays open.

3 Second review
===============

A second reading of the plan found the cases below. Each is kept with its fix and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 24 22 22

   * - Id
     - Failing case
     - Fix
     - Test or run
     - Status
   * - S1
     - The fixed code rule that picks a counter has about 50 ps of margin at one of its switch points
       once the plan's lag of 0.3 to 1.8 ns and a duty of 45 to 55 % are combined, and no bench ran
       the real logic delays.
     - The rule is set on the lag minus the CAPTURE delay, held within 0 to 1 ns; the selection then
       keeps about 280 ps at each end of that window.
     - ``logic`` bench sweep; ``tdc`` prints ``lag_minus_capture_ns`` with project row
       ``capture_window`` at every corner.
     - Met without the counters' clock-to-output and clock tree, which take the slow corners past
       1.0 ns. The routed-netlist sweep waits for the flow.
   * - S2
     - A 3 ns RST pulse while locked lets the park switch pull V_CTRL toward a park level that has not
       settled; the line then slows past one period and the PFD pairs with the wrong edge.
     - reset_stretch holds the internal reset for 32 REF cycles, so the park level settles from any
       earlier V_CTRL.
     - ``rst_pulse`` bench from lock; project row ``relock_periods``.
     - Met: relock_periods 0.996 to 1.002 over the four corners after a 3 ns pulse.
   * - S3
     - A reset release close to an FB edge lets the PFD's start gate open on a half edge and pair FB
       edge k with REF edge k+2.
     - The start gate is opened by the UP flip-flop's own output, and RSTI is released in step with
       REF.
     - ``pfd_release`` bench sweeps the release over one period in 50 ps steps and counts wrong
       pairings; project row ``pfd_pairing``; planted fault ``pfd_no_start_gate``.
     - Met: 0 wrong pairings of 80 release phases at every corner; the planted fault gives 20 and is caught.
   * - S4
     - bias_startup would pass a bias that never starts, since a dead VBN sits inside 1 % of its own
       final value.
     - The band is taken around a live VBN from a separate biased run, and the bench fails when the
       ramped run ends outside it.
     - ``bias_startup`` bench; unit test of the measure on a waveform that never starts.
     - Covered: the bench fails a bias that never starts (unit tests); the figure itself is missed, see R8.

4 Review of the first landed circuit
====================================

A review of the first landed circuit found the cases below. The fixes and their runs are listed
with them; each figure is from a `signoff sim` run of its bench on 2026-12-25 on the design of
this change unless the status names the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 6 24 24 20 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R12
     - serious
     - Line tails 43 to 61 mV into triode at the input crossing at ss_cold; the cells switch with a current the replica does not see.
     - Tail 48 um (six 8 um fingers) with the pair at 2 um; every VBN-gated device scaled with it, on 8 um fingers; the row stack_headroom leaves out the replica's pair device, which copies a switched on device and is in triode by design (the headroom row keeps it and stays open).
     - ``headroom`` at park and lock, every corner; ``held_swing`` open-loop run before and after (notes on tail headroom and on replica supply rejection).
     - stack_headroom met in the CI run that the README names; the headroom row stays open for the replica pair. Held-swing shift -0.53 % at ss_cold against -3.38 % before (36 um tails).
   * - R13
     - moderate
     - C_SC parked at about twice the lock current at tt.
     - The park switches did not settle in half a period, so I_PARK followed their resistance; they are now wide, on a clock gated by RST inside park_bias, and C_SC is set for about 3 ns.
     - ``tdc`` park_ns and ``headroom`` span_park_ns at every corner (note on park switch settling).
     - Parked spans 2.7 to 3.0 ns over the corners on the extracted line (headroom bench); the README names the CI figures.
   * - R14, R38
     - serious
     - FB leads REF by 0.39 ns at a 3.6 ns park while the start gate needs over 0.7 ns at ss_cold; the bench fixed the lead at 1 ns.
     - FB opens DN's input directly through two gates; the park sits near 3 ns.
     - ``pfd_release`` sweeps the lead from 0.4 to 2 ns and the release phase; row ``pfd_start_lead`` on the least lead that pairs right.
     - Met: 0 wrong of 35 at every corner, least lead 0.1 to 0.125 ns (note on the PFD start margin). Releases within 0.2 ns of an FB edge are left out as metastable; the IP releases on REF, far from FB.
   * - R15, R35
     - serious
     - A short RST at power-up releases RSTI before the line is alive or parked.
     - park_detect latches once V_CTRL is within about 30 mV of VPARK with bias current flowing; reset_stretch counts its 32 REF cycles from then.
     - ``power_up`` bench with a 20 ns RST at every corner; rows ``power_up_release_span`` and ``power_up_lock``.
     - Met: span at release 3.11 to 3.37 ns, locked 0.995 to 1.006 periods (note on the park detector).
   * - R16
     - moderate
     - The replica amplifier's tail had its gate at VSS, so its current followed VDD.
     - Tail mirrored from a VBN-gated device at two cell currents; mirror and tail widened and the pair put in its own well, which also mended its supply rejection.
     - ``bias_loop``, ``bias_startup``, ``held_swing``.
     - Phase margin 76 to 83 degrees; bias start-up 104.5 ns at ss_hot, still missed (see the pending list).
   * - R17
     - moderate
     - Tap 0 is the s2d cell's output; the converter pair carried a whole tail at W = 0.5 um.
     - A conditioning cell drives tap 0 (21 units); the converter pair is sized like the cell pair.
     - ``tdc`` converter_match at every corner.
     - See the README's results table.
   * - R18
     - moderate
     - line_inl samples locked with span offsets of -76 to +67 ps and no row judged it.
     - Row on each sample's span.
     - ``line_inl`` row ``line_span``, 3.96 to 4.04 ns over 20 samples.
     - See the README's results table.
   * - R19
     - moderate
     - Converter copies ran a 5 uA tail against the real converter's 55 uA.
     - Copies have the converter's pair and a sixth of its tail current. A later measurement of the charge drawn over a tap edge found the converter at 3.7 to 5.0 fF against the copies' 1.7 to 1.8 fF, from the Miller charge of its mirror-loaded pair. The converter's pair now has diode loads and a mirrored second stage, and the copies carry diode loads of a sixth of its width over length, within 4 % of its input capacitance at every corner (note on the span offset over mismatch).
     - ``line_inl`` prints step16_lsb; its worst INL fell from 0.446 to 0.214 LSB in the run of that note.
     - See the README's results table.
   * - R20, R36
     - serious
     - The jitter bench applied the factor of 4 twice and integrated noise a crossing never sees.
     - Seeded transient with one differential current source sized from the cell's .noise density, checked by .ac; sqrt(16) once.
     - ``jitter`` command bench at ss_hot; row ``jitter_source``; tests of the rms and band code.
     - Bench built; the figure is still missed (pending list, note on the jitter estimate).
   * - R21, R37
     - moderate
     - The VBN term was integrated from 1 MHz, and 15 to 30 pF on VBN would slow the replica loop below 5 times the DLL's bandwidth.
     - Integrated from the DLL bandwidth; row on the replica loop's bandwidth ratio.
     - ``jitter`` vbn term; ``bias_loop`` row ``bias_bandwidth``.
     - The ratio meets 5 at the four sign-off corners with the replica amplifier at four cell currents (4.18 at the
       ff_hot_low crossing corner); the VBN term is missed (pending list).
   * - R22
     - moderate
     - input_buffer was loaded by the s2d cell alone.
     - Every real next stage is on the bench.
     - ``input_buffer``, row ``ref_buffer_skew``.
     - See the README's results table.
   * - R23
     - moderate
     - park_loop preset V_CTRL at 0.55 VDD, far above the ss_cold lock.
     - Preset from the corner's lock estimate.
     - ``park_loop`` at every corner.
     - Met: park_start 76 ns at ss_cold on the schematic line.
   * - R24
     - moderate
     - converter_match was timed to OUTBUF; capture_window printed one end.
     - Both are timed as the review asks.
     - ``tdc``.
     - See the README's results table.
   * - R25 to R28, R31, R32
     - serious
     - Logic findings.
     - Taken with the model and the flow.
     - Not built here.
     - Open, listed in the pending list.
   * - R29
     - moderate
     - tdc's boundary events were placed open loop.
     - Not mended yet.
     - ``tdc``.
     - Open, listed in the pending list.
   * - R30, R33
     - serious
     - CI took 65 minutes on 8 cores and the plan's table did not sum to 200 CPU-minutes.
     - KLU in every transient deck, idle samplers reduced to their input stage (row ``idle_sampler_load``), shorter runs.
     - README CPU table from the CI run.
     - See the README's CPU table.
   * - R34
     - serious
     - Park current up to twice the lock current costs headroom at park.
     - Stack sized for each corner's park current; headroom judged at the measured park state.
     - ``headroom`` at park, every corner.
     - Met with R12.

5 Review of the power, start-up and supply-step changes
=======================================================

Four changes were made for the power, bias start-up and supply-step rows: the park detector's
supply is cut once PARKED is latched and RST is low; the reset stretcher's count flip-flops lost
their forcing devices; park_bias has two load copies at twice I_PARK; and the replica amplifier runs
at four cell currents. The replica bias now draws about six times the plan's 0.06 mA. A fresh
reviewer, given only the specification, the plan and a list of these changes with the currents of a
whole-IP run, worked them through by hand and reported the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Status
   * - G1
     - serious
     - The supply-step row is still missed; a faster amplifier shortens the VBN error but cannot
       remove the coupled charge.
     - More VBN capacitance with amplifier current to keep the bandwidth ratio, against the power row.
     - Open, in the pending list with the supply_step figures.
   * - G2
     - moderate
     - The block currents listed for the review add to 3.64 mW, not the 3.42 mW of the tdc run quoted.
     - The block currents came from a power_up copy before the amplifier change, and tdc measures
       its own, lighter loads.
     - power_mw of the README's CI run is the figure; the note on line power gives the block table.
   * - G3
     - serious
     - park_bias gated by the RST pin would let its load copies pull C_LOOP toward VDD during a short RST.
     - None needed: park_bias and M1's gate take RSTI at the top level (as F1).
     - rst_pulse (3 ns pulse from lock) and power_up (20 ns RST) at every corner.
   * - G4
     - moderate
     - After a second RST from lock the detector may see V_CTRL at VPARK before VPARK has settled.
     - The count of 32 REF cycles follows PARKED, and the park switch stays closed through it.
     - rst_pulse relocks to one period at every corner; the park level at RSTI's release is not
       printed by that bench.
   * - G5
     - moderate
     - With the detector's supply cut, its nodes could float, its V_CTRL copies change V_CTRL's
       capacitance, and reopening could kick V_CTRL.
     - sense and alive keep their always-on pull-downs, so they sit at 0 V. The supply is cut when RST
       falls, at least 32 REF cycles before RSTI releases the park switch, so a kick meets VPARK's drive.
       The V_CTRL copies are about 12 fF of gate. The switch's drop did matter: at 4 um it held sense
       at its gate's threshold at ff_cold and PARKED chattered (note on PARKED chattering); it is now 32 um.
     - power_up at every corner; supply_step includes park_detect; tdc's lock time at ff_cold.
   * - G6
     - moderate
     - The amplifier pair at twice the current needs more VSG, which costs its tail headroom; the
       ratio misses 5 at the ff_hot_low crossing corner.
     - Headroom judged by stack_headroom, which includes the amplifier pair and tail.
     - stack_headroom in the README's CI run; the crossing case is in the pending list.
   * - G7
     - moderate
     - M1 at twice the width doubles the negative capacitance on VPARK and moves VPARK's pole toward
       the park amplifier's unity-gain frequency.
     - None needed if the margin holds.
     - park_loop: 70.3 to 80.1 degrees at the four corners (`signoff sim`, 2026-12-25), 72.0 to 78.6
       at the crossing corners ("luatapline crossing runs").
   * - G8
     - minor
     - The count's clear must act in the forward path, and a short clear on a second RST must still
       clear it.
     - The clear gates are the master's NAND and the slave's NOR, both in the forward path; the
       count's clear follows RSTI and PARKED, which stay through the reset.
     - rst_pulse and power_up at every corner.

6 Open points
=============

The following stand in the pending list with their figures from the CI run that the README's results
table names.

6.1 Supply step. The cells' own steady shift with the swing held is now -0.4 to -0.5 % (-3.4 % at
ss_cold before), but the line tails' gate-drain capacitance kicks VBN by about 2 mV at the step, and
tap 16 moves over the next two REF cycles (finding F6, note on the supply step). The replica amplifier
at four cell currents shortened that move from 129 to 90 ps at tt in a scratch run.

6.2 Jitter. The cell estimate misses 2.5 ps at ss_hot, and the VBN term and the replica loop's
bandwidth ratio miss their project rows. More cell current or capacitance lowers the cell term only
against the power row, and no VBN capacitance and amplifier current found in the scratch study met
0.8 ps with a bandwidth ratio of 5 within the power row (note on the jitter estimate).

6.3 Span over mismatch. Some line_inl samples settle 40 to 80 ps off 4 ns, past the line_span row.
In the worst sample two thirds of the offset is the difference of the two converters' delays (about
600 ps each), and larger converter devices made it worse (note on the span offset over mismatch).

6.4 The headroom row keeps the replica's pair device, which copies a switched on device and is in
triode by design (note on tail headroom). The stack_headroom row judges the rest.

6.5 Crossing corners. The crossing runs ("luatapline crossing runs", section 5) found the benches' V_CTRL lock estimate,
fitted on supply and temperature at the sign-off corners, up to 180 mV off at ss_cold_high and
ss_passives_low, where seven runs gave no value; at each corner's own lock level every block worked,
and the replica loop's bandwidth ratio was 4.18 at ff_hot_low (note on the lock estimate at the
crossings, note on the replica bandwidth at ff_hot_low). Both stand in the pending list.
