thd_core: core output current into a held vc, Iin1 sine at 1 kHz, Iin2 DC
.include $ROOT/ip/core.spice
.include $ROOT/bench/ramp_mean.spice
.param i1pk=6n i2dc=6n

vsup vdd 0 {vdd}
* bias input: 1 nA through an nfet cascode
ibs bsrc 0 1n
cbs bsrc 0 0.5p
vbc bcas 0 0.7
xbc ibias bcas bsrc 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input sources
ii1 0 in1 sin(0 {i1pk} 1k)
rin1 in1 0 100g
cin1 in1 0 0.5p
ii2 0 in2 {i2dc}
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
tran 2u 3.02m 0 2u
wrdata ivc_thd.dat i(vvc)
.endc
.end
