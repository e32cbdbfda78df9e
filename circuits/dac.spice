* DAC: two steered 8 uA cascoded sinks with a held dump node
.subckt dac vdd vss ib vgp vgn qup qdn win

* reference stack on ib
* The pin is the cascode gate. With 15 kOhm to the mirror gate (bn) and
* low-threshold cascodes, the mirror and the sinks sit near 0.32 V on their
* drains and the cascodes keep 0.2 V at a 0.55 V output (ss, -40 C included).
xrc ib bn vss sky130_fd_pr__res_high_po w=1.41 l=63.8
xmc0 bn ib nx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* five 2 uA units; long units for a 1 % match of the two sinks
xmr0 nx bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr1 nx bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2 nx bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr3 nx bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr4 nx bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink for q = +1, four units, 8 uA
xmu0 xu bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu1 xu bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu2 xu bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3 xu bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcu cu ib xu vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink for q = -1, four units, 8 uA
xmd0 xd bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1 xd bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2 xd bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3 xd bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcd cd ib xd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering, qup and win for vgn, qdn and win for vgp
* Both switches of a side stay put while its q is low, so win alone kicks
* nothing into the virtual grounds.
xnau1 nu qup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnau2 nu win vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnau3 nu qup nau vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnau4 nau win vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinu1 eu nu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinu2 eu nu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnad1 nd qdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnad2 nd win vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnad3 nd qdn nad vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnad4 nad win vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xind1 ed nd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xind2 ed nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switches, small for little charge injection: 8 uA drops about 10 mV
xsu cu eu vgn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsud cu nu dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd cd ed vgp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdd cd nd dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump holder, 2 uA replica
* xmh carries 2 uA into 275 kOhm (0.55 V). The follower xmf has eight times
* its width, so at the full 16 uA it sits at the same gate-source voltage.
xmp0 pn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc pd ib pn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb hg pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh hg hg hs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrh hs vss vss sky130_fd_pr__res_high_po w=0.35 l=274.9
xmf vdd hg dump vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.3 ps=51.5
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* estimated wire loads
cwbn bn vss 10f
cwnx nx vss 3f
cwxu xu vss 3f
cwxd xd vss 3f
cwcu cu vss 3f
cwcd cd vss 3f
cwnu nu vss 3f
cwnau nau vss 3f
cweu eu vss 3f
cwnd nd vss 3f
cwnad nad vss 3f
cwed ed vss 3f
cwpn pn vss 3f
cwpd pd vss 3f
cwhg hg vss 3f
cwhs hs vss 3f
cwdump dump vss 10f
.ends dac
