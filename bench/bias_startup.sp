bias_startup: settling of the charging current after a slow and a fast supply ramp
.include $ROOT/ip/core.spice
.include $ROOT/bench/ramp_mean.spice
.param ramp=10u

* supply, reference sink and its cascode gate ramp together. The supply starts at
* 0.3 V, below every threshold, because at slow_cold no operating point is found at 0 V.
vsup vdd 0 pwl(0 0.3 {ramp} {vdd})
ibs bsrc 0 pwl(0 0 {ramp} 1n)
cbs bsrc 0 0.5p
vbc bcas 0 pwl(0 0 {ramp} 0.7)
xbc ibias bcas bsrc 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inputs at zero
ii1 0 in1 0
rin1 in1 0 100g
cin1 in1 0 0.5p
ii2 0 in2 0
rin2 in2 0 100g
cin2 in2 0 0.5p

xcore vdd 0 ibias in1 in2 outp outn i_osc i_dac i_cmp i_steer core

* next stages: steer cell to vc, oscillator input held at the ramp mean; the held
* nodes ramp with the supply, so no drain junction is forward biased at zero supply
xsteer vdd 0 i_steer outp outn vc steer steer
vvc vc 0 pwl(0 0 {ramp} {vc_mean})
vst st 0 pwl(0 0 {ramp} {vdd})
rst st steer 1k
vosc i_osc 0 pwl(0 0 {ramp} {vc_mean})
vdac i_dac 0 pwl(0 0 {ramp} 0.35)
vcmp i_cmp 0 pwl(0 0 {ramp} 0.4)

.control
save i(vosc) i(vsup)
let band = 0.02

* each ramp starts from the operating point at zero supply and runs 600 us past its end
foreach rate 10u 1m
  alterparam ramp = $rate
  reset
  let ramp_end = $rate
  let tstop = ramp_end + 600u
  tran 1u $&tstop
  let iosc = i(vosc)
  let n = length(iosc)
  let settled = iosc[n - 1]
  let k = n - 1
  while (k gt 0) & (abs(iosc[k] / settled - 1) le band)
    let k = k - 1
  end
  let t_settle = (time[k + 1] - ramp_end) * 1e6
  if time[k + 1] lt ramp_end
    let t_settle = 0
  end
  * settling that ends in the last 100 us is not shown to hold, and a mirror
  * resting far from 20 nA has not started
  if time[k + 1] gt time[n - 1] - 100u
    let t_settle = 1e6
  end
  if abs(settled / 20n - 1) gt 0.1
    let t_settle = 1e6
  end
  let iosc_na = settled * 1e9
  let start_na = iosc[0] * 1e9
  if ramp_end lt 100u
    echo t_settle_10us_us = $&t_settle
    echo i_osc_10us_na = $&iosc_na
    echo i_osc_start_10us_na = $&start_na
  else
    echo t_settle_1ms_us = $&t_settle
    echo i_osc_1ms_na = $&iosc_na
    echo i_osc_start_1ms_na = $&start_na
  end
end
.endc
.end
