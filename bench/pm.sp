pm: loop gain of the input loop (go) and the splitter loop by tian probes
.param i1dc=0 i2dc=0
.include $ROOT/bench/ramp_mean.spice

vsup vdd 0 {vdd}
* bias input: 1 nA through an nfet cascode
ibs bsrc 0 1n
cbs bsrc 0 0.5p
vbc bcas 0 0.7
xbc ibias bcas bsrc 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input sources
ii1 0 in1 {i1dc}
rin1 in1 0 100g
cin1 in1 0 0.5p
ii2 0 in2 {i2dc}
rin2 in2 0 100g
cin2 in2 0 0.5p

xbias vdd 0 ibias vref io_amp io_split i_osc i_dac i_cmp i_steer bias
xamp vdd 0 vref in1 go_out io_amp ia ib outp outn amp
xsplitter vdd 0 vref in2 sp_out io_split ia ib splitter

* probes: voltage in series at each break, current into the input side
vprobe1 in1 go_out dc 0 ac 0
iprobe1 0 in1 dc 0 ac 0
vprobe2 in2 sp_out dc 0 ac 0
iprobe2 0 in2 dc 0 ac 0

* next stages
xsteer vdd 0 i_steer outp outn vc steer steer
vvc vc 0 {vc_mean}
vst st 0 {vdd}
rst st steer 1k
vosc i_osc 0 {vc_mean}
vdac i_dac 0 0.35
vcmp i_cmp 0 0.4

.control
save v(in1) v(in2) i(vprobe1) i(vprobe2)

alter @vprobe1[acmag] = 1
ac dec 20 0.1 10meg
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 20 0.1 10meg
alter @iprobe1[acmag] = 0
alter @vprobe2[acmag] = 1
ac dec 20 0.1 10meg
alter @vprobe2[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 20 0.1 10meg

* tian: t = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))
let d1 = 2 * (ac1.i(vprobe1) * ac2.v(in1) - ac1.v(in1) * ac2.i(vprobe1)) + ac1.v(in1) + ac2.i(vprobe1)
let t1 = -1 / (1 - 1 / d1)
let d2 = 2 * (ac3.i(vprobe2) * ac4.v(in2) - ac3.v(in2) * ac4.i(vprobe2)) + ac3.v(in2) + ac4.i(vprobe2)
let t2 = -1 / (1 - 1 / d2)
let t1_db = db(t1)
let t2_db = db(t2)
let t1_ph = 180 / pi * cph(t1)
let t2_ph = 180 / pi * cph(t2)
let t1_dc_db = t1_db[0]
let t2_dc_db = t2_db[0]
echo t_input_dc_db = $&t1_dc_db
echo t_splitter_dc_db = $&t2_dc_db

* worst phase margin over every unity-gain crossing
let n = length(t1_db)
let pm1 = 360
let pm2 = 360
let k = 1
while k < n
  if (t1_db[k-1] ge 0) & (t1_db[k] lt 0)
    let pm = 180 + t1_ph[k]
    if pm lt pm1
      let pm1 = pm
      let fc1 = frequency[k]
    end
  end
  if (t2_db[k-1] ge 0) & (t2_db[k] lt 0)
    let pm = 180 + t2_ph[k]
    if pm lt pm2
      let pm2 = pm
      let fc2 = frequency[k]
    end
  end
  let k = k + 1
end
* a loop that never crosses unity gain is broken, so report it as zero margin
if pm1 ge 360
  let pm1 = 0
  let fc1 = 0
end
if pm2 ge 360
  let pm2 = 0
  let fc2 = 0
end
echo pm_input_deg = $&pm1
echo pm_splitter_deg = $&pm2
echo fc_input_hz = $&fc1
echo fc_splitter_hz = $&fc2
.endc
.end
