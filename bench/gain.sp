gain: core, four dc points at +-6 nA, offset cancelled
.include $ROOT/ip/core.spice

vsup vdd 0 {vdd}
ibias ibias 0 1n
rbias ibias 0 1t
cbias ibias 0 0.5p

* input sources
ii1 0 in1 0
rin1 in1 0 100g
cin1 in1 0 0.5p
ii2 0 in2 0
rin2 in2 0 100g
cin2 in2 0 0.5p

xcore vdd 0 ibias in1 in2 outp outn i_osc i_dac i_cmp i_steer core

* outputs held as the steer and the next stages would hold them
voutp outp 0 {vdd-0.4}
voutn outn 0 0.35
vosc i_osc 0 0.9
vdac i_dac 0 0.35
vcmp i_cmp 0 0.4
vsteer i_steer 0 0.35

.control
save i(voutp) i(voutn)
dc ii1 -6n 6n 12n ii2 -6n 6n 12n
let iout = i(voutp) + i(voutn)
let gain_per_na = (iout[3] - iout[2] - iout[1] + iout[0]) / (4 * 36e-18) * 1e-9
let offset_na = (iout[0] + iout[1] + iout[2] + iout[3]) / 4 * 1e9
echo gain_per_na = $&gain_per_na
echo offset_na = $&offset_na
.endc
.end
