* Bridge cell with whole-chain deviations only
.subckt bridge_cell top bot outp outn sel vss d1=0 d2=0 d3=0 d4=0
r1l top c1a sky130_fd_pr__res_generic_l1 w=0.17 l=10.6 scale={1+d1}
r1c c1a c1b mrcl1 scale={70*(1+d1)}
r1v c1b vp mrcvia scale={144*(1+d1)}
.ends bridge_cell
