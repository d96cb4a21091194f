Gate filter on the charging mirror not yet usable
=================================================

The noise bench reads 0.054 nA at 3 sigma for the difference of two 16-period windows at typical, against 0.028 nA, because the 20 nA charging branch copies the shot and flicker noise of the 1 nA diode twentyfold. A first filter put the 20 output units on their own gate node behind a PFET pseudo-resistor of about 118 G (42 ms with the units' own 0.36 pF of gate), with a bypass switch closed during start-up and released by a node that the supply ramp couples up and an NMOS diode discharges. In scratch runs it brought the figure to 0.021 nA at typical, and the output units' own noise, with their gate on a quiet node, is 0.014 nA.

It was not taken into the design, for three reasons found in those runs:

- An added 0.8 pF filter capacitor loaded the ibias node while the bypass was closed, so ibias settled over hundreds of microseconds and the charging current froze at 31.8 nA.
- A release timer charged from a mirror copy was finished early by the start-up surge.
- The ramp-coupled timer releases between 105 us and 250 us over the corners, while ibias itself is still 1 to 6 mV from its final value at 100 to 150 us. The error held on the filtered gate at release then drifts the charging current by 0.13 nA over the 1.6 ms of calibration at typical.

The bypass must open with ibias within about 1 mV of its final value, before the reference window at 150 us, and the filter must hold at least 60 ms. The design keeps the unfiltered mirror until a release that meets this is found, and the window_noise row stays on the pending list.

A second filter was built in scratch runs: the 20 output units take their gate from a node held by a small PMOS switch and about 0.19 pF, with the switch and its two dummies in an n-well tied to ibias so that their junctions on the held node see almost no voltage. A copy of ibias charges a timer that opens the switch, with the switch's charge taken back by the dummies. On the schematic the noise bench read 0.014 to 0.016 nA (window_noise) and 0.016 to 0.017 nA (window_noise_last) at the three corners, and the switch opened 84 to 136 us after the supply ramp with the held gate within 0.35 mV of its settled value. It is not in the design for three reasons. The layout script draws every PMOS of a row on one bulk, so the bias cell could not be drawn with the ibias well. The hold time at fast_hot is 17.5 ms against 60 ms, set by the junctions on the held node. Over five mismatch seeds at typical the release came 51 to 144 us after the ramp, and one seed released at -1.28 mV. A PMOS group with its own well in the layout script comes first.

A third filter was built in a helper's scratch copy of the bias cell, with the layout script extended to draw a PMOS group in an n-well of its own. The charging gate is held on 1.9 pF and tracked during start-up from a cascoded replica of 11 units on its own 10 nA sink, with the hold devices in a well tied to that replica, so the large capacitor never loads ibias. On the extracted cell the noise bench read 0.0143, 0.0136 and 0.0161 nA (window_noise) and 0.0156, 0.0152 and 0.0173 nA (window_noise_last) at typical, slow_cold and fast_hot, and the hold time constant was 113 ms at fast_hot. It is not in the design, because the release came 108 to 209 us after the supply ramp over ten seeds (against the 150 us wait), bias_startup read 140 to 206 us against 150 us, and in the whole-circuit startup bench at typical and fast_hot the oscillator did not reach three full periods. The cell's area also grew from 16 723 to 36 747 um2.
