Oscillator first cut never reset the ramp
=========================================

In the first oscillator the reset never fired, so vc charged past the supply in the osc bench and every measure failed. The comparator was rebuilt as a starved NMOS-input inverter whose source follows a floor node held a fixed step below the trip point, with a regenerative second stage and a fixed-width reset.
