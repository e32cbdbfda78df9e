* Bridge drive: column regulator and replica return
.subckt bridge_drive vdd vss ib top bot

* NMOS bias from ib
* The ib pin is the cascode gate. The 15 kOhm drops 0.15 V to the mirror
* gate (bn), which leaves xmn0a/b about 0.25 V of drain-source voltage, the same
* as the fold sinks below. The pin sits at 0.87 to 0.97 V over corners.
xrc ib bn vss sky130_fd_pr__res_high_po w=1.41 l=63.8
xmnc0 bn ib nx vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirrors are built from one 2/2 unit, 5 uA each, for ratios that hold at the corners
xmn0a nx bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn0b nx bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS bias, 5 uA, with 0.2 V across the 40 kOhm for the cascode gate (pw)
xmn1 n1 bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc1 pw ib n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp pg pw vss sky130_fd_pr__res_high_po w=1.41 l=172
xmpa0 py pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc0 pg pw py vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom reference, 10 uA into 25 kOhm poly gives 0.25 V
* The regulator holds the column bottom here, so the drop across the bridge
* is this voltage times 1/0.625 whatever the chain corner or switch resistance.
xmpa1a y1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa1b y1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc1a vref pw y1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc1b vref pw y1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref vref vss vss sky130_fd_pr__res_high_po w=1.41 l=107.2

* error amplifier: folded cascode, low-threshold PMOS pair
* Weak inversion pair for low gate-source voltage at a 0.25 V input.
xmpa2 y2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc2 tail pw y2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1 f1 bot tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2 f2 vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmf1 f1 bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf2 f2 bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk1 d1 ib f1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmk2 gate ib f2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 gate d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device, 110 to 300 uA over corners
xmpass top gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7

* Miller compensation, gate to top: 0.25 pF puts the crossing near 6 MHz
xcc gate top sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* replica return: five eighths of a chain (li1, mcon, via)
* Drawn as eight strings of five chains in parallel and lumped here.
rrl bot r1 sky130_fd_pr__res_generic_l1 w=0.17 l=6.625
rrc r1 r2 mrcl1 scale=43.75
rrv r2 vss mrcvia scale=90

* estimated wire loads
cwbn bn vss 10f
cwnx nx vss 2f
cwn1 n1 vss 2f
cwpg pg vss 10f
cwpw pw vss 10f
cwpy py vss 2f
cwy1 y1 vss 2f
cwy2 y2 vss 2f
cwvref vref vss 10f
cwtail tail vss 5f
cwf1 f1 vss 5f
cwf2 f2 vss 5f
cwd1 d1 vss 5f
cwgate gate vss 10f
cwr1 r1 vss 5f
cwr2 r2 vss 5f
.ends bridge_drive
