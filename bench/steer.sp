steer testbench
.param isource=4.75n
.param isink=0.25n
.param steer_level=1
.param osc_on=1
.param vc_level=0.65

vsup vdd 0 {vdd}

* ibias, cascoded 1 nA pmos source
iref_bias bias_gate 0 1n
xbr bias_gate bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo bias_a bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc ibias bias_cascode bias_a vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbias_cascode bias_cascode 0 {vdd-1.0}

* product outputs as the amp drives them: pmos mirror into outp, nmos mirror out of outn
iref_source source_gate 0 {isource}
xsr source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xso outp source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_sink vdd sink_gate {isink}
xkr sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xko outn sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire load estimate
cw_outp outp 0 15f
cw_outn outn 0 15f

* steer input, 1 ns edges through 1 kohm
vsteer steer_drive 0 {steer_level*vdd}
rsteer steer_drive steer 1k

* device under test; the probe source reads the current into vc
xdut vdd 0 ibias outp outn vc_pin steer steer
vprobe vc_pin vc_link 0

* load: the oscillator, or a forced vc for the ac and dc points
rlink vc_link vc {1m + (1-osc_on)*1e15}
vforce vc_force 0 dc {vc_level} ac 1
rforce vc_force vc_link {1m + osc_on*1e15}
vosc_supply vdd_osc 0 {osc_on*vdd}
iref_charge charge_gate 0 {osc_on*20n}
xmr charge_gate charge_gate vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmo charge_a charge_gate vdd_osc vdd_osc sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc vc charge_cascode charge_a vdd_osc sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vcharge_cascode charge_cascode 0 {osc_on*(vdd-1.0)}
icmp vdd_osc i_cmp {osc_on*10n}
xosc vdd_osc 0 vc i_cmp fout osc

.control
set worst_cap = 0
alterparam osc_on = 0
foreach level 0.55 0.65 0.75
  alterparam vc_level = $level
  alterparam steer_level = 1
  reset
  op
  set outp_one = $&v(outp)
  set outn_one = $&v(outn)
  ac lin 1 100k 100k
  let cap = -imag(i(vforce))/(2*pi*100e3)
  set cap_one = $&cap
  alterparam steer_level = 0
  reset
  op
  set outp_zero = $&v(outp)
  set outn_zero = $&v(outn)
  ac lin 1 100k 100k
  let cap = -imag(i(vforce))/(2*pi*100e3)
  let diff = abs($cap_one - cap)
  echo "vc $level: cap steer 1 $cap_one steer 0 $&cap, outp $outp_one $outp_zero, outn $outn_one $outn_zero"
  let worst = $worst_cap
  if diff > worst
    set worst_cap = $&diff
  end
  if $level = 0.65
    set outp_v_steer1 = $outp_one
    set outn_v_steer1 = $outn_one
    set outp_v_steer0 = $outp_zero
    set outn_v_steer0 = $outn_zero
  end
end
let cap_diff_ff = $worst_cap*1e15
set cap_diff_ff = $&cap_diff_ff

* transfer into the running oscillator, both polarities, over 4 whole periods
alterparam osc_on = 1
alterparam steer_level = 1
alterparam isource = 4.75n
alterparam isink = 0.25n
reset
save v(xosc.pulse) i(vprobe)
tran 5n 110u 0 20n
meas tran t_a when v(xosc.pulse)=0.8 rise=1 td=50u
meas tran t_b when v(xosc.pulse)=0.8 rise=5 td=50u
meas tran delivered avg i(vprobe) from=$&t_a to=$&t_b
let error = 100*(delivered/4.5e-9 - 1)
set transfer_pos_err_pct = $&error

alterparam isource = 0.25n
alterparam isink = 4.75n
reset
save v(xosc.pulse) i(vprobe)
tran 5n 130u 0 20n
meas tran t_a when v(xosc.pulse)=0.8 rise=1 td=50u
meas tran t_b when v(xosc.pulse)=0.8 rise=5 td=50u
meas tran delivered avg i(vprobe) from=$&t_a to=$&t_b
let error = 100*(delivered/(-4.5e-9) - 1)
set transfer_neg_err_pct = $&error

echo "outp_v_steer1 = $outp_v_steer1"
echo "outn_v_steer1 = $outn_v_steer1"
echo "outp_v_steer0 = $outp_v_steer0"
echo "outn_v_steer0 = $outn_v_steer0"
echo "transfer_pos_err_pct = $transfer_pos_err_pct"
echo "transfer_neg_err_pct = $transfer_neg_err_pct"
echo "cap_diff_ff = $cap_diff_ff"
.endc
.end
