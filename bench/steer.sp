steer testbench
.param isource=4.75n
.param isink=0.25n
.param steer_level=1
.param osc_on=1
.param vc_level=0.65

vsup vdd 0 {vdd}
vsup_dut vdd_dut 0 {vdd}

* ibias, cascoded 1 nA pmos source
iref_bias bias_gate 0 1n
xbr bias_gate bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo bias_a bias_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc ibias bias_cascode bias_a vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbias_cascode bias_cascode 0 {vdd-1.0}

* product outputs as the amp drives them, cascoded mirrors into outp and out of outn
* The cascode gates come from long narrow diodes, about 1/100 of the cascode
* width over length, so the mirrors keep about 0.15 V across them. The reference
* halves are cascoded the same way to hold both mirror drains at one voltage.
iref_source source_gate 0 {isource}
xsrc source_gate source_cascode source_r vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr source_r source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xso source_a source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_source_cascode source_cascode 0 {isource}
xsb source_cascode source_cascode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsc outp_source source_cascode source_a vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_sink vdd sink_gate {isink}
xkrc sink_gate sink_cascode sink_r 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkr sink_r sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xko sink_a sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
iref_sink_cascode vdd sink_cascode {isink}
xkb sink_cascode sink_cascode 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkc outn_sink sink_cascode sink_a 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pin probes read the currents that actually reach the cell
vprobe_p outp_source outp 0
vprobe_n outn outn_sink 0

* wire load estimate
cw_outp outp 0 15f
cw_outn outn 0 15f

* steer input, 1 ns edges through 1 kohm
vsteer steer_drive 0 {steer_level*vdd}
rsteer steer_drive steer 1k

* device under test on its own supply; vprobe reads the current into vc
xdut vdd_dut 0 ibias outp outn vc_pin steer steer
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
set num_threads=1

* transfer into the running oscillator, both polarities, over 4 whole periods
* timed from vc's own mid crossing; the error is taken against the currents at
* the cell's pins, and the source error against the nominal 4.5 nA
alterparam osc_on = 1
alterparam steer_level = 1
alterparam isource = 4.75n
alterparam isink = 0.25n
reset
save v(vc) i(vprobe) i(vprobe_p) i(vprobe_n) i(vsup_dut)
tran 5n 150u 0 20n
meas tran ramp_bottom min v(vc) from=40u to=150u
meas tran ramp_top max v(vc) from=40u to=150u
let ramp_mid = (ramp_bottom + ramp_top)/2
meas tran t_a when v(vc)=$&ramp_mid rise=1 td=50u
meas tran t_b when v(vc)=$&ramp_mid rise=5 td=50u
meas tran delivered avg i(vprobe) from=$&t_a to=$&t_b
meas tran sourced avg i(vprobe_p) from=$&t_a to=$&t_b
meas tran sunk avg i(vprobe_n) from=$&t_a to=$&t_b
meas tran supply avg i(vsup_dut) from=$&t_a to=$&t_b
let error = 100*(delivered/(sourced - sunk) - 1)
set transfer_pos_err_pct = $&error
let error = 100*((sourced - sunk)/4.5e-9 - 1)
set source_pos_err_pct = $&error
let current = -supply*1e9
set current_na = $&current
set ramp_bottom_v = $&ramp_bottom
set ramp_top_v = $&ramp_top

alterparam isource = 0.25n
alterparam isink = 4.75n
reset
save v(vc) i(vprobe) i(vprobe_p) i(vprobe_n)
tran 5n 170u 0 20n
meas tran ramp_bottom min v(vc) from=40u to=170u
meas tran ramp_top max v(vc) from=40u to=170u
let ramp_mid = (ramp_bottom + ramp_top)/2
meas tran t_a when v(vc)=$&ramp_mid rise=1 td=50u
meas tran t_b when v(vc)=$&ramp_mid rise=5 td=50u
meas tran delivered avg i(vprobe) from=$&t_a to=$&t_b
meas tran sourced avg i(vprobe_p) from=$&t_a to=$&t_b
meas tran sunk avg i(vprobe_n) from=$&t_a to=$&t_b
let error = 100*(delivered/(sourced - sunk) - 1)
set transfer_neg_err_pct = $&error
let error = 100*((sourced - sunk)/(-4.5e-9) - 1)
set source_neg_err_pct = $&error

* capacitance at vc in both steer states, at five points across this corner's ramp
save all
alterparam osc_on = 0
alterparam isource = 4.75n
alterparam isink = 0.25n
set worst_cap = 0
foreach fraction 0.05 0.275 0.5 0.725 0.95
  let point = $ramp_bottom_v + $fraction*($ramp_top_v - $ramp_bottom_v)
  set point = $&point
  alterparam vc_level = $point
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
  echo "vc $point: cap steer 1 $cap_one steer 0 $&cap, outp $outp_one $outp_zero, outn $outn_one $outn_zero"
  let worst = $worst_cap
  if diff > worst
    set worst_cap = $&diff
  end
  if $fraction = 0.5
    set outp_v_steer1 = $outp_one
    set outn_v_steer1 = $outn_one
    set outp_v_steer0 = $outp_zero
    set outn_v_steer0 = $outn_zero
  end
end
let cap_diff_ff = $worst_cap*1e15
set cap_diff_ff = $&cap_diff_ff

echo "outp_v_steer1 = $outp_v_steer1"
echo "outn_v_steer1 = $outn_v_steer1"
echo "outp_v_steer0 = $outp_v_steer0"
echo "outn_v_steer0 = $outn_v_steer0"
echo "ramp_bottom_v = $ramp_bottom_v"
echo "ramp_top_v = $ramp_top_v"
echo "transfer_pos_err_pct = $transfer_pos_err_pct"
echo "transfer_neg_err_pct = $transfer_neg_err_pct"
echo "source_pos_err_pct = $source_pos_err_pct"
echo "source_neg_err_pct = $source_neg_err_pct"
echo "current_na = $current_na"
echo "cap_diff_ff = $cap_diff_ff"
.endc
.end
