.subckt trim_dac vdd vss iref trim5 trim4 trim3 trim2 trim1 trim0 outp outn

* Every group is one instance with m and mult equal to its weight. The kit draws one
* mismatch value per instance and scales it by 1/sqrt(mult), which for a group that
* always switches as a whole is the spread of that many separate units. A wide device
* is never used in place of m, because the kit's width effects would set the ratio.

* reference, 1 nA
xnr iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=14 mult=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the unit's length, 1.47 units each at typical (not 2, the kit's short-length vt shift)

* flip to the pmos line, 1 nA
xnf gp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=14 mult=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of xnr
xpd gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=17 mult=17 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1.15 units each, l 8 and up keeps the pmos 1/l ratio over corners

* cascode gate biases, 0.12 and 0.2 nA
xpb vcn gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2.5 pmos units, 0.12 na
xnb vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2 na per square, unit drains about 0.2 v above vss
xnc vcp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about four nmos units
xpc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2 na per square, unit drains about 0.2 v below vdd

* trim complements
xi0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, l 0.5 for low leakage at fast_hot
xi0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, l 0.5 for low leakage at fast_hot
xi1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, matches xi0p
xi1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, matches xi0n
xi2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, matches xi0p
xi2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, matches xi0n
xi3p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, matches xi0p
xi3n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, matches xi0n
xi4p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, matches xi0p
xi4n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, matches xi0n
xi5p trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, matches xi0p
xi5n trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, matches xi0n

* sinking groups of 1, 2, 4, 8 and 16 units, steered to nbus or to vdd
xnu0 nu0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 50 pa, gm/id 26, 8 um2 for 3.9 % match inside the 1 pf iref limit
xnu1 nu1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; group of 2 units, one draw scaled by mult
xnu2 nu2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; group of 4 units, one draw scaled by mult
xnu3 nu3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; group of 8 units, one draw scaled by mult
xnu4 nu4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; group of 16 units, one draw scaled by mult
xnk0 nk0 vcn nu0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode, one finger for up to four units keeps its drain swing off vcn
xnk1 nk1 vcn nu1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode, 1 finger for its group
xnk2 nk2 vcn nu2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode, 1 finger for its group
xnk3 nk3 vcn nu3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode, 2 fingers for its group
xnk4 nk4 vcn nu4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode, 4 fingers for its group
xns0 nbus trim0 nk0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, outn 0.35 v above vss keeps it past cut-off when open
xns1 nbus trim1 nk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, matches the 1-unit group
xns2 nbus trim2 nk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, matches the 1-unit group
xns3 nbus trim3 nk3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, matches the 1-unit group
xns4 nbus trim4 nk4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, matches the 1-unit group
xnx0 vdd trim0_b nk0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch
xnx1 vdd trim1_b nk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch, matches the 1-unit group
xnx2 vdd trim2_b nk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch, matches the 1-unit group
xnx3 vdd trim3_b nk3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch, matches the 1-unit group
xnx4 vdd trim4_b nk4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch, matches the 1-unit group

* sourcing groups, steered to pbus or to vss
xpu0 pu0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 50 pa, gm/id 22, 10 um2 for 4.6 % match inside 1 pf on gp
xpu1 pu1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; group of 2 units, one draw scaled by mult
xpu2 pu2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; group of 4 units, one draw scaled by mult
xpu3 pu3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; group of 8 units, one draw scaled by mult
xpu4 pu4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; group of 16 units, one draw scaled by mult
xpk0 pk0 vcp pu0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode, one finger for up to four units keeps its drain swing off vcp
xpk1 pk1 vcp pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode, 1 finger for its group
xpk2 pk2 vcp pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode, 1 finger for its group
xpk3 pk3 vcp pu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode, 2 fingers for its group
xpk4 pk4 vcp pu4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode, 4 fingers for its group
xps0 pbus trim0_b pk0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, outp 0.4 v below vdd keeps it past cut-off when open
xps1 pbus trim1_b pk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, matches the 1-unit group
xps2 pbus trim2_b pk2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, matches the 1-unit group
xps3 pbus trim3_b pk3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, matches the 1-unit group
xps4 pbus trim4_b pk4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, matches the 1-unit group
xpx0 vss trim0 pk0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch
xpx1 vss trim1 pk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch, matches the 1-unit group
xpx2 vss trim2 pk2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch, matches the 1-unit group
xpx3 vss trim3 pk3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch, matches the 1-unit group
xpx4 vss trim4 pk4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch, matches the 1-unit group

* sign, trim5 low sends pbus to outp and trim5 high nbus to outn
xsn outn trim5 nbus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
xsnx vdd trim5_b nbus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch, same type as the group dumps so the drains do not move
xsp outp trim5 pbus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
xspx vss trim5_b pbus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch, same type as the group dumps

* wire load estimate
cw_iref iref vss 20f
cw_gp gp vdd 15f
cw_vcn vcn vss 5f
cw_vcp vcp vdd 5f
cw_nbus nbus vss 5f
cw_pbus pbus vss 5f
cw_nk0 nk0 vss 0.5f
cw_nk1 nk1 vss 0.5f
cw_nk2 nk2 vss 0.5f
cw_nk3 nk3 vss 0.5f
cw_nk4 nk4 vss 0.5f
cw_pk0 pk0 vss 0.5f
cw_pk1 pk1 vss 0.5f
cw_pk2 pk2 vss 0.5f
cw_pk3 pk3 vss 0.5f
cw_pk4 pk4 vss 0.5f
.ends trim_dac
