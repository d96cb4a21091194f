thd: whole circuit, Iin1 sine at 1 kHz, Iin2 DC, fout over 3 ms
.include $ROOT/bench/whole.spice
.param i1pk=6n i2dc=6n

vsup vdd 0 {vdd}
ii1 0 iin1 sin(0 {i1pk} 1k)
ii2 0 iin2 {i2dc}
vsteer steer_drive 0 {vdd}

.control
save v(fout)
tran 100n 3.02m
wrdata fout_thd.dat v(fout)
.endc
.end
