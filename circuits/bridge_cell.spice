* Bridge cell: four li1, mcon and via chains with select switches
.subckt bridge_cell top bot outp outn sel vss d1=0 d2=0 d3=0 d4=0 dl1=0 dl2=0 dl3=0 dl4=0 dm1=0 dm2=0 dm3=0 dm4=0 dv1=0 dv2=0 dv3=0 dv4=0

* chain 1, top to vp
* Each chain is 10.6 um of 0.17 um li1 (700 Ohm), 70 mcon (650 Ohm) and
* 144 via (650 Ohm) in series. The contacts and vias are lumped into one
* element each with scale set to the count, since the kit gives them no mismatch.
* d1 to d4 scale a whole chain, which is how the benches apply an input. dl, dm
* and dv scale one chain's li1, mcon or via alone, for drawn cells whose
* elements drift apart with temperature.
r1l top c1a sky130_fd_pr__res_generic_l1 w=0.17 l=10.6 scale={(1+d1)*(1+dl1)}
r1c c1a c1b mrcl1 scale={70*(1+d1)*(1+dm1)}
r1v c1b vp mrcvia scale={144*(1+d1)*(1+dv1)}

* chain 2, vp to low
r2l vp c2a sky130_fd_pr__res_generic_l1 w=0.17 l=10.6 scale={(1+d2)*(1+dl2)}
r2c c2a c2b mrcl1 scale={70*(1+d2)*(1+dm2)}
r2v c2b low mrcvia scale={144*(1+d2)*(1+dv2)}

* chain 3, top to vn
r3l top c3a sky130_fd_pr__res_generic_l1 w=0.17 l=10.6 scale={(1+d3)*(1+dl3)}
r3c c3a c3b mrcl1 scale={70*(1+d3)*(1+dm3)}
r3v c3b vn mrcvia scale={144*(1+d3)*(1+dv3)}

* chain 4, vn to low
r4l vn c4a sky130_fd_pr__res_generic_l1 w=0.17 l=10.6 scale={(1+d4)*(1+dl4)}
r4c c4a c4b mrcl1 scale={70*(1+d4)*(1+dm4)}
r4v c4b low mrcvia scale={144*(1+d4)*(1+dv4)}

* bottom switch, in the 200 uA path: about 40 Ohm at tt
xmb low sel bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* output switches, gate current only: kept small so off cells add little leakage
xmp vp sel outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn vn sel outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw1a c1a vss 2f
cw1b c1b vss 2f
cw2a c2a vss 2f
cw2b c2b vss 2f
cw3a c3a vss 2f
cw3b c3b vss 2f
cw4a c4a vss 2f
cw4b c4b vss 2f
cwp vp vss 5f
cwn vn vss 5f
cwl low vss 5f
.ends bridge_cell
