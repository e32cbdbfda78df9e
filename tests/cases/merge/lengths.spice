* Two loads on the same nets, of different length
.subckt lengths vss out
xlong out out vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xshort out out vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends lengths
