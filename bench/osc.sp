osc testbench
.param iprod=0

* supplies, 10 us ramp; vsup feeds only the osc and its charge current
vsup vdd 0 pwl(0 0 10u {vdd})
vref_supply vdd_ref 0 pwl(0 0 10u {vdd})
vlogic vdd_logic 0 {vdd}

* charge current, cascoded pmos mirror as in the bias block
iref charge_gate 0 {20n+iprod}
xmr charge_gate charge_gate vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmo charge_a charge_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc vc charge_cascode charge_a vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vcascode charge_cascode 0 pwl(0 0 10u {vdd-1.0})

* comparator starving current
icmp vdd i_cmp 10n
rcmp i_cmp 0 100G
ccmp i_cmp 0 0.5p

xosc vdd 0 vc i_cmp fout osc

* next stage: flip-flop clocked through 1 kohm with 1 ns edges
vclock clock_in 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock_in clock 1k
xload clock fout 0 0 vdd_logic vdd_logic sync sky130_fd_sc_hd__dfxtp_1

.control
save v(vdd) v(vc) v(fout) i(vsup) v(xosc.pulse) v(xosc.trip_b) v(xosc.trip) v(xosc.done) v(xosc.pulse_b) v(xosc.phase) v(xosc.phase_b) v(xosc.master_phase) v(xosc.master_phase_b) v(xosc.floor)
tran 1n 190u 0 5n
meas tran vdd_level avg v(vdd) from=180u to=190u
let half = vdd_level/2
let low = vdd_level*0.1
let high = vdd_level*0.9
meas tran t_a when v(xosc.pulse)=$&half rise=1 td=60u
meas tran t_b when v(xosc.pulse)=$&half rise=11 td=60u
let period = (t_b - t_a)/10
let period_us = period*1e6
meas tran t_fa when v(fout)=$&half rise=1 td=60u
meas tran t_fb when v(fout)=$&half rise=5 td=60u
let fout_period_us = (t_fb - t_fa)/8*1e6
meas tran vc_bottom_v min v(vc) from=$&t_a to=$&t_b
meas tran vc_top_v max v(vc) from=$&t_a to=$&t_b
meas tran supply avg i(vsup) from=$&t_a to=$&t_b
let current_na = -supply*1e9
let t_quiet = t_a + 3u
meas tran reset_width trig v(xosc.pulse) val=$&half rise=1 td=$&t_quiet targ v(xosc.pulse) val=$&half fall=1 td=$&t_quiet
let reset_width_ns = reset_width*1e9

* 10-90 % edges of the nodes that drive ordinary gates; trip, delay, done and
* rearm feed starved or rearm devices only
let slowest = 0
foreach node xosc.trip_b xosc.pulse xosc.pulse_b xosc.master_phase xosc.master_phase_b xosc.phase xosc.phase_b fout
  meas tran edge_rise trig v($node) val=$&low rise=1 td=$&t_quiet targ v($node) val=$&high rise=1 td=$&t_quiet
  meas tran edge_fall trig v($node) val=$&high fall=1 td=$&t_quiet targ v($node) val=$&low fall=1 td=$&t_quiet
  if edge_rise > slowest
    let slowest = edge_rise
  end
  if edge_fall > slowest
    let slowest = edge_fall
  end
end
let slowest_edge_ns = slowest*1e9

echo "period_us = $&period_us"
echo "fout_period_us = $&fout_period_us"
echo "reset_width_ns = $&reset_width_ns"
echo "slowest_edge_ns = $&slowest_edge_ns"
echo "vc_bottom_v = $&vc_bottom_v"
echo "vc_top_v = $&vc_top_v"
echo "current_na = $&current_na"
set period_base = $&period
set half_level = $&half

* second charge current for the fixed time, t = c dv / i + t_fixed
alterparam iprod = 5e-9
reset
save v(vdd) v(xosc.pulse)
tran 1n 190u 0 5n
meas tran t_c when v(xosc.pulse)=$half_level rise=1 td=60u
meas tran t_d when v(xosc.pulse)=$half_level rise=11 td=60u
let period_step = (t_d - t_c)/10
let t_fixed = ($period_base*20e-9 - period_step*25e-9)/(20e-9 - 25e-9)
let fixed_time_pct = 100*t_fixed/$period_base
echo "fixed_time_pct = $&fixed_time_pct"
.endc
.end
