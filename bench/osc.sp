osc testbench
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param iprod=0

* supplies, 10 us ramp
vsup vdd 0 pwl(0 0 10u {vdd})
vlogic vdd_logic 0 {vdd}

* charge current, cascode output model
ich vdd vc {20n+iprod}
rch vc vdd 1T
cch vc vdd 10f

* comparator bias current
icmp vdd i_cmp 10n
rcmp i_cmp vdd 1T
ccmp i_cmp vdd 10f

xosc vdd 0 vc i_cmp fout osc

* synchroniser input as load
vclock clock_in 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclock clock_in clock 1k
xload clock fout 0 0 vdd_logic vdd_logic sync sky130_fd_sc_hd__dfxtp_1

.control
save v(vc) v(fout) i(vsup) v(vdd) v(xosc.pulse) v(xosc.set_b) v(xosc.edge) v(xosc.clear_b) v(xosc.floor) v(xosc.sense) v(xosc.trip) v(xosc.delay)
tran 2n 240u
meas tran vdd_level avg v(vdd) from=100u to=101u
let half = vdd_level/2
let low = vdd_level*0.1
let high = vdd_level*0.9
meas tran t_first when v(fout)=$&half cross=1 td=90u
meas tran t_ninth when v(fout)=$&half cross=9 td=90u
meas tran t_eleventh when v(fout)=$&half cross=11 td=90u
let period_zero = (t_ninth - t_first)/8
let period_us = period_zero*1e6
meas tran vc_bottom min v(vc) from=$&t_first to=$&t_ninth
meas tran vc_top max v(vc) from=$&t_first to=$&t_ninth
meas tran floor_avg avg v(xosc.floor) from=$&t_first to=$&t_ninth
meas tran supply avg i(vsup) from=$&t_first to=$&t_eleventh
let supply_na = -supply*1e9
meas tran reset_width trig v(xosc.pulse) val=$&half rise=1 td=$&t_first targ v(xosc.pulse) val=$&half fall=1 td=$&t_first
let reset_width_ns = reset_width*1e9
meas tran set_fall trig v(xosc.set_b) val=$&high fall=1 td=$&t_first targ v(xosc.set_b) val=$&low fall=1 td=$&t_first
meas tran set_rise trig v(xosc.set_b) val=$&low rise=1 td=$&t_first targ v(xosc.set_b) val=$&high rise=1 td=$&t_first
meas tran edge_fall trig v(xosc.edge) val=$&high fall=1 td=$&t_first targ v(xosc.edge) val=$&low fall=1 td=$&t_first
meas tran edge_rise trig v(xosc.edge) val=$&low rise=1 td=$&t_first targ v(xosc.edge) val=$&high rise=1 td=$&t_first
meas tran fout_rise trig v(fout) val=$&low rise=1 td=$&t_first targ v(fout) val=$&high rise=1 td=$&t_first
let slow_edge_ns = max(vector(set_fall, set_rise, edge_fall, edge_rise, fout_rise))*1e9
meas tran sense_fall trig v(xosc.sense) val=$&high fall=1 td=$&t_first targ v(xosc.sense) val=$&low fall=1 td=$&t_first
meas tran trip_rise trig v(xosc.trip) val=$&low rise=1 td=$&t_first targ v(xosc.trip) val=$&high rise=1 td=$&t_first
let sense_fall_ns = sense_fall*1e9
let trip_rise_ns = trip_rise*1e9

alterparam iprod=4.5n
reset
tran 2n 200u
meas tran tp_first when v(fout)=$&half cross=1 td=90u
meas tran tp_ninth when v(fout)=$&half cross=9 td=90u
let period_pos = (tp_ninth - tp_first)/8

alterparam iprod=-4.5n
reset
tran 2n 240u
meas tran tn_first when v(fout)=$&half cross=1 td=90u
meas tran tn_ninth when v(fout)=$&half cross=9 td=90u
let period_neg = (tn_ninth - tn_first)/8

let t_fixed = (period_pos*24.5 - period_neg*15.5)/9
let fixed_time_pct = 100*t_fixed/period_zero
let shift_pos_pct = 100*(period_zero/period_pos - 1)
let shift_neg_pct = 100*(period_zero/period_neg - 1)
echo "period_us = $&period_us"
echo "fixed_time_pct = $&fixed_time_pct"
echo "reset_width_ns = $&reset_width_ns"
echo "slow_edge_ns = $&slow_edge_ns"
echo "vc_bottom = $&vc_bottom"
echo "vc_top = $&vc_top"
echo "supply_na = $&supply_na"
echo "shift_pos_pct = $&shift_pos_pct"
echo "shift_neg_pct = $&shift_neg_pct"
echo "floor_v = $&floor_avg"
echo "sense_fall_ns = $&sense_fall_ns"
echo "trip_rise_ns = $&trip_rise_ns"
.endc
.end
