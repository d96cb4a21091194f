Gate filter on the charging mirror not yet usable
=================================================

The noise bench reads 0.054 nA at 3 sigma for the difference of two 16-period windows at typical, against 0.028 nA, because the 20 nA charging branch copies the shot and flicker noise of the 1 nA diode twentyfold. A first filter put the 20 output units on their own gate node behind a PFET pseudo-resistor of about 118 G (42 ms with the units' own 0.36 pF of gate), with a bypass switch closed during start-up and released by a node that the supply ramp couples up and an NMOS diode discharges. In scratch runs it brought the figure to 0.021 nA at typical, and the output units' own noise, with their gate on a quiet node, is 0.014 nA.

It was not taken into the design, for three reasons found in those runs:

- An added 0.8 pF filter capacitor loaded the ibias node while the bypass was closed, so ibias settled over hundreds of microseconds and the charging current froze at 31.8 nA.
- A release timer charged from a mirror copy was finished early by the start-up surge.
- The ramp-coupled timer releases between 105 us and 250 us over the corners, while ibias itself is still 1 to 6 mV from its final value at 100 to 150 us. The error held on the filtered gate at release then drifts the charging current by 0.13 nA over the 1.6 ms of calibration at typical.

The bypass must open with ibias within about 1 mV of its final value, before the reference window at 150 us, and the filter must hold at least 60 ms. The design keeps the unfiltered mirror until a release that meets this is found, and the window_noise row stays on the pending list.

A second filter was built in scratch runs: the 20 output units take their gate from a node held by a small PMOS switch and about 0.19 pF, with the switch and its two dummies in an n-well tied to ibias so that their junctions on the held node see almost no voltage. A copy of ibias charges a timer that opens the switch, with the switch's charge taken back by the dummies. On the schematic the noise bench read 0.014 to 0.016 nA (window_noise) and 0.016 to 0.017 nA (window_noise_last) at the three corners, and the switch opened 84 to 136 us after the supply ramp with the held gate within 0.35 mV of its settled value. It is not in the design for three reasons. The layout script draws every PMOS of a row on one bulk, so the bias cell could not be drawn with the ibias well. The hold time at fast_hot is 17.5 ms against 60 ms, set by the junctions on the held node. Over five mismatch seeds at typical the release came 51 to 144 us after the ramp, and one seed released at -1.28 mV. A PMOS group with its own well in the layout script comes first.
