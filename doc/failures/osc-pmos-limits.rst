Oscillator PMOS current limits far below their ratio
====================================================

The PMOS current limits were drawn as single wide devices (w = 30, l = 1) mirrored from a 0.42 um diode, meant for 300 nA. In this kit a wide PFET gives far less current per micrometre than the narrow diode, so they gave about 26 nA and the reset delay recharged ten times slower than designed, which raised the supply current through slow edges. They are now repeated w = 0.42, l = 0.25 units of about 110 nA each at typical (82 nA slow_cold, 149 nA fast_hot).
