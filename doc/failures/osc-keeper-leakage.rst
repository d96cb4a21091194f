Pulse state held between the rails at fast_hot
==============================================

The keeper latch that replaced the candidate's NOR latch held pulse at 0.42 V between pulses in a scratch osc bench run at fast_hot, with vc charging only slowly and the cell drawing 350 nA. A transient of the latch alone at the same corner showed 9.9 nA through the set path (two minimum-length PMOS in series, both gates at their off level) against a 10 nA keeper pull-down. With the keeper's pull-up and pull-down both starved at 10 nA and pulse_b held below vdd by the half-on inverter, neither side won.

Fix: the set and clear devices are l 0.5, which takes their leakage well below a nanoampere, the keeper devices are l 0.5 as well, and the keeper's pull-down is starved at 20 nA against 10 nA for its pull-up, so no level between the rails is held.

Found while building the second constant-charge candidate (the "Oscillator redesign" document), which is not in ip/osc.spice.
