.subckt core vdd vss ibias in1 in2 outp outn i_osc i_dac i_cmp i_steer
xbias vdd vss ibias vref io_amp io_split i_osc i_dac i_cmp i_steer bias
xamp vdd vss vref in1 in1 io_amp ia ib outp outn amp
xsplitter vdd vss vref in2 in2 io_split ia ib splitter

* wire load estimate
cw_in1 in1 vss 5f
cw_in2 in2 vss 5f
cw_vref vref vss 5f
cw_ia ia vss 3f
cw_ib ib vss 3f
cw_io_amp io_amp vss 3f
cw_io_split io_split vss 3f
.ends core
