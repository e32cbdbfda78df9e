* Bias: cascoded PMOS copies of the 10 uA host reference
.subckt bias vdd vss ibias ib_drv ib_gm ib_int1 ib_dac ib_int2 ib_ref

* host reference
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 pw ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference stack
* The 20 kOhm between the mirror gate (pg) and the cascode gate (pw) drops
* 0.2 V, which sets the mirror's drain-source voltage without a second branch.
* Low-threshold devices keep pw high enough for xmn1 at ss, -40 C, 1.62 V.
xmpa0 py pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc0 pg pw py vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc pg pw vss sky130_fd_pr__res_high_po w=1.41 l=85.5

* outputs, 10 uA each
xmpa1 y1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc1 ib_drv pw y1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa2 y2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc2 ib_gm pw y2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa3 y3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc3 ib_int1 pw y3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa4 y4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc4 ib_dac pw y4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa5 y5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc5 ib_int2 pw y5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa6 y6 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc6 ib_ref pw y6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwpg pg vss 20f
cwpw pw vss 20f
cwpy py vss 2f
cwy1 y1 vss 2f
cwy2 y2 vss 2f
cwy3 y3 vss 2f
cwy4 y4 vss 2f
cwy5 y5 vss 2f
cwy6 y6 vss 2f
.ends bias
