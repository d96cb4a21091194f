cosim: one calibration of the RTL in Icarus through d_cosim against the whole circuit, with an offset injected
.include $ROOT/bench/whole.spice
.include $ROOT/bench/ramp_mean.spice
.param ioffset=0.6n release=20u

* The run starts from the operating point at the full supply, because a start from a
* supply ramp costs over an hour of CPU with the first-cut oscillator's start-up ringing.
vsup vdd 0 {vdd}
ii1 0 iin1 0
ii2 0 iin2 0

* injected offset: a cascoded source into outn, so the steer cell takes that much
* less out of vc (or the dump node); code -1 takes 0.05 nA out of vc
boffset vdd offset_foot i = {ioffset} * min(1, v(vdd) / 1.4)
roffset offset_foot vdd 1t
eoffset offset_gate 0 vdd 0 0.4
xoffset xip.outn offset_gate offset_foot vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The 10 MHz clock is made in the event-driven domain, because an analog clock puts
* two breakpoints a period into the transistor circuit and only the logic reads it.
vclk_control clk_control 0 1
aclk clk_control clk_d clock
.model clock d_osc(cntl_array=[0 2] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-9 fall_delay=1e-9)

* rst_n, 1 ns edges through 1 k into a flip-flop's input capacitance
vrst rst_drive 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rrst rst_drive rst_n 1k
crst rst_n 0 2f

* the logic
abridge_in [rst_n fout] [rst_n_d fout_d] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}
alogic [clk_d rst_n_d fout_d] [err_d done_d steer_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal"]
abridge_out [err_d done_d steer_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [err done steer_unit trim5_unit trim4_unit trim3_unit trim2_unit trim1_unit trim0_unit] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n
rerr err 0 1meg
rdone done 0 1meg

* steer and trim follow the supply. steer drives the 1 k of the fixture; each trim line
* there runs through its own 1 k from a shared 0 V node, so each is driven by the
* Norton equivalent of the bit's level behind that 1 k
bsteer steer_drive 0 v = v(steer_unit) * v(vdd)
btrim5 0 trim5 i = v(trim5_unit) * v(vdd) / 1k
btrim4 0 trim4 i = v(trim4_unit) * v(vdd) / 1k
btrim3 0 trim3 i = v(trim3_unit) * v(vdd) / 1k
btrim2 0 trim2 i = v(trim2_unit) * v(vdd) / 1k
btrim1 0 trim1 i = v(trim1_unit) * v(vdd) / 1k
btrim0 0 trim0 i = v(trim0_unit) * v(vdd) / 1k

* offset fixture as in the offset bench, on the same trim lines and with the same
* injection: core, trim DAC and steer cell into vc held at the ramp's mean
bheld_bias held_bias_foot 0 i = 1n * min(1, v(vdd) / 1.4)
rheld_bias held_bias_foot 0 1t
eheld_bias held_bias_gate 0 vdd 0 0.444
xheld_bias held_ibias held_bias_gate held_bias_foot 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cheld_bias held_ibias 0 0.5p
rheld_in1 held_in1 0 100g
cheld_in1 held_in1 0 0.5p
rheld_in2 held_in2 0 100g
cheld_in2 held_in2 0 0.5p

xheld_core vdd 0 held_ibias held_in1 held_in2 held_outp held_outn held_osc held_dac held_cmp held_steer core
xheld_dac vdd 0 held_dac trim5 trim4 trim3 trim2 trim1 trim0 held_outp held_outn trim_dac
xheld_steer vdd 0 held_steer held_outp held_outn held_vc held_steer_gate steer
rheld_steer vdd held_steer_gate 1k
cw_held_outp held_outp 0 5f
cw_held_outn held_outn 0 5f
cw_held_vc held_vc 0 3f
cw_held_dac held_dac 0 2f
cw_held_steer held_steer 0 2f

bheld_offset vdd held_offset_foot i = {ioffset} * min(1, v(vdd) / 1.4)
rheld_offset held_offset_foot vdd 1t
xheld_offset held_outn offset_gate held_offset_foot vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the oscillator's nodes held, scaled with the supply during the ramp
vheld_vc held_vc held_vc_level 0
bheld_vc held_vc_level 0 v = {vc_mean} * v(vdd) / {vdd}
bheld_osc held_osc 0 v = {vc_mean} * v(vdd) / {vdd}
bheld_cmp held_cmp 0 v = 0.4 * v(vdd) / {vdd}

.control
save v(fout) v(rst_n) v(done) v(err) v(steer) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vheld_vc)
tran 100n 1.6m
rusage trantime accept >> cost.txt
wrdata cosim.dat v(fout) v(rst_n) v(done) v(err) v(steer) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vheld_vc)
.endc
.end
