* First integrator: two-stage Miller op-amp with Cint, CMFB and differential reset
.subckt int1 vdd vss ib vcm vgp vgn op on y1p y1n rst

* bias
xnb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 5 uA unit
xnb2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnm1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnm2 pb ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 10 uA unit

* first stage, 40 uA tail
* The vgn half drives y1p, so Cint from vgp to y1p is negative feedback.
xpt1 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpt2 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpt3 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpt4 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xia1 o1n vgp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gm near 0.27 mS for 80 MHz GBW, well on the tail for headroom at ss
xia2 o1n vgp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xib1 o1p vgn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xib2 o1p vgn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* loads: half fixed, half under CMFB control
xlp1 o1p ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp2 o1p ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln1 o1n ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln2 o1n ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcp1 o1p cmx vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcp2 o1p cmx vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcn1 o1n cmx vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcn2 o1n cmx vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, 60 uA a side
xm2p op o1p vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1 mS puts the second pole past 150 MHz
xm2n on o1n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqp1 op pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 6 units, 60 uA
xqp2 op pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqp3 op pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqp4 op pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqp5 op pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqp6 op pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqn1 on pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqn2 on pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqn3 on pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqn4 on pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqn5 on pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xqn6 on pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Miller compensation with nulling resistor
xrzp o1p zp vss sky130_fd_pr__res_high_po_0p35 l=2  $ about 1/gm2, moves the zero into the left half plane
xrzn o1n zn vss sky130_fd_pr__res_high_po_0p35 l=2
xccp zp op sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ about 0.4 pF
xccn zn on sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* The output stage (op, on) and the y1 side (Cint, reset, CMFB sense) are separate pins,
* joined in the parent. The int1_loop bench breaks both loops between them.

* integrating capacitors, 1 pF a side, each in two units drawn as a common centroid (P N N P)
xcip1 vgp y1p sky130_fd_pr__cap_mim_m3_1 w=15.56 l=15.56
xcip2 vgp y1p sky130_fd_pr__cap_mim_m3_1 w=15.56 l=15.56
xcin1 vgn y1n sky130_fd_pr__cap_mim_m3_1 w=15.56 l=15.56
xcin2 vgn y1n sky130_fd_pr__cap_mim_m3_1 w=15.56 l=15.56

* differential reset
xrg vgp rst vgn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold, conducts up to 0.8 V at ss
xry y1p rst y1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB, two sensing pairs on y1
xpcm cmt pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 10 uA
xsa1 cmx y1p cmt cmt sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 18 uS, so the CM loop crosses well below the cmx pole
xsa2 cmy vcm cmt cmt sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1 cmx y1n cmt cmt sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb2 cmy vcm cmt cmt sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdx cmx cmx vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirrors 1:2 into the CMFB loads
xdy cmy cmy vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends int1
