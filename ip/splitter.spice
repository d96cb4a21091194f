.subckt splitter vdd vss vref in2 sp_out io ia ib

* bias diode
xpio io io vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 1 nA

* follower a: eight units each for ma and mb, one unit copies ib
xpa da io vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bias source, matches pio
xmf x da vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; w/l 0.1, ic 0.09 at 9 nA, gate area damps the follower loop
xma1 da in2 x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, ic 0.004 at 1 nA, an eighth of 8 nA
xma2 da in2 x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, ic 0.004 at 1 nA, an eighth of 8 nA
xma3 da in2 x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, ic 0.004 at 1 nA, an eighth of 8 nA
xma4 da in2 x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, ic 0.004 at 1 nA, an eighth of 8 nA
xma5 da in2 x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, ic 0.004 at 1 nA, an eighth of 8 nA
xma6 da in2 x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, ic 0.004 at 1 nA, an eighth of 8 nA
xma7 da in2 x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, ic 0.004 at 1 nA, an eighth of 8 nA
xma8 da in2 x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, ic 0.004 at 1 nA, an eighth of 8 nA
xmb1 dm vref x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmb2 dm vref x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmb3 dm vref x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmb4 dm vref x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmb5 dm vref x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmb6 dm vref x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmb7 dm vref x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmb8 dm vref x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xka ia vref x vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; k copy of ib for ga

* unity cascode mirror, gate taken from the cascode drain
xpm sm dm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ic 0.05 at 9 nA
xpmc dm pcs sm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; w/l 8, holds sm 3 ut below vdd at 9 nA
xpo so dm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches pm
xpoc sp_out pcs so vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches pmc

* cascode gate: 1 nA from a replica of the vref stack into a starved diode
xpcs pcs pcs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; w/l 0.021, 48 nA per square at 1 nA
xnrt pcs vref rs vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; replica of the vref diode, 1 nA
xnrb rs vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica of the vref foot

* pcs start-up clamp
* At power-up the replica pulls pcs down with 1 nA only, and mb holds dm near vss in the meantime.
* xpck drags pcs to one threshold above dm until the mirror conducts, and is off (vsg < 0) once dm is up.
xpck vss dm pcs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; short, only a clamp

* follower b: md sinks ia from sp_out, one unit copies it
xpc dc io vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches pio
xmg y dc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=6 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; matches mf
xmc1 dc vref y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmc2 dc vref y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmc3 dc vref y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmc4 dc vref y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmc5 dc vref y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmc6 dc vref y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmc7 dc vref y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmc8 dc vref y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmd1 dd in2 y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmd2 dd in2 y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmd3 dd in2 y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmd4 dd in2 y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmd5 dd in2 y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmd6 dd in2 y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmd7 dd in2 y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmd8 dd in2 y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xmj sp_out in2 dd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt cascode on its own gate, holds dd below in2 as dk
xkb dk in2 y vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; k copy of ia for gb
xkj ib in2 dk vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; an eighth of mj, so dk sits at dd

* loop compensation: lowers the crossover below the follower poles at -8 nA
xcc in2 vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; 0.65 pF, since 40 fF of wiring on da and x slows the follower poles
.ends splitter
