Whole-circuit transients stopping at slow_cold
==============================================

At slow_cold the func and thd transients stopped with a time step too small, at the bias mirror's gate nodes ng and nc, between 19 us and 2.7 ms into the run. With gmin lowered to 1e-15 S the matrix also went singular at the internal source node of the long NMOS diode that sets nc. A two-point scratch run converged with the default gmin, but the full five-point func bench still stopped at 211 us.

gmin stays at its default for every bench except the trim DAC's own, which sets 1e-15 S in its deck, and every simulation runs with gear integration. With these settings the func bench runs at slow_cold and reads an 11.6 % worst shift error.

The startup bench still fails at slow_cold. Its supply ramp starts from 0 V, and the operating point there cannot be found, while a start with every node at zero (uic) stops at the first time point. The startup row is open at slow_cold until the bias converges from a dead supply.
