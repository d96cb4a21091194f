startup_slow: whole circuit after a 1 ms supply ramp, calibration logic in reset
.include $ROOT/bench/whole.spice

* the ramp starts at 0.3 V, because at slow_cold ngspice finds no operating point with the supply at 0 V
vsup vdd 0 pwl(0 0.3 1m {vdd})
ii1 0 iin1 0
ii2 0 iin2 0
vsteer steer_drive 0 pwl(0 0.3 1m {vdd})

.control
save v(fout) v(xip.xosc.pulse)
tran 100n 1.25m
wrdata fout_ramp.dat v(fout) v(xip.xosc.pulse)
.endc
.end
