* whole-circuit fixture: the IP as a chip sees it; decks add the supply, inputs and steer drive
.include $ROOT/ip/core.spice
.include $ROOT/ip/cierzo.spice

* bias input: 1 nA sink under an nmos cascode, pin capacitance of the source;
* the reference comes up with the supply, as a chip's own would
bib ib_foot 0 i = 1n * min(1, v(vdd) / 1.4)
rib ib_foot 0 1t
eibc ib_gate 0 vdd 0 0.444
xibc ibias ib_gate ib_foot 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cib ibias 0 0.5p

* signal source impedance: 100 G || 0.5 p
ri1 iin1 0 100g
ci1 iin1 0 0.5p
ri2 iin2 0 100g
ci2 iin2 0 0.5p

* steer and trim through 1 k
rsteer steer_drive steer 1k
vtrim trim_drive 0 0
rtrim5 trim_drive trim5 1k
rtrim4 trim_drive trim4 1k
rtrim3 trim_drive trim3 1k
rtrim2 trim_drive trim2 1k
rtrim1 trim_drive trim1 1k
rtrim0 trim_drive trim0 1k

xip vdd 0 ibias iin1 iin2 steer trim5 trim4 trim3 trim2 trim1 trim0 fout cierzo
xload fout 0 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
