.subckt steer vdd vss ibias outp outn vc steer

* nmos cascode bias, outn sits one xnb drop above vss
xna ibias ibias n_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; replica of the nmos cascode at 1 nA
xnb n_mid n_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 nA diode, about 0.36 V

* pmos cascode bias, outp sits one lvt drop below vdd
xns bias_p n_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 nA copy of xnb
xpl p_mid p_mid bias_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; level shift, about 0.4 V with body effect
xpa p_mid p_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica of the pmos cascode at 1 nA

* The switched cascode gates share charge with these nodes at every steer
* edge; the hold caps keep the step near 50 mV so the on cascode stays in saturation.
xchn ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; hold for the nmos gate bias
xchp bias_p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; hold for the pmos gate bias

* dump node holder, class ab follower at about the ramp's mean
xph hold_n p_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1 nA copy of xpa
xnd hold_n hold_n reference vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit of the follower pair
xpd hold_p hold_p reference reference sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide, low vsg sets the reference
xnx hold_p hold_p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide lvt diode, bottom of the stack
xnf vdd hold_n dump vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sources into dump, matches xnd
xpf vss hold_p dump dump sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; sinks from dump, matches xpd

* steer buffers
xi1p steer_b steer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xi1n steer_b steer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xi2p steer_d steer_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xi2n steer_d steer_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* pmos pair, sourced current from outp
xppv vc gate_pv outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode to vc, minimum width for the least drain junction
xppd dump gate_pd outp outp sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode to dump, matches xppv
xgpv1 gate_pv steer_d bias_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pass, l 0.5 for low leakage
xgpv2 gate_pv steer_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off pull-up
xgpd1 gate_pd steer_b bias_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pass, l 0.5 for low leakage
xgpd2 gate_pd steer_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off pull-up

* nmos pair, sunk current into outn
xnnv vc gate_nv outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode to vc, weak inversion up to 10 nA
xnnd dump gate_nd outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode to dump, matches xnnv
xgnv1 gate_nv steer_d ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pass, l 0.5 for low leakage
xgnv2 gate_nv steer_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off pull-down
xgnd1 gate_nd steer_b ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pass, l 0.5 for low leakage
xgnd2 gate_nd steer_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off pull-down

* wire load estimate
cw_dump dump vss 2f
cw_gate_pv gate_pv vss 1f
cw_gate_pd gate_pd vss 1f
cw_gate_nv gate_nv vss 1f
cw_gate_nd gate_nd vss 1f
cw_steer_b steer_b vss 1f
cw_steer_d steer_d vss 1f
.ends steer
