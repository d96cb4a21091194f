thd: whole circuit, Iin1 sine at 1 kHz, Iin2 DC, fout over 3 ms
.include $ROOT/bench/whole.spice
.param i1pk=6n i2dc=6n

vsup vdd 0 {vdd}
ii1 0 iin1 sin(0 {i1pk} 1k)
ii2 0 iin2 {i2dc}
vsteer steer_drive 0 {vdd}

* vc starts below the reset floor with the comparator armed. From the operating
* point alone the oscillator rests at its unstable mid-rail equilibrium, and at
* slow_cold the time step collapsed when the comparator left it.
.ic v(xip.vc)=0.3

.control
save v(fout) v(xip.xosc.pulse)
* the fit takes two whole cycles after the first, and the first edge comes up to 30 us in
tran 100n 3.05m
wrdata fout_thd.dat v(fout) v(xip.xosc.pulse)
.endc
.end
