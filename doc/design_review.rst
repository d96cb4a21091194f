Design review
=============

The plan was reviewed before design work by readers who had no part in it, and a second reading of the plan and the specification followed. Each finding below is a failing case worked by hand, with the fix taken into the design and the test or run that covers it. Severity is that of the finding as raised. Rows marked as not yet covered name the part of the design that will carry the test, and stand on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - THD read from the period sequence by index gives -13 to -19 dB on an ideal multiplier and oscillator, against -30 dB.
     - high
     - THD is fitted by least squares to 1/T of each period, placed at the period's midpoint, over whole 1 kHz cycles after the first (``cierzo.measure.thd_db``).
     - ``tests/test_measure.py``: ideal train below -60 dB, 1 us fixed time -39.8 +- 0.5 dB, 3 % second harmonic -30.5 +- 0.5 dB, garbled and missing input fail. The thd bench uses the same code.
   * - DR2
     - The steered node (amp and DAC drains) rides the ramp only when connected to vc, so equal counts leave 20 nA x dC/C, 1 to 2 nA, beyond the trim range.
     - high
     - Separate sourced and sunk outputs (outp, outn) held at fixed voltages by cascode switch pairs, so vc sees the same drains in both states.
     - steer_cap row of the project's configuration (steer bench, every corner, at 4.75 nA sourced and 0.25 nA sunk). The offset bench reads the DC current into vc with steer at vc, and the count-based offset in both steer states returns with the oscillator's redesign. The model bench measures the capacitance at vc in each steer state at the calibration's own operating point (inputs at zero, code 0, vc at the ramp's mean) and carries the difference into the period of every vc window, so offset_cal includes it.
   * - DR3
     - A 1 G source model takes 0.4 to 0.9 nA from each input near vref, so the function rows err by 13 to 30 % while the gain bench cancels it.
     - high
     - Every bench models the signal inputs as 100 G in parallel with 0.5 pF, and ibias as a cascoded source. The datasheet will state 100 G as the least source resistance.
     - function_tt and function, through the shared whole-circuit fixture.
   * - DR4
     - A starved Schmitt gives 0.45 to 0.9 us edges. An unstarved gate after it burns 1.2 to 2.5 uW, and a 1 us fixed time costs 12 % of the shift and -40 dB of THD.
     - high
     - Every gate that sees a slow edge is starved from i_cmp. A regenerative stage gives a full-swing reset pulse of fixed width. The fixed time stays under 3 % of the period.
     - power row; function and thd rows; osc_fixed_time and osc_slow_edges rows of the project's configuration (osc bench, every corner), which also prints the reset width. The fixed time is 5.9 % at typical and stands on the pending list.
   * - DR5
     - Mirrors sized for matching put several pF on the 1 nA gate: 5 ms to start, and a reference window taken while the bias settles is off by 0.84 to 1.5 nA.
     - high
     - A start-up circuit in bias, at most 1 pF on each 1 nA gate node, and a wait of 1500 clocks in the calibration logic before the reference window.
     - startup row, open at slow_cold where the supply ramp does not converge. The startup bench also prints the frequency error of a 16-period window 150 us after the ramp against a settled run, 3.7 % at typical and 2.5 % at fast_hot, which stands on the pending list. The calibration logic waits 1500 clocks after reset release (logic bench, which checks the wait against each case's edge log).
   * - DR6
     - Holding each function point 100 us leaves 20 pA branches unsettled, and two signs come out wrong.
     - high
     - Each of the five points is its own transient from its own operating point, and the shift is taken over the last 8 periods.
     - function_tt and function. The carrier's step response is in the datasheet (step bench, extracted core).
   * - DR7
     - A truncating search leaves up to 1 LSB, and the offset budget sums to 0.12 to 0.14 nA against 0.1 nA.
     - medium
     - A trial keeps its bit while N_trial <= N_ref + N_ref/800, both clock edges are counted, and the model draws a random clock phase for each window.
     - offset_cal on the model (20 seeds a corner, a random clock phase and a window-noise draw for each window); logic_bench, which compares the RTL's code in every window and its final code with a reference search by the same rule on the same edges, including offsets on and near each half-LSB threshold.
   * - DR8
     - Resetting vc to vss takes the sink branch at (+6, -6) out of saturation, so the shift reads -20.3 % and the second harmonic rises.
     - medium
     - The ramp resets to a held low level, and vc keeps clear of both rails. The steer cascodes need more room than the plan gave, so the window is 0.5 V from either rail.
     - function and thd rows at slow_cold; osc_ramp_bottom row of the project's configuration (osc bench, every corner), which also prints the ramp's top.
   * - DR9
     - A swapped trim sign or steer polarity passes every check that follows the logic's own convention, and an undefined reset state makes the whole-circuit benches ambiguous.
     - medium
     - The logic's reset state is steer at vc and trim 0, which every whole-circuit bench applies. The model takes the DAC's sign and its 63 levels from a DC sweep of the transistor DAC in the core's circuit and runs the logic's rule on them.
     - offset_cal on the model, which diverges if the measured sign disagrees with the rule's convention; the d_cosim calibration of the RTL against the transistor circuit at typical, recorded in the datasheet.
   * - R2.1
     - The 20 nA charging current is a 20-fold copy of a 1 nA diode, so that diode's noise is copied too. Two 16-period windows then differ by about 0.025 nA rms, 0.075 nA at 3 sigma against the 0.028 nA allowed, and the offset budget sums to 0.129 nA against 0.1 nA. A model with independent period jitter does not show it.
     - high
     - The noise bench takes the charging branch's current noise from .noise and integrates it over the difference of two windows 17 periods apart, with flicker noise included. The first bias read 0.054 nA at 3 sigma at typical, so the case holds. The fix (a gate filter of at least 10 ms on the charging mirror, bypassed while the bias settles, and output devices large enough for their own flicker noise) is on the pending list until the row is met. The model takes its window noise from the same spectrum, at the real spacing of each trial from the reference.
     - window_noise row of the project's configuration (noise bench, every corner); offset_cal on the model, which draws each window's error from the spectrum (an estimate).

Review of the first circuit
---------------------------

The first whole circuit was read as netlists and run as waveforms at typical: the offset bench at three mismatch seeds with the oscillator's inner nodes saved, current kicks into the stuck state, a core-only THD transient with the in1 capacitance varied, and a whole-circuit transient with and without the trim DAC.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - Offset bench, typical, seed 1: the operating point has vc at 1.80 V and the comparator tripped, three starved inverting stages of the pulse loop rest at mid-rail, and a 10 aC kick does not free them. 18 of 20 seeds stop.
     - high
     - A new oscillator on the specification's topology, with the reset on the comparator's level, regeneration below the load so the comparator always releases, and the trip step set by a geometric ratio sized for mismatch. The design was reviewed on concrete cases before it was built (see the oscillator review below). The first candidate passed the osc bench's start cases but rested at mid-rail in the whole circuit (failure note "Redesigned oscillator sticks in the whole circuit"). A second, constant-charge candidate oscillated from every start in its own bench and in the review below (CR1 to CR7), but toggled falsely in the whole circuit (failure note "Constant-charge candidate toggles falsely in the whole circuit"). Its second version toggles correctly and meets the function row at typical and fast_hot, but finds no operating point at slow_cold (failure note "No operating point for the constant-charge oscillator at slow_cold"). None is taken in, and the finding stays open with the first cut in place.
     - startup and startup_slow. The offset bench covered this case while it read the offset from counts; it is now a DC deck (RV7), and a stuck-state bench that starts the whole circuit from its operating point and from forced states is not built yet (oscillator_redesign on the pending list).
   * - RV2
     - 6.3 s of CPU and 530 time points per oscillator period at typical, 2.9 s without the trim DAC's 290 devices. CI took 48 minutes on this machine and 118.6 minutes on a fresh one.
     - high
     - The specification's binary-weighted DAC (63 devices, about 0.3 s per period against 3.4 s), few switching nodes in the oscillator once it is redesigned, and transients no longer than their measurements need.
     - func bench, which prints cpu_per_period_s and points_per_period from ngspice's own statistics; CI wall time in the README.
   * - RV3
     - The core's output into a held vc at 6 nA peak reads -30.2 dB with the 0.5 pF source, -27.4 dB with 0.5 pF more on in1 and -34.7 dB with none. The core itself adds about 0.9 pF on in1.
     - high
     - The core's own capacitance on in1 brought to 0.3 pF or less (smaller inputs, cascode gates off in1, a lighter Go mirror), with the mismatch cost priced by the offset over 20 seeds.
     - thd rows; project row thd_core (held-vc transient of the core, every corner).
   * - RV4
     - The startup bench found no operating point at slow_cold, because its 1 nA sink pulled ibias below ground with the supply at 0 V. The bias start-up was a pulse coupled through 130 fF, so a slow ramp may not start it.
     - medium
     - The bias source comes up with the supply in every whole-circuit bench, and the start-up senses the mirror's current, so it works at any ramp rate.
     - startup row at every corner; startup_slow row (1 ms ramp) at slow_cold and fast_hot; bias_startup rows (10 us and 1 ms ramps of the bias block alone).
   * - RV5
     - The window-noise row compared windows 17 periods apart, while the last trial of the search comes about 1 ms after its reference, where flicker noise weighs more.
     - medium
     - The noise bench prints the difference at the last trial's spacing too, as row window_noise_last, and the offset budget below is taken from measured parts.
     - window_noise and window_noise_last rows; offset_cal on the model.
   * - RV6
     - The function row at slow_cold read 11.6 % against 15 %, mostly from a 7.7 % fixed time.
     - low
     - The new oscillator's fixed time held under 3 % at every corner. The first candidate reached 9 to 10 %. The constant-charge candidate read 0.5 to 1.4 % at the three corners but is not in the design, so the finding stays open.
     - function; osc_fixed_time.

Review of the second landing
----------------------------

The second landing was read as netlists, and the DC current of core, trim DAC and steer cell into a held vc was run over 20 seeds at each corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV7
     - The offset before trim was read from the counts of a whole-circuit oscillator that had stopped or misbehaved in most seeds (0.19, 0.60 and 8.8 nA at typical, 51 of 60 runs with no value). The DC current into vc held at the ramp's mean reads a sigma of 0.030 nA and at most 0.052 nA over 20 seeds at every corner, and the 60 whole-circuit runs took about a third of CI.
     - high
     - The offset bench is a DC deck of core, trim DAC at code 0 and steer cell, with vc held at the ramp's mean of each corner and both inputs at zero. It also prints the feedthrough of 6 nA on each input alone. The calibration's own view from counts returns once the oscillator runs at every seed.
     - offset_raw row (offset bench, 20 seeds at each corner, extracted core).
   * - RV8
     - The first-cut oscillator at typical, seed 1, from its operating point rested with vc at 1.80 V, trip 0.51 V, sense 0.52 V, done 0.62 V, rearm 0.77 V, delay 1.39 V and pulse at 0 V, and fout never moved. From a 10 us supply ramp the same seeds did not reach 20 us of simulated time in 6 minutes, because the cell rang at tens of MHz during the ramp. Four candidates were left out, and every one of their failures came from a whole-circuit operating point (no solution at slow_cold, a stored node half high, false toggles).
     - high
     - The third constant-charge candidate (the "Oscillator redesign" document) follows the plan's rules: a constant-charge reset, a bias-good signal that a supply-slope detector holds off during the ramp, and starved regenerative stages ahead of static logic. It runs from power-up at the three corners with one fout edge per reset pulse, but it is not taken in, because it costs 650 to 800 time points a period, draws 323 nA in the osc bench at fast_hot and has no operating point at any corner (oscillator review CC3-1 to CC3-9). The first cut stays in ip/osc.spice.
     - Not yet covered. The stuck-state bench waits for an oscillator with an operating point at every corner and a lower cost (stuck_state and oscillator_redesign on the pending list).
   * - RV9
     - The product at (+6 nA)·(+6 nA) spreads from 3.3 to 7.0 nA over 20 seeds (DC, extracted core), and the gain over 10 seeds at typical reads a sigma of 21 % extracted and 13 % on the schematic, against the plan's 2 %. With the k copies at eight times their area the schematic spread moved only from 12.9 to 12.6 %.
     - medium
     - The spread was traced by mismatch on one device group at a time (the "Gain spread" document). The bias chain from the 1 nA reference to Io gives about 73 % of the variance, Go's input devices 12 % and the k copies 3 %. The extracted and schematic spreads differ by sampling only, because extraction numbers the devices in layout order and each seed then draws other offsets, and over 100 seeds they read 18.0 and 15.4 %. No sizing fits both the gate-line settling and the in1 capacitance budgets, so the sizes stand.
     - gain_sigma row (gain bench, 20 seeds at typical, extracted core), on the pending list.
   * - RV10
     - CI took 55 to 60 minutes on 8 cores against the specification's 30-minute aim, and the whole circuit took 3.3 s of CPU an oscillator period against the plan's 1.5 s.
     - medium
     - Not yet fixed. The third constant-charge candidate took 650 to 800 time points a period against the first cut's 499, so it would lengthen CI rather than shorten it.
     - CI wall time and the CPU per period in the README, from the clean-clone CI run.
   * - RV11
     - The datasheet claimed wider conditions than hold, because the input loop needs the source's 0.5 pF and the bias settles after the 150 us wait.
     - medium
     - The datasheet and README state both as failing.
     - pm_input, bias_startup_10us, offset_cal and offset_settling rows.

Review of the plan's changes
----------------------------

The changed plan (the oscillator's rules, the offset before trim and the verification rows) was read against the specification by a reviewer with no part in the changes, who worked the cases below by reading. The plan carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR1
     - A ban on every keeper in favour of standard cells brings back the false toggles on record, where a flip-flop and a NOR latch flipped within one 2 ns step at slow_cold and 2 of 21 pulses gave no fout edge (a shift error of 199 %).
     - high
     - A keeper may stay behind a regenerative stage and is never all that holds a state. Every whole-circuit post script fails when the count of fout edges differs from the count of reset pulses.
     - The post scripts of func, thd, startup and startup_slow fail when the counts differ (tests/test_post.py). The stuck-state bench is not yet in CI (stuck_state on the pending list).
   * - PR2
     - Figure benches that start from power-up drop the only test that ever found a stuck state, because all three on record came from whole-circuit operating points, one of them between the rails, which forcing nodes to a rail cannot reach.
     - high
     - A stuck-state bench starts the whole circuit from its operating point and from each stored oscillator node at mid-rail and at each rail, kicks each deciding node with 10 aC and dips the supply to 1.0 V for 10 us. fout must resume after each.
     - Not yet covered (stuck_state on the pending list). The third candidate's review ran forced starts by hand (oscillator review CC3-1 and CC3-2).
   * - PR3
     - A count-based offset from windows taken 150 us after the ramp measures the bias settling, because such a window runs 4.0, 6.5 and 34 % fast at typical, slow_cold and fast_hot, which reads as 0.8 to 6.8 nA of offset.
     - high
     - Windows in the order dump, vc, vc, dump, started once the bias has settled. The error of a window at 150 us is a figure of its own, because the calibration takes its reference there.
     - Not yet covered (offset_counts and offset_settling on the pending list).
   * - PR4
     - Agreement within 0.05 nA at code 0 cannot catch a stuck steer or a factor of 2 in the count path, because the DC offsets are themselves under 0.052 nA.
     - high
     - The count pairs are also taken at trim codes +16 and -16 (about ±0.8 nA) and compared with the DC figure at the same code.
     - Not yet covered (offset_counts on the pending list).
   * - PR5
     - The stuck-state bench at 20 seeds and three corners with a separate start for each case would cost about 27 minutes on 8 cores at 0.44 s of CPU per us.
     - medium
     - Every start of a seed in one transient, at 20 seeds at typical and 3 at each other corner.
     - Not yet covered. CI wall time stands in the README, and the stuck-state bench is not yet in CI.

Oscillator review
-----------------

The new oscillator was proposed as a ramp capacitor reset to a held floor by a fixed-width pulse that a one-shot made from the comparator's rising edge, with the comparator's threshold a PTAT step above the floor. Before it was built, the proposal was reviewed on concrete cases: a tripped comparator at the operating point, every corner with 3-sigma mismatch, 10 us and 1 ms supply ramps with the comparator's bias late, the floor above the comparator's low threshold, the fixed time with real node capacitances, the frequency against the charging current, power and simulation cost. The stuck state and the supply ramps were worked by arithmetic. The threshold step, the release point and the floor were taken from DC sweeps of the first cell's comparator stage at three corners and over 20 mismatch seeds at tt and ff, because the proposal keeps that stage. No transient was run for the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - OR1
     - An edge-triggered reset, rearmed only on release, leaves a DC solution with vc at the top rail, the comparator tripped and the one-shot spent. The loop from vc to the pulse has zero gain there, so a transient started in that state never leaves it.
     - high
     - The switch is on whenever the comparator is tripped. Every DC solution with the comparator tripped then has vc at the floor, which contradicts the trip.
     - the candidate's osc bench, runs_from_trip (vc held at vdd through the operating point, then released) at every corner; the whole-circuit operating point is not covered by it (failure note "Redesigned oscillator sticks in the whole circuit").
   * - OR2
     - A pull-down strong enough to regenerate, limited above the load current, never releases: in DC sweeps the first stage stayed tripped down to vc = 0 V at all three corners, so the cell would stop after its first reset.
     - high
     - The regeneration current stays below the load (about half of it, from one mirror), so a release point exists at every corner and seed.
     - 20-seed DC sweep of the candidate's comparator at three corners: release at least 86 mV above the floor.
   * - OR3
     - The first cell's trip step is set by the difference of two starved currents. Over 20 seeds at tt, 7 never trip and the others give steps of 0.157 to 0.731 V against 0.237 V.
     - high
     - The step is set by a geometric ratio around one current, with devices sized for mismatch.
     - the same sweep: step spread 4.8 to 6.3 mV, every seed trips; the offset bench's 60 runs once the cell is in.
   * - OR4
     - Unequal lengths in the input pair make the step move by -14 % and +27 % at ss and ff, so the fast corner keeps little margin inside 8 to 13 us.
     - medium
     - Equal lengths in the pair, and a typical period that places ss and ff symmetrically inside the range.
     - the candidate's step of 0.154, 0.143 and 0.163 V at typical, slow_cold and fast_hot; osc_period row once the cell is in.
   * - OR5
     - The decision node moves first at 2.5 to 5 nA on about 3 fF over half the supply before regeneration can start: 0.6 to 1.1 us, 6 to 11 % of the period.
     - high
     - Regeneration inside the first stage, so the decision is taken within millivolts.
     - not met by the candidate (9 to 10 %); osc_fixed_time row.
   * - OR6
     - A floor of 0.25 V would take the steer cell's NMOS cascode out of saturation, as DR8 found for a reset to vss.
     - medium
     - The floor stays at least 0.15 V above outn's 0.35 V at every corner.
     - the candidate's floor margin of 0.084, 0.131 and 0.029 V above outn + 0.15 V at the three corners.
   * - OR7
     - With the comparator's bias late, vc passes the threshold before the comparator can decide, and an edge-triggered reset lands in the OR1 state at either ramp rate.
     - medium
     - Covered by the level-sensitive reset of OR1.
     - the candidate's osc bench, runs_late_bias (i_cmp 50 us late) at every corner; startup and startup_slow rows.

Constant-charge review
----------------------

The constant-charge candidate (the "Oscillator redesign" document) was reviewed as a netlist by a helper before it was taken in. The review ran the block bench in scratch decks at the three corners: the start from the operating point, forced starts with vc at 1.6 V and the latch in each state, i_cmp or the charging current absent, three charging currents, ten mismatch seeds at typical and one at slow_cold, the supply split by group at typical and fast_hot, and the supply at 1.75 and 1.85 V. The 1 ms supply ramp was not completed, and no fast_hot seed was run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - At fast_hot the transient starts from a state with the pulse half on, so that the sink takes exactly the charging current, and the logic at mid-rail draws 128 uA. The cell leaves it, but only because that state is unstable.
     - high
     - Open: a DC bias of the latch towards reset that a trip overrides, then a whole-circuit start from the operating point at every corner and seed.
     - offset bench from the operating point, once the candidate is in.
   * - CR2
     - tripped_b and expired_b have 10 to 90 % edges of 59 to 154 ns into ordinary gates.
     - high
     - Open: a fast regenerative stage after each starved one. The second version finishes each edge with a full-strength path enabled by the stage's input and output, and its slowest edge reads 15 to 20 ns in the osc bench, but it is not in the design.
     - osc_slow_edges row (86.9 ns at typical in the osc bench).
   * - CR3
     - The cell draws 134 nA at typical against the plan's 100 nA, and 542 nA at fast_hot, mostly crowbar current on the slow edges of CR2 and leakage of minimum logic at 70 C.
     - high
     - Open, with CR2.
     - power row once the candidate is in.
   * - CR4
     - The period spreads by sigma 7.6 % over ten seeds at typical (9.55 to 11.96 us), from the timer.
     - high
     - Open: a larger timer capacitor with its current scaled, and a matched threshold device.
     - osc_period row over seeds, once the offset bench runs the candidate.
   * - CR5
     - The period moves by 6.2 % per volt of supply, so 10 mV of drift after calibration equals about 0.12 nA of input.
     - medium
     - Open: a supply-independent timer swing, with the MIM spread met otherwise.
     - not covered by a row yet.
   * - CR6
     - A 0.3 ns runt on the pulse (0.62 V) at slow_cold, 22 ns before a real pulse.
     - low
     - Found again as false toggles in the whole circuit (failure note "Constant-charge candidate toggles falsely in the whole circuit"); open.
     - func bench.
   * - CR7
     - With i_cmp absent the latch stays set and vc rests at vdd, at 0.4 nA; with no charging current the cell idles at 0.05 V.
     - low
     - Defined states, kept. The calibration logic reports err when fout stops.
     - cal's err output: the logic bench stops the oscillator from reset and in the middle of a search, and checks err within 4096 clocks, done low, trim 0 and steer at vc.

Offset budget
-------------

The offset after calibration must stay within 0.1 nA. The parts below are measured where a bench exists, on the typical corner unless a corner is named. Rounding, quantization and the capacitance difference add linearly, and the random parts add as a root sum of squares at 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Part
     - nA
     - Source
   * - search rounding, half an LSB
     - 0.025
     - the trial rule N_trial <= N_ref + N_ref/800
   * - counter quantization, one count in each of two windows
     - 0.0125
     - 20 nA over 3200 counts in a 16-period window at 10 us
   * - vc capacitance difference between steer states
     - 0.002
     - steer bench, 0.084 fF at fast_hot against about 1 pF at vc
   * - window noise at the last trial's spacing, 3 sigma
     - 0.063
     - noise bench, window_diff_last_3sigma_na (0.060 slow_cold, 0.068 fast_hot)
   * - DAC step at the major carry, 3 sigma over 20 seeds
     - 0.043
     - dac bench, dac_carry_step row
   * - drift of the charging current after the 150 us wait
     - not measured
     - the startup bench's window_err_pct gives the frequency error of a window 150 us after the ramp; the drift across the search is not taken yet

The linear parts sum to 0.040 nA and the random parts to 0.076 nA, 0.116 nA before the drift, so the budget does not close. The reference diode of the bias mirror makes about 90 % of the window noise (.noise of the bias block, 100 Hz to 10 kHz, typical: 19.4 pA of 20.3 pA rms), because the 20 nA branch copies the shot noise of the 1 nA diode twentyfold. Only a filter on the charging mirror's gate removes it, so the charging mirror needs its gate filter, with a bypass that releases only once ibias has settled to about 1 mV (failure note "Gate filter on the charging mirror not yet usable"). With that filter the scratch runs of the first bias read 0.021 nA, which brings the random parts to 0.048 nA and the sum to 0.088 nA before the drift. The drawn bias is generated from its netlist, so adding the filter redraws it with no manual layout work. The DAC's carry step is limited by unit area: 0.02 nA at 3 sigma needs about 19 um2 per NMOS unit and 39 um2 per PMOS unit, which the 1 pF limit on the 1 nA gate lines does not allow, so the filter and the drift decide whether the budget can close.
