* Two matched input units and a load, each unit drawn as two fingers
.subckt pair vdd vss in out tail
xa1 out in tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1
xa2 out in tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1
xload out out vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pair
