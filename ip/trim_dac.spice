.subckt trim_dac vdd vss iref trim5 trim4 trim3 trim2 trim1 trim0 outp outn

* trim1 and trim0 switch binary groups of 2 and 1 units, and trim4 to trim2 switch
* seven groups of 4 units in thermometer order, so no code step moves more than 7
* units. Every group is one instance with m and mult equal to its weight, because the
* kit draws one mismatch value per instance and scales it by 1/sqrt(mult). A wide
* device is never used in place of m, because the kit's width effects would set the
* ratio.

* reference, 1 nA
xnr iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=7 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.8 units a finger on 7 um2, l 1 holds the ratio to the unit within 4 % over corners

* flip to the pmos line, 1.65 nA
xnf nf iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=11 mult=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 11/7 of xnr, gp needs 1.65 na of gm for its 1.2 pf
xnfk gp iref nf vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; native cascode from iref, nf stays near 0.45 v at every corner and sees no vcn kick
xpd gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=22 mult=22 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.5 units each, l 8 is the shortest that keeps the pmos ratio over corners

* cascode gate biases, 0.15 and 0.065 nA
xpb vcn gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two xpd fingers, vcn must recover from the cascode kicks at slow_cold
xnb vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit drains 0.12 to 0.17 v above vss
xcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 ; about 60 ff, halves the cascode kick on vcn and keeps the line under 0.15 pf at 0.15 na
xnc vcp iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a third of an xnr finger
xpc vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unit drains 0.15 to 0.2 v below vdd

* trim complements
xi0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static logic, l 0.5 for low leakage at fast_hot
xi0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5p trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5n trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* thermometer lines, th4 is trim4 itself
* th2 = trim4 | trim3
xg2pa g2p trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2pb th2_b trim3 g2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2na th2_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2nb th2_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2p th2 th2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2n th2 th2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* th6 = trim4 & trim3
xg6pa th6_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg6pb th6_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg6na th6_b trim4 g6n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg6nb g6n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh6p th6 th6_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh6n th6 th6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* th1 = th2 | trim2
xg1pa g1p th2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1pb th1_b trim2 g1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1na th1_b th2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1nb th1_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1p th1 th1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1n th1 th1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* th7 = th6 & trim2
xg7pa th7_b th6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg7pb th7_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg7na th7_b th6 g7n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg7nb g7n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh7p th7 th7_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh7n th7 th7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* th3 = trim4 | (trim3 & trim2)
xg3pa g3p trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3pb g3p trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3pc th3_b trim4 g3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3na th3_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3nb th3_b trim3 g3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3nc g3n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3p th3 th3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3n th3 th3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* th5 = trim4 & (trim3 | trim2)
xg5pa th5_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg5pb g5p trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg5pc th5_b trim2 g5p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg5na th5_b trim4 g5n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg5nb g5n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg5nc g5n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh5p th5 th5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh5n th5 th5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sinking groups, steered to nbus or to vdd
xnu0 nu0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 50 pa, gm/id 26, 10.4 um2 for 3.2 % match, the most that iref carries at 35 us
xnu1 nu1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt1 nt1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt2 nt2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt3 nt3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt4 nt4 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt5 nt5 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt6 nt6 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt7 nt7 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=10.4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnk0 nk0 vcn nu0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode, one finger for up to four units keeps its drain swing off vcn
xnk1 nk1 vcn nu1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq1 nq1 vcn nt1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq2 nq2 vcn nt2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq3 nq3 vcn nt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq4 nq4 vcn nt4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq5 nq5 vcn nt5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq6 nq6 vcn nt6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq7 nq7 vcn nt7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns0 nbus trim0 nk0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, outn 0.35 v above vss keeps it past cut-off when open
xns1 nbus trim1 nk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw1 nbus th1 nq1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw2 nbus th2 nq2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw3 nbus th3 nq3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw4 nbus trim4 nq4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw5 nbus th5 nq5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw6 nbus th6 nq6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnw7 nbus th7 nq7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnx0 vdd trim0_b nk0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch
xnx1 vdd trim1_b nk1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xny1 vdd th1_b nq1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xny2 vdd th2_b nq2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xny3 vdd th3_b nq3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xny4 vdd trim4_b nq4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xny5 vdd th5_b nq5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xny6 vdd th6_b nq6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xny7 vdd th7_b nq7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sourcing groups, steered to pbus or to vss
xpu0 pu0 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 50 pa, gm/id 21, 12 um2 for about 3.6 % match inside 1.2 pf on gp
xpu1 pu1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt1 pt1 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt2 pt2 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt3 pt3 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt4 pt4 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt5 pt5 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt6 pt6 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt7 pt7 gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk0 pk0 vcp pu0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascode, one finger for up to four units keeps its drain swing off vcp
xpk1 pk1 vcp pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq1 pq1 vcp pt1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq2 pq2 vcp pt2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq3 pq3 vcp pt3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq4 pq4 vcp pt4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq5 pq5 vcp pt5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq6 pq6 vcp pt6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq7 pq7 vcp pt7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps0 pbus trim0_b pk0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, outp 0.4 v below vdd keeps it past cut-off when open
xps1 pbus trim1_b pk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw1 pbus th1_b pq1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw2 pbus th2_b pq2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw3 pbus th3_b pq3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw4 pbus trim4_b pq4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw5 pbus th5_b pq5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw6 pbus th6_b pq6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpw7 pbus th7_b pq7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx0 vss trim0 pk0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch
xpx1 vss trim1 pk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpy1 vss th1 pq1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpy2 vss th2 pq2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpy3 vss th3 pq3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpy4 vss trim4 pq4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpy5 vss th5 pq5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpy6 vss th6 pq6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpy7 vss th7 pq7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sign, trim5 low sends pbus to outp and trim5 high nbus to outn
xsn outn trim5 nbus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsnx vdd trim5_b nbus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch, same type as the group dumps so the drains do not move
xsp outp trim5 pbus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xspx vss trim5_b pbus vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump switch, same type as the group dumps

* wire load estimate
cw_iref iref vss 25f
cw_gp gp vdd 25f
cw_vcn vcn vss 5f
cw_nf nf vss 0.5f
cw_vcp vcp vdd 5f
cw_nbus nbus vss 7f
cw_pbus pbus vss 7f
cw_nk0 nk0 vss 0.5f
cw_nk1 nk1 vss 0.5f
cw_nq1 nq1 vss 0.5f
cw_nq2 nq2 vss 0.5f
cw_nq3 nq3 vss 0.5f
cw_nq4 nq4 vss 0.5f
cw_nq5 nq5 vss 0.5f
cw_nq6 nq6 vss 0.5f
cw_nq7 nq7 vss 0.5f
cw_pk0 pk0 vss 0.5f
cw_pk1 pk1 vss 0.5f
cw_pq1 pq1 vss 0.5f
cw_pq2 pq2 vss 0.5f
cw_pq3 pq3 vss 0.5f
cw_pq4 pq4 vss 0.5f
cw_pq5 pq5 vss 0.5f
cw_pq6 pq6 vss 0.5f
cw_pq7 pq7 vss 0.5f
cw_th1 th1 vss 2f
cw_th2 th2 vss 2f
cw_th3 th3 vss 2f
cw_th5 th5 vss 2f
cw_th6 th6 vss 2f
cw_th7 th7 vss 2f
cw_th1_b th1_b vss 2f
cw_th2_b th2_b vss 2f
cw_th3_b th3_b vss 2f
cw_th5_b th5_b vss 2f
cw_th6_b th6_b vss 2f
cw_th7_b th7_b vss 2f
.ends trim_dac
