* Key readout analog top, with the kit buffers that carry the logic's outputs
.subckt keyread vdd vss ibias clk ctl_sel0 ctl_sel1 ctl_sel2 ctl_sel3 ctl_sel4 ctl_sel5 ctl_sel6 ctl_sel7 ctl_sel8 ctl_sel9 ctl_sel10 ctl_sel11 ctl_sel12 ctl_sel13 ctl_sel14 ctl_sel15 ctl_rst qup qdn d1=0 d2=0 d3=0 d4=0 e1=0 e2=0 e3=0 e4=0

* Logic drivers
xselbuf0 ctl_sel0 vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
xselbuf1 ctl_sel1 vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
xselbuf2 ctl_sel2 vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_2
xselbuf3 ctl_sel3 vss vss vdd vdd sel3 sky130_fd_sc_hd__buf_2
xselbuf4 ctl_sel4 vss vss vdd vdd sel4 sky130_fd_sc_hd__buf_2
xselbuf5 ctl_sel5 vss vss vdd vdd sel5 sky130_fd_sc_hd__buf_2
xselbuf6 ctl_sel6 vss vss vdd vdd sel6 sky130_fd_sc_hd__buf_2
xselbuf7 ctl_sel7 vss vss vdd vdd sel7 sky130_fd_sc_hd__buf_2
xselbuf8 ctl_sel8 vss vss vdd vdd sel8 sky130_fd_sc_hd__buf_2
xselbuf9 ctl_sel9 vss vss vdd vdd sel9 sky130_fd_sc_hd__buf_2
xselbuf10 ctl_sel10 vss vss vdd vdd sel10 sky130_fd_sc_hd__buf_2
xselbuf11 ctl_sel11 vss vss vdd vdd sel11 sky130_fd_sc_hd__buf_2
xselbuf12 ctl_sel12 vss vss vdd vdd sel12 sky130_fd_sc_hd__buf_2
xselbuf13 ctl_sel13 vss vss vdd vdd sel13 sky130_fd_sc_hd__buf_2
xselbuf14 ctl_sel14 vss vss vdd vdd sel14 sky130_fd_sc_hd__buf_2
xselbuf15 ctl_sel15 vss vss vdd vdd sel15 sky130_fd_sc_hd__buf_2
xrstbuf ctl_rst vss vss vdd vdd int_rst sky130_fd_sc_hd__buf_4

* Bias, references and bridge
xbias vdd vss ibias ib_drv ib_gm ib_int1 ib_dac ib_int2 ib_ref bias
xref vdd vss ib_ref vcm vcmg vqp vqn qref
xdrive vdd vss ib_drv top bot bridge_drive
xcolumn top bot vp vn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vss column d1={d1} d2={d2} d3={d3} d4={d4} e1={e1} e2={e2} e3={e3} e4={e4}

* Loop
xgm vdd vss ib_gm vcmg vp vn vgp vgn gm_cm gm_cm gm
xint1 vdd vss ib_int1 vcm vgp vgn y1p y1n y1p y1n int_rst int1
xdac vdd vss ib_dac vgp vgn qup qdn win dac
xclocks vdd vss clk int_rst ck win p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
xint2 vdd vss ib_int2 vcm y1p y1n y2p y2n p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst int2
xquant vdd vss ck y2p y2n vqp vqn qup qdn quantizer
.ends keyread
