Oscillator redesign
===================

The oscillator in ip/osc.spice is still the first cut, which has a stable stuck state under mismatch (failure note "Whole circuit stops oscillating with mismatch"). This page holds the redesign: the proposal below, the review of it (design review, oscillator review OR1 to OR7), the level-reset candidate built from both, and two versions of the constant-charge candidate that followed. None of them is in the design yet.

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
