startup: whole circuit after a 10 us supply ramp, calibration logic in reset
.include $ROOT/bench/whole.spice
.param ramp_from=0

* the ramp starts at 0.3 V, because at slow_cold ngspice finds no operating point with the supply at 0 V
vsup vdd 0 pwl(0 {0.3+(vdd-0.3)*ramp_from} 10u {vdd})
ii1 0 iin1 0
ii2 0 iin2 0
vsteer steer_drive 0 pwl(0 {0.3+(vdd-0.3)*ramp_from} 10u {vdd})

.control
save v(fout) v(xip.xosc.pulse)
tran 100n 400u
wrdata fout_ramp.dat v(fout) v(xip.xosc.pulse)
alterparam ramp_from=1
reset
tran 100n 250u
wrdata fout_settled.dat v(fout) v(xip.xosc.pulse)
.endc
.end
