* Common-mode and threshold references from a poly resistor string on the 10 uA bias
.subckt qref vdd vss ib vcm vcmg vqp vqn

* string, 2 kOhm per 20 mV at 10 uA
xrin ib vcmg vss sky130_fd_pr__res_high_po w=1 l=2.5
xrtop vcmg vqp vss sky130_fd_pr__res_high_po w=1 l=8.05
xrqp vqp vcm vss sky130_fd_pr__res_high_po w=1 l=5
xrqn vcm vqn vss sky130_fd_pr__res_high_po w=1 l=5
xrb1 vqn nb1 vss sky130_fd_pr__res_high_po w=1 l=35.8
xrb2 nb1 nb2 vss sky130_fd_pr__res_high_po w=1 l=35.8
xrb3 nb2 nb3 vss sky130_fd_pr__res_high_po w=1 l=35.8
xrb4 nb3 vss vss sky130_fd_pr__res_high_po w=1 l=35.8

* decoupling
* vqp and vqn get about the capacitance that int2 presents on y2 (Ci in series with the
* virtual-ground capacitance), so that the comparators' kickback moves the threshold and the
* signal by the same fraction.
xcqp vqp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcqn vqn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccg vcmg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated wire loads
cw1 nb1 vss 2f
cw2 nb2 vss 2f
cw3 nb3 vss 2f
.ends qref
