Whole-circuit transients stopping at slow_cold
==============================================

At slow_cold the func and thd transients stopped with a time step too small, at the bias mirror's gate nodes ng and nc, between 19 us and 2.7 ms into the run. With gmin lowered to 1e-15 S the matrix also went singular at the internal source node of the long NMOS diode that sets nc. A two-point scratch run converged with the default gmin, but the full five-point func bench still stopped at 211 us.

gmin stays at its default for every bench except the trim DAC's own, which sets 1e-15 S in its deck, and every simulation runs with gear integration. With these settings the func bench runs at slow_cold and reads an 11.6 % worst shift error. The start-up benches ramp the supply from 0.3 V, because at slow_cold ngspice finds no operating point with the supply at 0 V.

Oscillator started at its operating point
-----------------------------------------

With the drawn core extracted, the thd bench stopped at 5.76 us at slow_cold with a time step of 1.25e-19 s, after six singular-matrix warnings that named the internal source node of X64, the extracted xncd. That node sits behind the model's 0.2 kohm source resistance to vss and cannot float, and a connection check of the extracted bias, amp and splitter found no net without a channel or resistor path. The extracted bias also gives the schematic's operating point to six digits.

The operating point is the oscillator's unstable equilibrium. vc rests at 1.619 V, 1 mV below vdd, with trip, done and delay at mid-rail (0.61, 0.71 and 1.02 V), and the transient can leave it only through integration error. At the 100 ns maximum step trip carried a period-two oscillation that grew from 3 uV to 5 mV over 35 steps, and the step collapsed when the comparator regenerated at 5.7 us. The stop depends on how the departure happens to fall. Each of the following 20 us cuts ran through: the schematic bias in place of the extracted one, the extracted bias without its eight dummy devices (every terminal on a rail), and the unchanged deck with the maximum step at 99 or 101 ns. The typical corner starts from the same kind of equilibrium and happened to pass.

The thd bench now starts vc at 0.3 V with .ic. This is below the reset floor at every corner (0.39 to 0.52 V at the operating point), so the operating point is found with the comparator armed and vc is released at t = 0. In 60 us cuts the oscillator starts cleanly at all three corners, with the first fout edge at 19 to 27 us. The THD fit drops the first carrier cycle and then takes whole cycles up to the last edge, so with the first edge past 20 us a 3.02 ms run leaves one cycle in the fit instead of two. The transient now runs to 3.05 ms.

With the start at 0.3 V the bench ran its full length at every corner, with no singular-matrix warning. The runs at 3.02 ms, with one cycle in the fit, read -33.9 dB at 6 nA and -31.2 dB at 8 nA at slow_cold, and -33.1 and -32.3 dB at typical. The run at 3.05 ms at fast_hot, with two cycles, read -33.0 and -33.0 dB. The slow_cold and typical figures need a run of the 3.05 ms bench before they replace the table's.

The func and power benches and the settled half of the startup bench also start from the operating point, as the offset bench did while it read counts. They pass now, but they depend on the same chance.

Start-up ringing on a slow ramp
-------------------------------

The startup_slow bench stops at 617.07 us at slow_cold with a time step of 1.25e-19 s and no singular-matrix warning. The stop is inside the oscillator. fout starts to toggle at 322 us (vdd 0.73 V). From 350 us on vc stays within 7 mV of vdd, because the reset switch xsw has only about 0.59 V of gate drive above the 0.53 V floor at vdd 1.11 V. During the 0.1 us pulse it takes vc down by only 3 mV, the comparator trips again at once, and the pulse loop cycles every 0.7 us (the osc_startup_ring item). Each cycle regenerates through sense, trip, delay, done and rearm with steps down to 1e-11 s. The run stops during one of these regenerations, as delay falls through 0.4 V and done and rearm rise together.

The supply ramp has no break near 617 us. The ramp ends at 1 ms, and the bench's reference sink, 1n * min(1, v(vdd) / 1.4), reaches its corner at 833 us. The oscillator is being redesigned, so this row stays open until the new oscillator is in.

Before the bias starts, the ideal reference sink takes ibias and ib_foot to -0.40 V (at 200 us), where the source and drain junctions of the bench's NMOS cascode conduct. Every bias branch then sees about 1 V of PMOS gate drive until ibias rises above 0 V at about 450 us. A chip's reference has no current below ground, so giving the sink a compliance limit in bench/whole.spice would make the ramp benches more faithful. That change is not made here.
