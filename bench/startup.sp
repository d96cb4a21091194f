startup: whole circuit after a 10 us supply ramp, calibration logic in reset
.include $ROOT/bench/whole.spice
.param ramp_from=0

vsup vdd 0 pwl(0 {vdd*ramp_from} 10u {vdd})
ii1 0 iin1 0
ii2 0 iin2 0
vsteer steer_drive 0 pwl(0 {vdd*ramp_from} 10u {vdd})

.control
save v(fout)
tran 100n 400u
wrdata fout_ramp.dat v(fout)
alterparam ramp_from=1
reset
tran 100n 250u
wrdata fout_settled.dat v(fout)
.endc
.end
