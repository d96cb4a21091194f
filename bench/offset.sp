offset: core, trim DAC at code 0 and steer cell into vc held at the ramp's mean, dc
.include $ROOT/ip/core.spice
.include $ROOT/bench/ramp_mean.spice

vsup vdd 0 {vdd}

* bias input: 1 nA through an nfet cascode
ibs bsrc 0 1n
cbs bsrc 0 0.5p
vbc bcas 0 0.7
xbc ibias bcas bsrc 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input sources, 100 G || 0.5 p
ii1 0 in1 0
rin1 in1 0 100g
cin1 in1 0 0.5p
ii2 0 in2 0
rin2 in2 0 100g
cin2 in2 0 0.5p

xcore vdd 0 ibias in1 in2 outp outn i_osc i_dac i_cmp i_steer core
xdac vdd 0 i_dac trim5 trim4 trim3 trim2 trim1 trim0 outp outn trim_dac
xsteer vdd 0 i_steer outp outn vc steer steer

* steer at vc, trim code 0, both through 1 k
vst steer_drive 0 {vdd}
rst steer_drive steer 1k
vtrim trim_drive 0 0
rtrim5 trim_drive trim5 1k
rtrim4 trim_drive trim4 1k
rtrim3 trim_drive trim3 1k
rtrim2 trim_drive trim2 1k
rtrim1 trim_drive trim1 1k
rtrim0 trim_drive trim0 1k

* wire loads as in the whole circuit
cw_outp outp 0 5f
cw_outn outn 0 5f
cw_vc vc 0 3f
cw_dac i_dac 0 2f
cw_steer i_steer 0 2f

* the oscillator's nodes held: the ramp at its mean, the comparator's diode at 0.4 V
vvc vc 0 {vc_mean}
vosc i_osc 0 {vc_mean}
vcmp i_cmp 0 0.4

.control
save i(vvc)
dc ii1 0 6n 6n ii2 0 6n 6n
* ii1 is the inner sweep: (0, 0), (6, 0), (0, 6), (6, 6) nA
let ivc = i(vvc) * 1e9
let offset_signed_na = ivc[0]
let offset_raw_na = abs(ivc[0])
let feedthrough_in1_na = ivc[1] - ivc[0]
let feedthrough_in2_na = ivc[2] - ivc[0]
let product_pp_na = ivc[3]
echo offset_signed_na = $&offset_signed_na
echo offset_raw_na = $&offset_raw_na
echo feedthrough_in1_na = $&feedthrough_in1_na
echo feedthrough_in2_na = $&feedthrough_in2_na
echo product_pp_na = $&product_pp_na
.endc
.end
