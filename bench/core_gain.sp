core_gain: drawn core alone, outputs held at the steer cell's levels, dc points at -6, 0 and +6 nA
.include $ROOT/ip/core.spice
.include $ROOT/bench/ramp_mean.spice

vsup vdd 0 {vdd}

* bias input: 1 nA through an nfet cascode
ibs bsrc 0 1n
cbs bsrc 0 0.5p
vbc bcas 0 0.7
xbc ibias bcas bsrc 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input sources
ii1 0 in1 0
rin1 in1 0 100g
cin1 in1 0 0.5p
ii2 0 in2 0
rin2 in2 0 100g
cin2 in2 0 0.5p

xcore vdd 0 ibias in1 in2 outp outn i_osc i_dac i_cmp i_steer core

* next stages held as ammeters at the steer cell's source levels
voutp outp 0 {vdd-0.4}
voutn outn 0 0.35
vosc i_osc 0 {vc_mean}
vdac i_dac 0 0.35
vcmp i_cmp 0 0.4
vsteer i_steer 0 0.35

.control
save i(voutp) i(voutn)
dc ii1 -6n 6n 6n ii2 -6n 6n 6n
* ii1 is the inner sweep; current out of outp is sourced into vc, current into outn is sunk from it
let iout = i(voutp) + i(voutn)
let gain_per_na = (iout[8] - iout[6] - iout[2] + iout[0]) / (4 * 36e-18) * 1e-9
let offset_na = iout[4] * 1e9
echo gain_per_na = $&gain_per_na
echo offset_na = $&offset_na
.endc
.end
