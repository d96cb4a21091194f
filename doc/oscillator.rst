Oscillator redesign
===================

The oscillator in ip/osc.spice is still the first cut, which has a stable stuck state under mismatch (failure note "Whole circuit stops oscillating with mismatch"). This page holds the redesign: the proposal below, the review of it (design review, oscillator review OR1 to OR7), the level-reset candidate built from both, and three constant-charge candidates that followed. None of them is in the design yet. The third candidate's netlist is kept in ip/candidates/osc_cc3.spice; the earlier candidates' netlists were not kept, and only their descriptions below remain.

Proposal
--------

The oscillator turns the charging current into a frequency. A cap_mim_m3_1 ramp capacitor at vc is charged by the 20 nA branch of the bias block plus the steered product and trim currents. When vc reaches the comparator's threshold, a fixed-width pulse closes an NMOS switch that returns vc to a held floor, and a toggle changes fout once a period. The cell is redesigned from the first cut, whose starved three-stage pulse loop could rest at mid-rail with the comparator tripped (failure note "Whole circuit stops oscillating with mismatch").

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Function
   * - ramp
     - MIM capacitor Cr at vc. Cr·ΔV = 20 nA·(T − t_fixed) with T = 10 us at typical.
   * - floor
     - An NMOS diode from floor to vss with a MIM hold capacitor Cf of at least 8·Cr. It sinks the average charging current, so floor sits one gate-source voltage above vss, at least 0.25 V at fast_hot. A start-up follower from a replica of the diode charges floor to about 0.1 V below its running level after power-up and is off once floor runs, so the first periods do not wait for the resets to fill Cf.
   * - comparator
     - Current-starved first stage: an unbalanced NMOS pair, vc against floor, on a tail from i_cmp, with a PMOS starving load on the vc side. It trips when the vc device carries the load current, at VH = floor + n·UT·ln(D), where D is the ratio of the two devices' current densities at the trip. Both sources and bodies are common, so the body effect cancels and the step does not depend on the floor's level. The step is PTAT and grows by 15 % from 27 C to 70 C, which offsets the lower MIM capacitance of the fast corner.
   * - regeneration
     - The first stage's output feeds a second starved stage, and that stage's output turns on a pull-down in parallel with the vc device, limited by its own starving device to a current well above the load. The decision node therefore snaps once it starts to move. The pull-down is released through the same path when vc falls below VL = VH − hysteresis, and VL stays at least 0.1 V above floor by construction, because both thresholds are referred to floor.
   * - pulse
     - A one-shot clocked by the comparator's rising edge gives the reset pulse. Its width is a starved current into a small capacitor, ended by a regenerative stage, and is long enough for the switch to settle vc on floor (several Ron·Cr) at slow_cold and short enough for the fixed time at every corner. The one-shot is rearmed only after the comparator has released.
   * - switch
     - NMOS from vc to floor, driven by the full-swing pulse, with l above minimum for low leakage at fast_hot.
   * - toggle
     - A static master-slave flip-flop clocked by the pulse and its complement, with fast full-swing edges, so fout changes once a period and the next stage (a sky130_fd_sc_hd flip-flop) sees a clean edge.

Every gate driven by a slow edge (the decision node, the one-shot's timing node) is starved from i_cmp, so no ordinary gate sees an edge slower than 30 ns. Every node that decides is regenerative.

The proposal's argument for no stuck state was the following. The review showed it wrong (OR1, OR2): an edge-triggered reset leaves a state with vc at the rail and the one-shot spent.

Each state of the cell is left by a current that nothing in the cell can stop:

- comparator released, vc below VH: the charging current raises vc until the comparator trips;
- comparator tripped: the one-shot fires once, and the switch takes vc to floor, below VL, so the starving load pulls the first stage back and the comparator releases;
- pulse high: the one-shot's timing current ends it after its width, whatever the comparator does;
- the comparator tripped at the operating point: the pulse and the switch form a loop with the comparator only through the one-shot's timing node, which moves at a fixed current, so no combination of mid-rail levels is an equilibrium.

The osc bench starts from an operating point and from a supply ramp, and prints the period, the fixed time, the ramp's bottom and top, the reset width, the slowest edge on an ordinary gate and the margin VL − floor at every corner.

Candidate
---------

The candidate follows the review. The switch is closed whenever the comparator is tripped. The comparator is an NMOS pair on a 30 nA tail with a 10 nA load, its input four units in series at vc and its reference twenty units in parallel at the floor, all at l = 2, so the trip step is n·UT·ln(40), about 0.15 V, set by unit counts. A 5 nA regeneration unit, half the load, is gated by the trip, and a 90 nA release assist lifts the sense node while the switch is closed. The floor is an l = 16 NMOS diode on a 41 x 41 um MIM hold capacitor with a start-up follower, the ramp capacitor is 27 x 27 um, and a sky130_fd_sc_hd__dfxbp_1 toggles fout.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - osc bench, schematic
     - typical
     - slow_cold
     - fast_hot
   * - period (us)
     - 10.06
     - 10.53
     - 9.85
   * - fixed time (%)
     - 10.0
     - 10.0
     - 9.1
   * - ramp bottom / top (V)
     - 0.639 / 0.767
     - 0.682 / 0.802
     - 0.589 / 0.731
   * - floor margin (V)
     - 0.084
     - 0.131
     - 0.029
   * - current (nA)
     - 81.5
     - 76.9
     - 93.1
   * - runs from op / forced trip / late bias
     - 1 / 1 / 1
     - 1 / 1 / 1
     - 1 / 1 / 1

A 20-seed DC sweep of the comparator alone gave a step spread of 4.8 mV (typical and slow_cold) and 6.3 mV (fast_hot), with every seed tripping and releasing at least 86 mV above the floor, which meets OR2, OR3 and OR4. The fixed time misses OR5, and in the whole circuit (func bench, typical) the candidate rested at mid-rail from its operating point in four of five points (failure note "Redesigned oscillator sticks in the whole circuit"). It was therefore not taken into ip/osc.spice.


Constant-charge candidate
-------------------------

Two more voltage-reset cells failed on the comparator's decision time (failure note "Comparator decision too slow for a voltage-reset ramp"), so the next candidate resets vc by a fixed charge instead of to a level. A comparator trip sets a latch, and while the latch is set a 200 nA copy of the comparator bias sinks charge from vc. A timer capacitor, held at vdd between pulses, is run down by a 50 nA copy of the same unit, and the pulse ends when it reaches an NMOS threshold. The charging current keeps flowing into vc during the pulse, so in steady state each period removes exactly the charge that the period brings in:

T = I_sink · t_pulse / I = 4 · C_timer · (vdd - V_th) / I

Neither the comparator's delay nor the pulse length adds a fixed time, and the ramp capacitor sets only the ramp's height. The swing vdd - V_th grows from slow_cold to fast_hot and offsets the MIM spread (failure note "Pulse timer spread over the corners"). A trip that outlasts a pulse starts another, so vc cannot rest above the trip level.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Part
     - Devices
     - Function
   * - ramp
     - MIM 21 x 21 um at vc
     - about 0.9 pF, 0.2 V of ramp a pulse
   * - sink
     - switch w 0.42 l 0.5, twenty units w 1 l 1 of the i_cmp diode
     - 200 nA while the pulse runs
   * - comparator
     - input w 1 l 1 x2 over an lvt lift w 1 l 1 x4, 20 nA PMOS load, hysteresis device x4 switched by the second stage
     - trip near 0.88 V at typical, about 80 mV of hysteresis
   * - second stage and Schmitt trigger
     - PMOS w 0.42 l 0.15 against a 50 nA starved NMOS, then a 6-transistor Schmitt trigger starved at 200 nA
     - tripped and tripped_b
   * - timer
     - MIM 3.1 x 3.1 um, five sink units, 20 nA starved reset
     - pulse of about 0.7 us
   * - detector
     - NMOS w 1 l 1 threshold with a 20 nA pull-up enabled by the pulse and held by expired_b, 200 nA starved inverter
     - done, held about 300 ns after the pulse (failure note "Pulse latch reset by a runt")
   * - latch and toggle
     - NOR set gate and NOR latch of minimum devices, sky130_fd_sc_hd__dfxbp_1
     - pulse, pulse_b and fout

Scratch osc bench runs of the version before the done fix (block bench with the osc bench's sources, 120 us, fixed time from 20 and 25 nA):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - period (us)
     - 10.26
     - 9.83
     - 10.53
   * - fixed time (%)
     - 1.03
     - 0.92
     - 0.49
   * - ramp bottom / top (V)
     - 0.675 / 0.877
     - 0.817 / 0.988
     - 0.496 / 0.730
   * - bench supply current (nA)
     - 137
     - 77
     - 497

The osc bench through signoff (signoff sim, schematic) on the version with the done fix read at typical 10.51 us, 1.36 % fixed time, a ramp bottom of 0.670 V and 143 nA, and at slow_cold 9.99 us, 1.15 % and 0.816 V. Both missed the slow-edge row (86.9 and 59.3 ns against 30 ns, on tripped_b and expired_b), and at slow_cold fout's period (8.74 us) did not match the pulses', because fout toggled falsely (failure note "Constant-charge candidate toggles falsely in the whole circuit").

A helper reviewed the same version on concrete cases (design review, constant-charge review CR1 to CR7). It ran from the operating point at every corner and recovered from every forced start, its fixed time from a fit of three charging currents was 0.80 %, and it oscillated at ten mismatch seeds at typical. The review found the supply current over the plan, slow edges on ordinary gates, a 7.6 % period spread over seeds, and a supply sensitivity of 6.2 % per volt.

In the whole circuit the func bench at typical read a shift error of 199 %, because fout toggled falsely, and 1.59 s of CPU and 351 time points per period (the first cut: 3.3 s and 499). The candidate is therefore not taken in. Its latch and toggle need stored nodes that no simulator step can move far before it can be judged in the whole circuit.

Second constant-charge candidate
--------------------------------

The second candidate keeps the comparator, the sink and the timer of the first and replaces the parts that the whole circuit had shown wrong.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Part
     - Devices
     - Function
   * - pulse state
     - set path of two l 0.5 PMOS (set_b, done), l 0.5 clear NMOS (done), keeper starved at 10 nA up and 20 nA down, two buffer inverters
     - a state node that no 100 ns step can flip, and a pulse at full swing into the sink and the timer
   * - toggle
     - the first cut's master-slave toggle with non-overlapping phases and starved keepers
     - fout, one edge a period
   * - Schmitt trigger and finish
     - starving raised to 400 nA, an inverter and a buffer after it, two series paths gated by trip and tripped
     - tripped_b edges under 10 ns
   * - detector
     - a second 100 nA pull-up on timer_low switched by expired_b, 400 nA starved inverter with l 0.5 sinks, finishing paths gated by done, the pulse and timer_low
     - expired_b edges under 20 ns
   * - timer reset
     - 100 nA starved source
     - the timer recovers in about 0.5 us (estimated from its capacitance and swing, not measured)

The osc bench through signoff on the version before the state buffer (schematic) read:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - period (us)
     - 10.77
     - 10.28
     - 10.42
   * - fixed time (%)
     - 1.42
     - 1.71
     - 1.20
   * - slowest edge (ns)
     - 15.3
     - 15.4
     - 19.9
   * - ramp bottom (V)
     - 0.667
     - 0.813
     - 0.495
   * - bench supply current (nA)
     - 105
     - 91
     - 277

Every osc row was met at the three corners. In the whole circuit the buffered version gave a shift error of 7.6 % at typical (3.3 s of CPU and 450 time points a period) and 8.8 % at fast_hot (2.8 s and 386). Before the buffer, the whole circuit at fast_hot rested from its operating point with the pulse state at 1.67 V, the timer at 0.50 V and done at 0.39 V, because the half-high state half-opened the timer's reset switch. At slow_cold no operating point was found in any version (failure note "No operating point for the constant-charge oscillator at slow_cold"), so the candidate is not in ip/osc.spice. The period spread over seeds (CR4) and the supply sensitivity (CR5) were not worked on.

Third constant-charge candidate
-------------------------------

The third candidate (ip/candidates/osc_cc3.spice) follows the plan's rules for the oscillator: a constant-charge reset, a regenerative bias-good signal that holds the cell in reset until its bias is up, and static full-swing logic after every regenerative stage. It keeps the second candidate's charge balance,

T = (I_sink / I_timer) · C_timer · (vdd - V_end) / I,

with a 233 nA sink and a 56 nA timer sink copied from i_cmp (a ratio of 4.2 at typical, 4.3 at slow_cold and 4.1 at fast_hot), so the comparator's delay and the pulse's length add no fixed time.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Part
     - Devices
     - Function
   * - ramp and sink
     - MIM 21 x 21 um at vc; switch w 0.42 l 0.5 over a w 20 l 1 copy of i_cmp
     - 0.9 pF, about 0.2 V of ramp a period; 233 nA while the pulse is high
   * - comparator
     - input w 1 l 1 over an lvt diode w 4 l 1, two 6 nA PMOS loads, 6 nA regeneration switched by the first trigger
     - trip near 0.84 V at typical, release some 25 mV lower
   * - trigger chain
     - a Schmitt trigger starved at 30 nA on its NMOS side, then one starved at about 450 nA on its PMOS side, then a sky130_fd_sc_hd__inv_1
     - the first switches while sense is within some 0.4 V of vdd, the second makes an edge under 20 ns
   * - timer
     - MIM 4 x 4 um, 56 nA sink, 24 nA recharge; a 150 nA trigger whose hysteresis is enabled only while the timer recovers, a 450 nA trigger and an inverter
     - the pulse ends near 0.6 V; a half-high pulse runs the timer down, because the sink outruns the recharge
   * - timer ready
     - a 30 nA NMOS-starved trigger, then a 450 nA PMOS-starved one
     - a new pulse starts only from a timer back within some 0.4 V of vdd
   * - pulse state
     - set by a sky130_fd_sc_hd__nand3_1 of trip, ready and good, cleared by a sky130_fd_sc_hd__or2_1 of expired and not good; starved keepers (6 and 10 nA) on 8 fF; two inverters
     - pulse and pulse_b
   * - toggle
     - the first cut's toggle with non-overlapping phases and starved keepers
     - fout, one edge a pulse
   * - bias good
     - 50 fF charged by 6 nA from the bias and pinned to vdd once good; two Schmitt triggers (2.8 nA NMOS side, 150 nA PMOS side) and two inverters
     - good and its complement
   * - supply slope
     - 400 fF from vdd into an NMOS diode, a detector over a thousand times the diode against a w 0.42 l 20 pull-up, cut once the cell runs
     - holds good_ramp at vss while the supply rises and for some 5 us after
   * - reset clamp
     - an NMOS diode four times the comparator's input from vc to the lift node, switched by not good
     - holds vc near the trip in reset, so the first period after reset is short by little

The osc bench (signoff sim signoff/cierzo.toml osc at each corner in the working tree of 7b59a74 with the candidate in ip/osc.spice and the bench's edge list changed to the candidate's nodes trip_b, trip, timer_high, expired, ready, set_b, clear, held, held_b, pulse, pulse_b, master_phase, master_phase_b, phase, phase_b and fout) read:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - period (us)
     - 10.12
     - 10.08
     - 9.85
   * - fixed time (%)
     - 0.77
     - 0.74
     - 0.67
   * - slowest edge (ns)
     - 19.5
     - 26.1
     - 19.5
   * - ramp bottom / top (V)
     - 0.639 / 0.840
     - 0.760 / 0.940
     - 0.482 / 0.702
   * - bench supply current (nA)
     - 124.9
     - 92.7
     - 323.3

Every osc row was met at the three corners. The bench's supply current includes the 20 nA charging current and the 10 nA i_cmp source. At fast_hot a scratch copy of the osc bench that averages the drain current of every device on vdd found the largest parts in the 150 nA timer trigger (38 nA) and in the first cut's toggle inverters (11 to 20 nA each), whose starved keepers give slow internal edges at that corner.

In the whole circuit from power-up (scratch decks with the 0.3 V operating point and a 10 us ramp, signoff sim at each corner in the same working tree) good rose 11.4 us after the ramp at typical and 9.3 us after it at fast_hot, once the bias's start-up surge had fallen to a few times the settled current. At slow_cold good was high from 3.05 to 4.53 us during the ramp (review CC3-5) and rose again after it. From the ramp's end on, fout changed exactly once per reset pulse at the three corners. fout made one edge during the ramp, because the toggle has no reset and settles its state as the supply rises. The period was still lengthening 200 us after the ramp (9.6 us at 220 us at slow_cold and fast_hot against 10.1 and 9.85 us in the osc bench), because the whole circuit's charging current settles with a time constant of some 40 us. A 160 us typical run took 212 s of CPU and 18187 time points while eight other simulations shared the machine's eight cores, and each settled period took 650 to 700 time points, against the first cut's 499 and the plan's 250. Most of them fall in the 0.5 us around each pulse, where the trigger chain, the pulse state, the toggle and the kicked bias lines all move.

Power-up copies of the figure benches (0.3 V operating point, 10 us ramp, measurement from 200 us) and a stuck-state deck were run at typical on an earlier version of the candidate, before the timer trigger was split and the comparator's regeneration moved to the first trigger (signoff sim in a scratch tree of 7b59a74 with that version in ip/osc.spice). The func bench read a shift error of 2.80 % (shifts of +22.0, -22.5, -22.1 and +21.9 %) at 5.6 s of CPU and 688 time points a period, the startup bench 70.0 us, and the power bench 372.8 nW against the 360 nW row. The stuck-state deck applied 28 events (the operating point, each stored node forced to each rail and to mid-rail, a 10 aC kick on each deciding node and a dip to 1.0 V) and fout resumed after every one, the slowest after 62.9 us, at 1487 s of CPU for one seed. At slow_cold it found no operating point. A count-based offset run at seed 1 agreed with the held DC current within 0.008 nA at codes 0, +16 and -16, but ngspice printed errors in its DC part, so that run does not count. An earlier version still, with the standard-cell toggle, gave 74 fout edges for 52 pulses, which the edge-count check caught. thd and the other corners were not run with the power-up decks.

Review of the third candidate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third constant-charge candidate was read device by device and run in the whole circuit against the cases of PR1, PR2 and RV8. Two versions were run. Version A (md5 3b95182da691ac22b2c3f2fb6c8d4d1b) gates the comparator's 6 nA regeneration device xch with trip. Version B (md5 bff0c29692dfa7b2b6cd12472c95d6fd, the candidate as it stands) gates it with trip_a and is otherwise identical.

Every run is a scratch whole-circuit deck that includes the whole-circuit fixture of bench/, with both inputs at zero, trim at 0 and the steer drive at the supply. Each was run as ``signoff sim build/review/scratch.toml BENCH --corner C --out build/review/BENCH_C`` in a working tree of 97d58e0 with the candidate copied to ip/osc.spice, schematic netlists, seed 1, with the configuration's options (chgtol 1e-17 C, abstol 1e-15 A, gear). Edges and levels were read from each run's waveform file with a vdd/2 threshold. Fout edges are compared with rising pulse edges after the end of the supply ramp. The bias had not settled at the end of any run (pulse intervals were still growing from 7 to 9.4 us), so no settled period, fixed time or supply current was measured.

.. list-table::
   :header-rows: 1
   :widths: 16 8 26 50

   * - Run
     - Version
     - Start and length
     - Result
   * - op, typical / fast_hot
     - A
     - operating point at full supply, 60 us
     - gmin and source stepping fail, ngspice's transient op gives the start; 13 / 14 pulses, equal fout edges, first fout edge at 1.97 / 1.49 us
   * - op, slow_cold
     - A
     - as above
     - no operating point, transient op fails (timestep too small), no run
   * - op2, typical / fast_hot / slow_cold
     - B
     - as op
     - same as op: 13 / 14 pulses with equal fout edges, no operating point at slow_cold
   * - pu, slow_cold / fast_hot
     - A
     - 0.3 V, 10 us ramp, 120 us
     - first pulse 26.25 / 19.34 us, 16 / 20 pulses and equal fout edges after the ramp, 2 more fout crossings during the ramp
   * - pu2, slow_cold / fast_hot
     - B
     - as pu
     - as pu: 16 / 20 pulses and equal fout edges after the ramp
   * - ic_held, typical / fast_hot / slow_cold
     - A / A / B
     - .ic held at vdd/2, 50 us
     - dc operating point found, held released at once, first pulse at 43.4 / 32.8 us, none within 50 us at slow_cold
   * - ic_timer, ic_good_ramp, typical
     - A
     - .ic timer or good_ramp at vdd/2, 50 us
     - both applied and ran, first pulse 43.6 / 13.9 us
   * - ic_master_a, ic_slave_a, typical
     - A
     - .ic master_a or slave_a at vdd/2, 50 us
     - not applied: transient op dropped the .ic (see CC3-2)
   * - dip, typical
     - A
     - pu start, supply at 1.0 V from 60.1 to 70.1 us, 140 us
     - good stays latched, two pulses at 1.0 V, 21 pulses and 21 fout edges
   * - slow_ramp, slow_cold
     - B
     - 0.3 V, 1 ms ramp, 1.12 ms
     - runs during the ramp (CC3-5), 15 pulses and 15 fout edges after it, intervals 9.0 to 9.4 us

Not run: .ic of vc at mid-rail and every start at the rails, the 10 aC kicks, mismatch seeds, the 1 ms ramp at fast_hot, the dip at other corners, and version B from the .ic starts other than held at slow_cold. Everything in the node table that is not a figure from these runs was found by reading only.

Stored and deciding nodes
^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 24 20

   * - Node
     - Held by
     - Set and cleared by
     - Half-high level
     - Slow edge into an unstarved gate
   * - vc
     - 0.9 pF MIM
     - charged by the 20 nA branch and the product, discharged by the 233 nA sink while pulse is high, clamped to lift plus a diode drop in reset
     - an equilibrium only with the switch half open and sinking exactly the charging current, which needs held within millivolts of the inverter threshold; no dc path while good (CC3-1)
     - drives only the starved comparator and the clamp diode
   * - timer
     - 32 fF MIM
     - 24 nA up through xtc, 56 nA down through xtd
     - with pulse at a rail one current always acts; with pulse half high the 56 nA sink wins. The .ic at mid-rail ran (ic_timer)
     - 1.5 V/us down, 0.67 V/us up into xtn1 and xrdp, whose crowbar is held to 150 nA and 30 nA by their starving devices
   * - good_ramp
     - 50 fF MIM, pinned to vdd by xgf once good
     - 6 nA up, 1 nA down, xgr while ramping
     - not an equilibrium at dc (net 5 nA up); held part-way only while ramping is half high during a slow ramp. The .ic at mid-rail ran (ic_good_ramp)
     - into xgp, crowbar held to 2.8 nA
   * - held
     - starved keeper only (6 nA up, 10 nA down) and 8 fF MIM
     - xps from set_b (nand3 of trip, ready, good), xpc from clear (or2 of expired, good_2), both full-strength
     - unstable point of the keeper loop; forced to vdd/2 it left at once and the cell ran (ic_held). A keeper alone holds the state (CC3-3)
     - held's edges are under 0.5 ns; held_b and pulse are static
   * - master_a, slave_a
     - starved keeper only (5 nA up, 10 nA down) through a transmission gate
     - rewritten at every pulse by toggle_d and master_b under non-overlapping phases
     - unstable point of each keeper loop, and the toggle map's gain is the cube of an inverter's, so a mid-rail value is flushed within two pulses (read). The .ic starts were not applied (CC3-2)
     - edges from full-swing transmission gates
   * - sense
     - two 6 nA loads against the input device
     - vc, plus 6 nA regeneration once trip (A) or trip_a (B) is high
     - an equilibrium only with vc static at the trip, which needs the half-open switch above
     - falls at the ramp's rate into xap, crowbar held to 30 nA by xans
   * - trip_a
     - Schmitt, NMOS side starved at 30 nA
     - sense
     - unstable branch of the Schmitt
     - rise 87 to 315 ns, fall 200 to 270 ns (pu, pu2) into xbn1, crowbar held to 450 nA
   * - trip_b
     - Schmitt, PMOS side starved at 450 nA
     - trip_a
     - unstable branch
     - fall into inv_1 xtri: 43 to 54 ns at fast_hot in A, 15 to 18 ns in B (CC3-7)
   * - timer_low
     - starved inverter, hysteresis only while pulse_b is high
     - timer
     - no regeneration during the pulse; it peaks at 1.0 V (typical) and 0.70 V (fast_hot) before timer_high ends the pulse
     - into xen1, crowbar held to 450 nA
   * - timer_high
     - Schmitt, 450 nA
     - timer_low
     - unstable branch
     - 5 to 18 ns into inv_1 xei
   * - ready_b
     - Schmitt, NMOS side starved at 30 nA
     - timer
     - unstable branch
     - fall 160 to 365 ns into xren1, crowbar held to 450 nA
   * - ready
     - Schmitt, 450 nA
     - ready_b
     - unstable branch
     - rise up to 28 ns into nand3 at fast_hot before the bias settles
   * - good_b
     - Schmitt, NMOS side starved at 2.8 nA
     - good_ramp
     - unstable branch, and xgf latches good
     - microsecond fall into xhn1, crowbar held to 150 nA
   * - steady
     - xrp (l 20) against xrn
     - the slope diode's current, mirrored about a thousandfold; xrc cuts it once good
     - not regenerative; it rests wherever the two currents balance (CC3-4)
     - 7.3 to 12.5 us into inv_1 xri

Findings
^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 7 14 47 8 24

   * - ID
     - Case
     - Finding
     - Severity
     - Suggested fix
   * - CC3-1
     - PR2, no operating point
     - No dc operating point with the cell out of reset at any corner. At typical and fast_hot, dynamic gmin, true gmin and source stepping all fail, and the start comes from ngspice's transient op. At slow_cold the transient op fails too (timestep too small), so no whole-circuit run can start from an operating point (op and op2 at the three corners, versions A and B). With the cell forced into reset (good_ramp at vdd/2, so the clamp holds vc) or with the pulse forced on (held at vdd/2, vc pulled to 2 to 4 mV), the dc solution is found at every corner tried, by dynamic gmin stepping (ic_good_ramp typical, ic_held typical and fast_hot) or true gmin stepping (ic_held slow_cold). The cause is the one in the failure note on the second candidate: vc has no dc path while the cell runs, because the clamp acts only in reset.
     - high
     - Give vc a dc path while the cell runs, with its effect on the period measured and put in the model, and have the stuck-state bench fail when ngspice reports a transient op.
   * - CC3-2
     - PR2, mid-rail starts
     - When the operating point falls back to the transient op, ngspice drops the .ic without a message. With master_a and slave_a asked at 0.90 V, the runs started from the plain transient-op state, with master_a at 17 uV and slave_a at 1.80 V (ic_master_a and ic_slave_a, typical). The planned mid-rail starts of master_a, slave_a and vc therefore cannot be made at typical and slow_cold. Only the .ic values that themselves make the dc problem solvable (held, timer, good_ramp) took effect.
     - high
     - The stuck-state bench prints every forced node at t = 0 and fails when a value is off. Fixing CC3-1 makes the starts possible.
   * - CC3-3
     - PR1, keeper as all that holds a state
     - Between events, held, master_a and slave_a are held by a starved keeper alone, because the set and clear devices and the transmission gates are off. The plan's rule says a keeper is never all that holds a state. By reading, the keepers move held by at most about 0.1 V and master_a or slave_a by at most about 0.3 V in a 100 ns step, so no single step can flip them. No false toggle was seen. After the ramp, the fout edge count equalled the pulse count in every run: 13 and 14 (op, op2), 16 and 20 (pu, pu2), 21 including two pulses at 1.0 V (dip), and 15 after a 1 ms ramp (slow_ramp). No run was at a seed other than 1.
     - medium
     - Either state the rule as a measurable bound (no stored node moves more than a quarter of the supply in the longest step, and only full-swing static logic sets or clears it), or hold each state with a regenerative stage. Keep the edge-count check in every post script.
   * - CC3-4
     - PR1 and DR4, non-regenerative decider
     - steady has no regeneration and drives the unstarved inv_1 xri directly. After a 10 us ramp its 10 to 90 % rise took 12.5 us at slow_cold and 7.3 us at fast_hot (pu, pu2), and at fast_hot the supply current peaked at 34 uA at 16 us while steady passed mid-rail, against 0.6 uA once good (pu fast_hot). At typical the transient-op start had steady at 1.17 V and the whole circuit drawing 1.23 uA (op typical).
     - medium
     - A starved Schmitt trigger, or a starved first inverter, between steady and the logic.
   * - CC3-5
     - RV8 and the plan's rule of no edge during a ramp
     - The bias-good latch sets at low supply, before the bias is up, and the slope detector cannot clear it once set. On a 1 ms ramp at slow_cold, good was high from 115.6 us (vdd 0.45 V), pulses ran from 222.9 us (0.59 V) and fout from 308.8 us (0.71 V), and fout made 125 edges before the ramp ended. ramping rose only at 281 us (0.67 V) (slow_ramp, B). On the 10 us ramp at slow_cold, good was high from 3.05 to 4.53 us (vdd 0.70 to 0.90 V) and fout rose with the supply, which gives two vdd/2 crossings with no pulse (pu, pu2). Nothing stuck: after each ramp the counts agreed and the cell ran. The 0.3 V operating point leaves good_ramp at the supply (0.299 V).
     - medium
     - Hold good_ramp low by a condition that does not depend on the ramp rate (supply or bias below a level), and have every edge-count check start at the ramp's end. The startup_slow row alone cannot see this.
   * - CC3-6
     - RV8 and RV10, simulation cost
     - The power-up start is now affordable (120 us in 111 to 118 s of CPU, versus the first cut's 20 us in 6 minutes), but a period costs 650 to 800 accepted time points against the plan's 250. The figures are 804 (pu slow_cold), 686 (pu fast_hot) and 746 for a 7.1 us interval (op typical). Most of them fall in the 0.3 us of the pulse (256) and the 2 us after it (377), in op typical. CPU was 6 to 7 s a period on a machine running about seven other ngspice processes, and 779 s for the 1.12 ms slow_ramp.
     - high
     - Find the nodes that hold the step during the pulse and its recovery, cut the nodes that switch each pulse, and report time points and CPU per period from the func bench's log before the candidate is taken in.
   * - CC3-7
     - DR4, edges into ordinary gates
     - In version A, trip_b fell in 43.4 ns (op fast_hot) and 49 to 54 ns (pu fast_hot) into inv_1 xtri, and each period was slower than the last as the bias settled. In version B these falls are 14.8 ns (op2 fast_hot) and 17.9 ns (pu2 fast_hot). ready's rise into nand3 reached 28.3 ns at fast_hot (op2) before the bias had settled.
     - low
     - Take the slow-edge row from the osc bench at the settled bias, at three corners, on version B.
   * - CC3-8
     - first period, unit ratios
     - The reset clamp does not keep vc under the trip. In every start, the first pulse came on good's edge: 1.879 us (op typical), 26.25 us (pu slow_cold) and 19.34 us (pu fast_hot). At the typical start the comparator was tripped with the clamp on (vc 0.977 V, sense 0.70 V). The clamp diode xvc (w 4) against the input xcin (w 1), and the sink xsk (w 20) against the timer sink xtk (w 5), which sets the charge per period, are single devices of different widths rather than counts of units. Nominally the clamp leaves vc only about nVT·ln(6/5), some 6 mV, under the release point at 20 nA, and the bias surge or a +4.5 nA product removes that (read).
     - low
     - Repeated unit devices for both ratios. Leave the first period after reset out of every count.
   * - CC3-9
     - PR2 and PR5, recovery time
     - With held forced to vdd/2 the operating point has the pulse fully on. vc sits at 2 to 4 mV, outside the 0.25 V floor and the steer's compliance, and the supply draws 3.8 uA (typical) or 28.5 uA (fast_hot). After release, the first regular pulse came 43.4 us (typical) and 32.8 us (fast_hot) later, and none came within 50 us at slow_cold, where vc had reached 0.87 V (ic_held). The timer .ic behaves the same (43.6 us, ic_timer typical).
     - low
     - Allow at least 60 us, or 70 us at slow_cold, for each such start in the stuck-state bench's single transient, and count that time in its CI estimate.

Decision
~~~~~~~~

The candidate is not taken into ip/osc.spice. It has no operating point with the cell out of reset at any corner (CC3-1), so the stuck-state bench cannot start from one. It costs 650 to 800 time points a period, so the figure benches from power-up would take CI past its 120-minute limit. Its earlier version took 372.8 nW in the power bench at typical, it draws 323 nA in the osc bench at fast_hot, and its bias-good latch lets the cell run during a 1 ms ramp (CC3-5). The failures met while building it are in the failure notes "Bias-good released during the bias start-up surge", "Standard-cell toggle flipped without a clock", "Starved Schmitt triggers with misplaced thresholds" and "Crowbar current of fast Schmitt triggers on slow inputs".
