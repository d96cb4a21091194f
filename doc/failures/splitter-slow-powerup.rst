Splitter slow to power up
=========================

The cascode gate of the new unity mirror was pulled down by 1 nA across about 70 fF while mb held dm at vss, so in2 took about 100 us to come up after the supply ramp.

A PMOS clamp (xpck) now starts the cascode gate at power-up, and in2 settles within 50 us. Found with a scratch supply-ramp transient of the core.
