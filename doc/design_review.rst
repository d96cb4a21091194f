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
     - steer_cap row of the project's configuration (steer bench, every corner, at 4.75 nA sourced and 0.25 nA sunk). offset_raw is taken from counts in both states. The difference at the calibration's own operating point, and the model's use of the measured capacitances, are not built yet and are on the pending list.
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
     - startup row, open at slow_cold where the supply ramp does not converge. The startup bench also prints the frequency error of a 16-period window 150 us after the ramp against a settled run, 3.7 % at typical and 2.5 % at fast_hot, which stands on the pending list. The wait in the logic is not built yet.
   * - DR6
     - Holding each function point 100 us leaves 20 pA branches unsettled, and two signs come out wrong.
     - high
     - Each of the five points is its own transient from its own operating point, and the shift is taken over the last 8 periods.
     - function_tt and function. The carrier step response for the datasheet is not run yet.
   * - DR7
     - A truncating search leaves up to 1 LSB, and the offset budget sums to 0.12 to 0.14 nA against 0.1 nA.
     - medium
     - A trial keeps its bit while N_trial <= N_ref + N_ref/800, both clock edges are counted, and the model draws a random clock phase for each window.
     - Not built yet: offset_cal on the model, and the logic bench against a reference search by the same rule.
   * - DR8
     - Resetting vc to vss takes the sink branch at (+6, -6) out of saturation, so the shift reads -20.3 % and the second harmonic rises.
     - medium
     - The ramp resets to a held low level, and vc keeps clear of both rails. The steer cascodes need more room than the plan gave, so the window is 0.5 V from either rail.
     - function and thd rows at slow_cold; osc_ramp_bottom row of the project's configuration (osc bench, every corner), which also prints the ramp's top.
   * - DR9
     - A swapped trim sign or steer polarity passes every check that follows the logic's own convention, and an undefined reset state makes the whole-circuit benches ambiguous.
     - medium
     - The logic's reset state is steer at vc and trim 0, which every whole-circuit bench applies. The model will take the DAC's sign and levels from transistors.
     - Not built yet: offset_cal on the model, and the recorded d_cosim calibration at typical.
   * - R2.1
     - The 20 nA charging current is a 20-fold copy of a 1 nA diode, so that diode's noise is copied too. Two 16-period windows then differ by about 0.025 nA rms, 0.075 nA at 3 sigma against the 0.028 nA allowed, and the offset budget sums to 0.129 nA against 0.1 nA. A model with independent period jitter does not show it.
     - high
     - The noise bench takes the charging branch's current noise from .noise and integrates it over the difference of two windows 17 periods apart, with flicker noise included. The first bias read 0.054 nA at 3 sigma at typical, so the case holds. The fix (a gate filter of at least 10 ms on the charging mirror, bypassed while the bias settles, and output devices large enough for their own flicker noise) is on the pending list until the row is met. The model will take its window noise from the same spectrum.
     - window_noise row of the project's configuration (noise bench, every corner). The model's use of the spectrum is not built yet.
