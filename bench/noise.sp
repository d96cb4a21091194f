noise: current noise of the 20 nA charging branch, for the difference of two counting windows
.include $ROOT/ip/bias.spice
.include $ROOT/bench/ramp_mean.spice

vsup vdd 0 {vdd}

* bias input: 1 nA sink under an nmos cascode
iib ib_foot 0 dc 1n ac 1
rib ib_foot 0 1t
vibc ib_gate 0 0.8
xibc ibias ib_gate ib_foot 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cib ibias 0 0.5p

xbias vdd 0 ibias vref io_amp io_split i_osc i_dac i_cmp i_steer bias

* receivers: the ramp held at its mean, nmos diodes elsewhere
vvc i_osc_sense 0 {vc_mean}
vosc i_osc i_osc_sense 0
xrcmp i_cmp i_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdac i_dac i_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsteer i_steer i_steer 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xramp io_amp io_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsplit io_split io_split vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* noise current of the charging branch as a voltage across 1 ohm
hsense inoise 0 vosc 1

.control
op
let i_osc_na = i(vosc) * 1e9
echo "i_osc_na = $&i_osc_na"
noise v(inoise) iib dec 20 0.01 10meg
setplot noise1
wrdata i_osc_noise.dat onoise_spectrum
.endc
.end
