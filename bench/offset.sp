offset: whole circuit, inputs at zero, trim 0, 16-period windows with steer at the dump node and at vc
.include $ROOT/bench/whole.spice
.param steer_level=0

vsup vdd 0 {vdd}
ii1 0 iin1 0
ii2 0 iin2 0
vsteer steer_drive 0 {vdd*steer_level}

.control
save v(fout)
tran 100n 250u
wrdata fout_dump.dat v(fout)
alterparam steer_level=1
reset
tran 100n 250u
wrdata fout_vc.dat v(fout)
.endc
.end
