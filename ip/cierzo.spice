* cierzo: the whole analog IP; steer and trim come from the calibration logic
.subckt cierzo vdd vss ibias iin1 iin2 steer trim5 trim4 trim3 trim2 trim1 trim0 fout
xcore vdd vss ibias iin1 iin2 outp outn vc i_dac i_cmp i_steer core
xdac vdd vss i_dac trim5 trim4 trim3 trim2 trim1 trim0 outp outn trim_dac
xsteer vdd vss i_steer outp outn vc steer steer
xosc vdd vss vc i_cmp fout osc

* wire load estimates
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_vc vc vss 3f
cw_dac i_dac vss 2f
cw_cmp i_cmp vss 2f
cw_steer i_steer vss 2f
cw_fout fout vss 5f
.ends cierzo
