.subckt amp vdd vss vref in1 go_out io ia ib outp outn

.subckt amp_sinh vdd vss vp vn pbias cas src snk

* follower a: ma carries the bias, mb the vn branch
xma da vp x vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; w/l 1, ic 0.009 at 8 nA, 4 um2 of gate on the input
xmf x da vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; w/l 0.3, ic 0.03 at 9 nA, a small gate on da keeps the follower ahead of the input loop with 20 fF of wiring there
xpa da pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; bias source, unit of the diode
xmb db vn x vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches ma
xmk dm cas db vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt cascode gated from vref, off the inputs; w/l 16 keeps md 3 ut into saturation at 8 nA
xpm dm dm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ic 0.06 at 8 nA, small gate keeps the mirror pole fast
xpo src dm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches pm

* follower b: mc carries the bias, md the vp branch
xmc dc vn y vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches ma
xmg y dc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; matches mf
xpc dc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches pa
xmd dd vp y vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches ma
xmj snk cas dd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches mk
.ends amp_sinh

* bias diodes
xpio io io vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 1 nA
xpia ia ia vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 pA to 1 nA
xpib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 pA to 1 nA

* go closes on in1 in the core; ga and gb share its inputs, gb swapped
xgo vdd vss in1 vref io vref go_out go_out amp_sinh
xga vdd vss in1 vref ia vref outp outn amp_sinh
xgb vdd vss vref in1 ib vref outp outn amp_sinh
.ends amp
