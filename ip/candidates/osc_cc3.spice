* relaxation oscillator, constant-charge reset
* stored nodes: vc timer good_ramp held master_a slave_a
* deciding nodes: sense trip_a trip_b timer_low timer_high ready_b ready good_b steady
.subckt osc vdd vss vc i_cmp fout

* starving bias
xbn i_cmp i_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 nA diode
xbc bias_p i_cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 6 nA into the pmos diode
xbp bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; units of l 1, 0.25 give 6 and 150 nA

* ramp, and the sink that takes a fixed charge from it while the pulse is high
xcr vc vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21 ; 0.9 pF, 0.22 V of ramp a period
xsw vc pulse sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; l 0.5 for low leakage at fast_hot
xsk sink i_cmp vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 233 nA, 4.2 times the timer's sink

* comparator: the input sits on an lvt diode, so the trip is two gate-source
* voltages up and the ramp's bottom stays clear of the steer cascodes
xcl1 sense bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 6 nA load
xcl2 sense bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit of xcl1
xcin sense vc lift vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input
xcd lift lift vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lift
xch sense trip_a hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; regeneration: 6 nA more on sense once the first schmitt turns
xchs hold i_cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 6 nA, half the load, release some 25 mV under the trip

* in reset a diode four times the input holds vc some 30 mV under the trip,
* so the first period after reset is a normal one
xvc vc vc clamp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvs clamp good_2 lift vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first schmitt: nmos side starved at 30 nA, so it trips while sense is still
* within some 0.4 V of vdd and the decision does not wait for the full swing
xap trip_a sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan1 trip_a_m sense trip_a_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan2 trip_a sense trip_a_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan3 trip_a_m trip_a vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hysteresis
xans trip_a_s i_cmp vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 30 nA

* second schmitt: pmos side starved at about 450 nA for edges under 30 ns
xbps1 trip_b_s bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 150 nA a unit
xbps2 trip_b_s bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit of xbps1
xbps3 trip_b_s bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit of xbps1
xbp1 trip_b_m trip_a trip_b_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 trip_b trip_a trip_b_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3 trip_b_m trip_b vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hysteresis
xbn1 trip_b trip_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pulse width: the timer is held at vdd between pulses and run down by a
* quarter copy of the sink, so the charge a pulse takes is a unit count
xct timer vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF and some 4 fF of devices and wire
xtd timer pulse timer_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtk timer_sink i_cmp vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 56 nA
xtc timer pulse timer_source vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts timer_source bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 24 nA, under the 56 nA sink, so a half-high pulse runs the timer down

* timer schmitt: the pulse ends where the unstarved nmos carries the 150 nA
* limit, some 0.6 V, so the timer's swing follows vdd - vth; the timer moves
* slowly, so a second stage at 450 nA makes the edge and its crowbar stays short
xtps exp_s bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 150 nA
xtp1 exp_m timer exp_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp2 timer_low timer exp_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp3 exp_m timer_low exp_f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hysteresis
xtp4 exp_f pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; only while the timer recovers, so no band holds the pulse's end
xtn1 timer_low timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xeps1 exp2_s bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 150 nA a unit
xeps2 exp2_s bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit of xeps1
xeps3 exp2_s bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit of xeps1
xep1 exp2_m timer_low exp2_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xep2 timer_high timer_low exp2_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xep3 exp2_m timer_high vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hysteresis
xen1 timer_high timer_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xei timer_high vss vss vdd vdd expired sky130_fd_sc_hd__inv_1

* timer ready once it is back within some 0.4 V of vdd, so every pulse
* starts from a full timer: an nmos-starved schmitt, then a pmos-starved one
* for the edge
xrdp ready_b timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn1 ready_m timer ready_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn2 ready_b timer ready_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn3 ready_m ready_b vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hysteresis
xrds ready_s i_cmp vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 30 nA
xreps1 ready_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 150 nA a unit
xreps2 ready_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit of xreps1
xreps3 ready_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit of xreps1
xrep1 ready_pm ready_b ready_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep2 ready ready_b ready_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep3 ready_pm ready vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hysteresis
xren1 ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias good: a ramp charged by the bias itself; the schmitt needs it within
* some 0.3 V of vdd, and an absent bias leaves the cell in reset
xcg good_ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, about 15 us at the settled bias
xgu good_ramp bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 6 nA up
xgd good_ramp i_cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1 nA down
xgr good_ramp ramping vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; outruns the bias's start-up surge

* supply slope, with no part from the bias, which surges a hundredfold during
* the ramp: the diode carries c dv/dt, some 60 nA on a 10 us ramp, and the
* detector it mirrors into outruns a fixed pull-up until some 5 us after the
* ramp, when the surge has fallen to a few times the settled bias; a 1 ms
* ramp gives too little to hold the cell
xcsl vdd slope sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF
xsd slope slope vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn steady slope detect vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; over a thousand times the diode
xrc detect good_2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cut once the cell runs, since the slope decays for milliseconds
xrp steady vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a fraction of a microampere, and none once steady is high
xri steady vss vss vdd vdd ramping sky130_fd_sc_hd__inv_1

xgp good_b good_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn1 good_m good_ramp good_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2 good_b good_ramp good_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn3 good_m good_b vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hysteresis
xgs good_s i_cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2.8 nA

* good_b falls on 2.8 nA, so a pmos-starved schmitt makes the edge, and once
* good is up a switch pins good_ramp to vdd, so that no kick from the running
* cell brings good_b back near its threshold
xhps good_hs bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 150 nA
xhp1 good_hm good_b good_hs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp2 good_h good_b good_hm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp3 good_hm good_h vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; hysteresis
xhn1 good_h good_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi1 good_h vss vss vdd vdd good_2 sky130_fd_sc_hd__inv_1
xgi2 good_2 vss vss vdd vdd good sky130_fd_sc_hd__inv_1
xgf good_ramp good_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pins good_ramp once good

* pulse state: set by a trip once the timer is ready, cleared when it expires
* or while the bias is not good; the keepers are starved, so no simulator step
* can move the state far without a set or a clear
xtri trip_b vss vss vdd vdd trip sky130_fd_sc_hd__inv_1
xset trip ready good vss vss vdd vdd set_b sky130_fd_sc_hd__nand3_1
xclr expired good_2 vss vss vdd vdd clear sky130_fd_sc_hd__or2_1
xps held set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; set
xpc held clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clear
xpi held vss vss vdd vdd held_b sky130_fd_sc_hd__inv_1
xpkp held held_b keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpkps keep_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 6 nA keeper
xpkn held held_b keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpkns keep_n i_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 nA keeper
xpb held_b vss vss vdd vdd pulse sky130_fd_sc_hd__inv_1
xch_held held vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 8 fF, so a keeper moves it some 1 V/us at most

* toggle phases: each phase starts only after the other has closed its gates
xk1p pulse_b pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xk1n pulse_b pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xk2a master_1 pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xk2b master_phase phase_late master_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xk2c master_phase pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xk2d master_phase phase_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xk3p master_phase_b master_phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xk3n master_phase_b master_phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xk4p master_late master_phase_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xk4n master_late master_phase_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xk5a phase_1 pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xk5b phase master_late phase_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xk5c phase pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xk5d phase master_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xk6p phase_b phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xk6n phase_b phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xk7p phase_late phase_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xk7n phase_late phase_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* toggle master; the keepers are starved so that no single simulator step
* can move a stored node far, which holds the toggle through a rejected step
xt1n toggle_d master_phase master_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xt1p toggle_d master_phase_b master_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xt2p master_b master_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xt2n master_b master_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xt3p master_c master_b source_3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xt3n master_c master_b source_3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xt3s source_3p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5 nA keeper
xt3t source_3n i_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 nA keeper
xt4n master_c master_phase_b master_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xt4p master_c master_phase master_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* toggle slave
xt5n master_b phase slave_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xt5p master_b phase_b slave_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xt6p slave_b slave_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xt6n slave_b slave_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xt7p slave_c slave_b source_7p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xt7n slave_c slave_b source_7n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xt7s source_7p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 5 nA keeper
xt7t source_7n i_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 nA keeper
xt8n slave_c phase_b slave_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
xt8p slave_c phase slave_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* the master samples its own copy of the slave, so charge sharing at the
* master gate cannot reach the slave's storage loop
xt10p toggle_d slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
xt10n toggle_d slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

xt9p fout slave_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the flip-flop input
xt9n fout slave_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the flip-flop input

* wire load estimate
cw_vc vc vss 3f
cw_sink sink vss 1f
cw_sense sense vss 1f
cw_trip_a trip_a vss 1f
cw_trip_b trip_b vss 1f
cw_trip trip vss 1f
cw_timer timer vss 1f
cw_expired expired vss 1f
cw_timer_low timer_low vss 1f
cw_timer_high timer_high vss 1f
cw_good_ramp good_ramp vss 1f
cw_good_b good_b vss 1f
cw_good good vss 2f
cw_good_2 good_2 vss 1f
cw_good_h good_h vss 1f
cw_slope slope vss 1f
cw_steady steady vss 1f
cw_detect detect vss 1f
cw_ramping ramping vss 1f
cw_clamp clamp vss 1f
cw_ready_b ready_b vss 1f
cw_ready ready vss 1f
cw_set_b set_b vss 1f
cw_clear clear vss 1f
cw_held held vss 1f
cw_held_b held_b vss 1f
cw_pulse pulse vss 2f
cw_pulse_b pulse_b vss 1f
cw_fout fout vss 2f
cw_master_phase master_phase vss 1f
cw_master_phase_b master_phase_b vss 1f
cw_master_late master_late vss 1f
cw_phase phase vss 1f
cw_phase_b phase_b vss 1f
cw_phase_late phase_late vss 1f
cw_master_a master_a vss 1f
cw_master_b master_b vss 1f
cw_master_c master_c vss 1f
cw_slave_a slave_a vss 1f
cw_slave_b slave_b vss 1f
cw_slave_c slave_c vss 1f
cw_toggle_d toggle_d vss 1f
.ends osc
