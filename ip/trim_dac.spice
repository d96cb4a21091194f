* signed 6-bit trim dac, 0.05 nA unit, sign and magnitude, steered units
.subckt trim_dac vdd vss iref trim5 trim4 trim3 trim2 trim1 trim0 outp outn

* reference, 20 nmos units at 1 nA under their own cascodes
* unit w=1 l=6: weak inversion (gm/id 26, ic < 0.001), 6 um2 for about 4 % current matching
* while the iref node stays near 1 pF
* cascode lvt w=2 l=0.5: one per unit at the same density, so every unit drain sits at
* the diode's drain voltage and the flip and output ratios keep no drain-voltage error
xnd0 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd0 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd1 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd1 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd2 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd3 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd3 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd4 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd4 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd5 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd5 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd6 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd6 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd7 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd7 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd8 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd8 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd9 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd9 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd10 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd10 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd11 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd11 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd12 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd12 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd13 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd13 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd14 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd14 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd15 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd15 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd16 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd16 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd17 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd17 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd18 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd18 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd19 dref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncd19 iref iref dref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flip to the pmos side, 10 nmos units at 0.5 nA
xnf0 dflip iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncf0 gp iref dflip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf1 dflip iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncf1 gp iref dflip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf2 dflip iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncf2 gp iref dflip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf3 dflip iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncf3 gp iref dflip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf4 dflip iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncf4 gp iref dflip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf5 dflip iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncf5 gp iref dflip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf6 dflip iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncf6 gp iref dflip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf7 dflip iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncf7 gp iref dflip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf8 dflip iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncf8 gp iref dflip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf9 dflip iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncf9 gp iref dflip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos diode, 10 units at 0.5 nA
* unit w=1.25 l=8: weak inversion (gm/id 22), 10 um2 for about 4 % matching at a lower
* gate capacitance per area than the nmos units; the gate node rides on vdd at power-up
xpd0 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd1 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd2 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd3 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd4 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd5 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd6 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd7 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd8 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd9 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* sourcing units, 2^k per bit
xpu0_0 pb0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu1_0 pb1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu1_1 pb1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu2_0 pb2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu2_1 pb2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu2_2 pb2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu2_3 pb2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu3_0 pb3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu3_1 pb3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu3_2 pb3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu3_3 pb3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu3_4 pb3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu3_5 pb3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu3_6 pb3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu3_7 pb3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_0 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_1 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_2 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_3 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_4 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_5 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_6 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_7 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_8 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_9 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_10 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_11 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_12 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_13 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_14 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpu4_15 pb4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=8 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* sinking units and their cascodes, 2^k per bit
xnu0_0 nd0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu0_0 nb0 iref nd0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu1_0 nd1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu1_0 nb1 iref nd1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu1_1 nd1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu1_1 nb1 iref nd1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu2_0 nd2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu2_0 nb2 iref nd2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu2_1 nd2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu2_1 nb2 iref nd2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu2_2 nd2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu2_2 nb2 iref nd2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu2_3 nd2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu2_3 nb2 iref nd2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_0 nd3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu3_0 nb3 iref nd3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_1 nd3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu3_1 nb3 iref nd3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_2 nd3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu3_2 nb3 iref nd3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_3 nd3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu3_3 nb3 iref nd3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_4 nd3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu3_4 nb3 iref nd3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_5 nd3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu3_5 nb3 iref nd3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_6 nd3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu3_6 nb3 iref nd3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_7 nd3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu3_7 nb3 iref nd3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_0 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_0 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_1 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_1 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_2 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_2 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_3 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_3 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_4 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_4 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_5 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_5 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_6 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_6 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_7 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_7 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_8 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_8 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_9 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_9 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_10 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_10 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_11 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_11 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_12 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_12 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_13 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_13 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_14 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_14 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_15 nd4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncu4_15 nb4 iref nd4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering pairs, w=0.42 l=1: closed in triode with gates at the rails; outp and outn
* keep 0.3 V or more from the rails, so an open switch sits 0.3 V past cut-off and leaks
* far below a unit, and l=1 keeps drain junctions small
xps0 pb0 psel0 outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx0 pb0 pdump0 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns0 nb0 nsel0 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnx0 nb0 ndump0 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps1 pb1 psel1 outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx1 pb1 pdump1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns1 nb1 nsel1 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnx1 nb1 ndump1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps2 pb2 psel2 outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx2 pb2 pdump2 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns2 nb2 nsel2 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnx2 nb2 ndump2 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps3 pb3 psel3 outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx3 pb3 pdump3 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns3 nb3 nsel3 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnx3 nb3 ndump3 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps4 pb4 psel4 outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx4 pb4 pdump4 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns4 nb4 nsel4 outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnx4 nb4 ndump4 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch drive, w=0.42 l=0.5: static gates, longer than minimum to cut leakage
xsip signb trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsin signb trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0p psel0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb0p psel0 signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa0n psel0 trim0 ps0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb0n ps0 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi0p pdump0 psel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi0n pdump0 psel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna0p ndump0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb0p ndump0 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna0n ndump0 trim0 ns0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb0n ns0 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni0p nsel0 ndump0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni0n nsel0 ndump0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa1p psel1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1p psel1 signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa1n psel1 trim1 ps1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1n ps1 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1p pdump1 psel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi1n pdump1 psel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna1p ndump1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb1p ndump1 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna1n ndump1 trim1 ns1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb1n ns1 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni1p nsel1 ndump1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni1n nsel1 ndump1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2p psel2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2p psel2 signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2n psel2 trim2 ps2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2n ps2 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2p pdump2 psel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi2n pdump2 psel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna2p ndump2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb2p ndump2 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna2n ndump2 trim2 ns2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb2n ns2 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni2p nsel2 ndump2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni2n nsel2 ndump2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa3p psel3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb3p psel3 signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa3n psel3 trim3 ps3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb3n ps3 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi3p pdump3 psel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi3n pdump3 psel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna3p ndump3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb3p ndump3 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna3n ndump3 trim3 ns3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb3n ns3 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni3p nsel3 ndump3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni3n nsel3 ndump3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa4p psel4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb4p psel4 signb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa4n psel4 trim4 ps4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb4n ps4 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi4p pdump4 psel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi4n pdump4 psel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna4p ndump4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb4p ndump4 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna4n ndump4 trim4 ns4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb4n ns4 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni4p nsel4 ndump4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni4n nsel4 ndump4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimate
cw_iref iref vss 5f
cw_gp gp vdd 5f
cw_dref dref vss 1f
cw_dflip dflip vss 1f
cw_outp outp vss 3f
cw_outn outn vss 3f
cw_pb0 pb0 vss 1f
cw_nb0 nb0 vss 1f
cw_pb1 pb1 vss 1f
cw_nb1 nb1 vss 1f
cw_pb2 pb2 vss 1f
cw_nb2 nb2 vss 1f
cw_pb3 pb3 vss 1f
cw_nb3 nb3 vss 1f
cw_pb4 pb4 vss 1f
cw_nb4 nb4 vss 1f

.ends trim_dac
