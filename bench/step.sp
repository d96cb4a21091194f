step: the core's output current into a held vc after a step of the carrier Iin2
.include $ROOT/ip/core.spice
.include $ROOT/bench/ramp_mean.spice

vsup vdd 0 {vdd}
* bias input: 1 nA through an nfet cascode
ibs bsrc 0 1n
cbs bsrc 0 0.5p
vbc bcas 0 0.7
xbc ibias bcas bsrc 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Iin1 held at +6 nA, Iin2 from 0 to +6 nA in 100 ns at 50 us
ii1 0 in1 6n
rin1 in1 0 100g
cin1 in1 0 0.5p
ii2 0 in2 pwl(0 0 50u 0 50.1u 6n)
rin2 in2 0 100g
cin2 in2 0 0.5p

xcore vdd 0 ibias in1 in2 outp outn i_osc i_dac i_cmp i_steer core

* next stages: steer cell to vc, vc held at the ramp mean
xsteer vdd 0 i_steer outp outn vc steer steer
vvc vc 0 {vc_mean}
vst st 0 {vdd}
rst st steer 1k
vosc i_osc 0 {vc_mean}
vdac i_dac 0 0.35
vcmp i_cmp 0 0.4

.control
save i(vvc)
tran 100n 450u 0 1u
let iout = i(vvc) * 1e9
meas tran before avg iout from=40u to=50u
meas tran after avg iout from=400u to=450u
let swing = after - before
let low = before + 0.1 * swing
let high = before + 0.9 * swing
meas tran rise_time trig iout val=$&low rise=1 td=50u targ iout val=$&high rise=1 td=50u
let rise_us = rise_time * 1e6
echo step_before_na = $&before
echo step_after_na = $&after
echo step_rise_us = $&rise_us
wrdata step.dat iout
.endc
.end
