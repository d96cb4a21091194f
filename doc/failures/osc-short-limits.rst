Starving limits far from their design currents
==============================================

The first build of the new oscillator drew 164 nA at typical in the osc bench, and its slowest edge into an ordinary gate was 230 ns. The starving limits had been sized by W/L from the 5 nA bias units. At the bias gate voltages a short NMOS (w=0.42, l=0.15) gives 3 nA instead of the intended 150 nA, because its threshold is higher, while a short PMOS of the same size gives 2.7 uA. The NMOS-limited edges took hundreds of nanoseconds, and a plain inverter after them drew 87 nA on average. The edge stages are now limited on the PMOS side only, with the limits taken from a DC sweep at three corners (w=0.42 at l=0.5, 0.25 and 0.15 for about 90 nA, 0.5 uA and 2.7 uA at typical). One limit bounds the crowbar current in both directions. The last stage, which clocks the toggle, is a Schmitt.

Found while building the oscillator candidate described in the "Oscillator redesign" document, which is not yet in ip/osc.spice.
