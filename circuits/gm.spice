* Telescopic Gm cell with low-threshold PMOS input pair and two-pair CMFB
.subckt gm vdd vss ib vcmg vp vn vgp vgn cmc cmg

* bias: ib terminates in its own diode
xnb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 5 uA unit, long for mirror accuracy
xnb2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnm1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ feeds the PMOS bias diode
xnm2 pb ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 10 uA unit, wide so the tail keeps 0.25 V at ss

* tail, 70 uA
xpt1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 7 units, 60 uA to the pair after the level shifter
xpt2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpt3 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpt4 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpt5 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpt6 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpt7 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, 8 units a side, n-well at vdd
xip1 dp vp tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58  $ 4000 um2 a side for 0.25 mV sigma, gm 0.5 mS at 30 uA
xip2 dp vp tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xip3 dp vp tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xip4 dp vp tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xip5 dp vp tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xip6 dp vp tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xip7 dp vp tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xip8 dp vp tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xin1 dn vn tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xin2 dn vn tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xin3 dn vn tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xin4 dn vn tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xin5 dn vn tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xin6 dn vn tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xin7 dn vn tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58
xin8 dn vn tail vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=4 ad=36.25 as=36.25 pd=250.58 ps=250.58

* PMOS cascodes, each in its own well
xcp vgp pcas dp dp sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ near weak inversion, small vdsat at ff
xcn vgn pcas dn dn sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* cascode gate follows the tail node
xls pcas pcas tail tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ its extra overdrive is the pair's vds, about 0.2 V at ff
xlss1 pcas ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA taken from the tail node
xlss2 pcas ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS cascodes and sinks
xncp vgp ncas sp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ low vdsat, two devices fit under 0.55 V
xncn vgn ncas sn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp1 sp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 25 uA fixed part, 480 um2 a side keeps its offset near 0.13 mV
xsp2 sp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsp3 sp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsp4 sp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsp5 sp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsn1 sn ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsn2 sn ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsn3 sn ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsn4 sn ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsn5 sn ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcsp sp cmg vss vss sky130_fd_pr__nfet_01v8 w=34 l=3 ad=9.86 as=9.86 pd=68.58 ps=68.58  $ 5.3 uA, 17/16 of the diode to cover the fixed sinks' lower vds
xcsn sn cmg vss vss sky130_fd_pr__nfet_01v8 w=34 l=3 ad=9.86 as=9.86 pd=68.58 ps=68.58  $ same area as 17/6 for the offset, half its length for the loop
* NMOS cascode gate
xpcb ncas pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 5 uA
xncb ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=6 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ weak diode puts the sinks' vds near 0.35 V

* CMFB, two sensing pairs on one tail
xpcm cmt pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 10 uA
xsa1 cmx vgp cmt cmt sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide, for loop gain and a small CM error
xsa2 cmc vcmg cmt cmt sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb1 cmx vgn cmt cmt sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb2 cmc vcmg cmt cmt sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdx cmx cmx vss vss sky130_fd_pr__nfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ as xdc, so both sensing pairs see one drain level
xdc cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 1.45x the gm of 16/6 on the same gate, puts cmc's pole near 12 MHz at cold_slow
* The CMFB diode (cmc) and the sink gates (cmg) are separate pins, joined in the parent.
* The gm_cmfb bench breaks the common-mode loop between them, which also works on the
* extracted netlist, where a via would be a plain wire.

.ends gm
