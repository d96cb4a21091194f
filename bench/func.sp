func: frequency shift of the whole circuit at the four points of +-6 nA by +-6 nA
.include $ROOT/bench/whole.spice
.param i1=0 i2=0

vsup vdd 0 {vdd}
ii1 0 iin1 {i1}
ii2 0 iin2 {i2}
vsteer steer_drive 0 {vdd}

.control
save v(fout) v(xip.xosc.pulse)
tran 100n 250u
rusage trantime accept >> cost.txt
wrdata fout_00.dat v(fout) v(xip.xosc.pulse)
alterparam i1=6n
alterparam i2=6n
reset
tran 100n 250u
rusage trantime accept >> cost.txt
wrdata fout_pp.dat v(fout) v(xip.xosc.pulse)
alterparam i1=6n
alterparam i2=-6n
reset
tran 100n 250u
rusage trantime accept >> cost.txt
wrdata fout_pm.dat v(fout) v(xip.xosc.pulse)
alterparam i1=-6n
alterparam i2=6n
reset
tran 100n 250u
rusage trantime accept >> cost.txt
wrdata fout_mp.dat v(fout) v(xip.xosc.pulse)
alterparam i1=-6n
alterparam i2=-6n
reset
tran 100n 250u
rusage trantime accept >> cost.txt
wrdata fout_mm.dat v(fout) v(xip.xosc.pulse)
.endc
.end
