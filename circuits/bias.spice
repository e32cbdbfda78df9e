* Bias: cascoded PMOS copies of the 10 uA host reference, and a PTAT core for the Gm cell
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

* outputs, 10 uA each except ib_gm and ib_dac
xmpa1 y1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc1 ib_drv pw y1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc2 ib_gm pw y2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa3 y3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc3 ib_int1 pw y3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa4 y4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.17 l=2 ad=1.21 as=1.21 pd=8.92 ps=8.92  $ 4 % above the unit, for the Gm's higher gm at tt
xmpc4 ib_dac pw y4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa5 y5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc5 ib_int2 pw y5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa6 y6 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc6 ib_ref pw y6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PTAT core for the Gm cell
* The Gm pair's gm/Id falls with temperature, so ib_gm comes from a beta multiplier whose current
* rises with it. xmk1 to xmk4 run at a sixth of xmk0's current density, and the difference of
* their gate-source voltages, which goes as n UT, falls across xrk.
* A tenth of ibias (xseed) always pulls on core_gate, so zero current is not a solution of the
* loop and the core needs no start-up branch. That tenth also makes about 40 % of ib_gm follow
* ibias, which brings the core's rise with temperature down to what the pair needs.
* The core sustains itself without the seed: a power-down must pull core_gate to vdd and
* core_mirror to vss.
xmk0 core_gate core_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ W/L of 10 at 2.6 uA, near weak inversion; 1.4 um keeps the gate small for the start
xmk1 core_mirror core_gate core_source core_source sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ four units for the 1:4, own well at the source
xmk2 core_mirror core_gate core_source core_source sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmk3 core_mirror core_gate core_source core_source sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmk4 core_mirror core_gate core_source core_source sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
* n diffusion moves 10 % with the res corner where high_po moves 14 %, so the Gm needs less
* current at ff for the same gm at hot_fast, which keeps its output floor low.
xrk vdd core_source vss sky130_fd_pr__res_generic_nd w=1 l=605  $ 73 kOhm, 1.6 uA
xnk0 core_gate core_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, so the 1:1 holds at both drain levels
xnk1 core_mirror core_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseed core_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ a tenth of xmn0's W/L, 1 uA

* core output, four units of xmk0 into ib_gm's cascode
xmk5 y2 core_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmk6 y2 core_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmk7 y2 core_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmk8 y2 core_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58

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
cwcore_gate core_gate vss 15f
cwcore_mirror core_mirror vss 5f
cwcore_source core_source vss 5f
.ends bias
