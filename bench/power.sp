power: whole circuit, oscillator running, inputs at zero, supply current over 10 periods
.include $ROOT/bench/whole.spice

vsup vdd 0 {vdd}
ii1 0 iin1 0
ii2 0 iin2 0
vsteer steer_drive 0 {vdd}

.control
save v(fout) v(vdd) i(vsup)
tran 100n 200u
meas tran t_start when v(fout)=0.9 cross=4
meas tran t_stop when v(fout)=0.9 cross=14
meas tran supply_avg avg i(vsup) from=$&t_start to=$&t_stop
let power_w = -supply_avg * v(vdd)[0]
let power_nw = power_w * 1e9
echo "power_nw = $&power_nw"
.endc
.end
