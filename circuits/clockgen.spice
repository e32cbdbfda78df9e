* Two-phase non-overlapping clock with early phases, comparator clock and DAC window
.subckt clockgen vdd vss clk rst ck win p1 p1b p1e p1eb p2 p2b p2e p2eb

* input buffer
xbin clk vss vss vdd vdd clkbuf sky130_fd_sc_hd__clkbuf_2
xinv clkbuf vss vss vdd vdd clkn sky130_fd_sc_hd__clkinv_2

* comparator clock
xck clkbuf vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_4

* phi1 side: clk high and phi2 closed
* Each NOR waits for the other side's late phase, and the early phase is tapped one delay
* ahead of the late one, so the gap between any phi1 and any phi2 output is four delays.
xn1 clkn l2 vss vss vdd vdd a1 sky130_fd_sc_hd__nor2_1
xd1a a1 vss vss vdd vdd b1 sky130_fd_sc_hd__dlygate4sd3_1
xd1b b1 vss vss vdd vdd c1 sky130_fd_sc_hd__dlygate4sd3_1
xd1c c1 vss vss vdd vdd d1 sky130_fd_sc_hd__dlygate4sd3_1
xd1d d1 vss vss vdd vdd e1 sky130_fd_sc_hd__dlygate4sd3_1
xd1e e1 vss vss vdd vdd l1 sky130_fd_sc_hd__dlygate4sd3_1

* phi2 side: clk low and phi1 closed
xn2 clkbuf l1 vss vss vdd vdd a2 sky130_fd_sc_hd__nor2_1
xd2a a2 vss vss vdd vdd b2 sky130_fd_sc_hd__dlygate4sd3_1
xd2b b2 vss vss vdd vdd c2 sky130_fd_sc_hd__dlygate4sd3_1
xd2c c2 vss vss vdd vdd d2 sky130_fd_sc_hd__dlygate4sd3_1
xd2d d2 vss vss vdd vdd e2 sky130_fd_sc_hd__dlygate4sd3_1
xd2e e2 vss vss vdd vdd l2 sky130_fd_sc_hd__dlygate4sd3_1

* phase drivers
xo1 l1 vss vss vdd vdd p1 sky130_fd_sc_hd__buf_2
xo1b l1 vss vss vdd vdd p1b sky130_fd_sc_hd__inv_2
xo1e e1 vss vss vdd vdd p1e sky130_fd_sc_hd__buf_2
xo1eb e1 vss vss vdd vdd p1eb sky130_fd_sc_hd__inv_2
xo2 l2 vss vss vdd vdd p2 sky130_fd_sc_hd__buf_2
xo2b l2 vss vss vdd vdd p2b sky130_fd_sc_hd__inv_2
xo2e e2 vss vss vdd vdd p2e sky130_fd_sc_hd__buf_2
xo2eb e2 vss vss vdd vdd p2eb sky130_fd_sc_hd__inv_2

* DAC window
* The window opens ten delay cells after the rising edge, once the comparators have
* decided, and closes on the falling edge itself, so it tracks the corner only at its start.
* Six cells left the comparators at ss, -40 C only 40 ps ahead of the window.
xw1 clkbuf vss vss vdd vdd w1 sky130_fd_sc_hd__dlygate4sd3_1
xw2 w1 vss vss vdd vdd w2 sky130_fd_sc_hd__dlygate4sd3_1
xw3 w2 vss vss vdd vdd w3 sky130_fd_sc_hd__dlygate4sd3_1
xw4 w3 vss vss vdd vdd w4 sky130_fd_sc_hd__dlygate4sd3_1
xw5 w4 vss vss vdd vdd w5 sky130_fd_sc_hd__dlygate4sd3_1
xw6 w5 vss vss vdd vdd w6 sky130_fd_sc_hd__dlygate4sd3_1
xw7 w6 vss vss vdd vdd w7 sky130_fd_sc_hd__dlygate4sd3_1
xw8 w7 vss vss vdd vdd w8 sky130_fd_sc_hd__dlygate4sd3_1
xw9 w8 vss vss vdd vdd w9 sky130_fd_sc_hd__dlygate4sd3_1
xw10 w9 vss vss vdd vdd w10 sky130_fd_sc_hd__dlygate4sd3_1
xwin rst clkbuf w10 vss vss vdd vdd win sky130_fd_sc_hd__and3b_2

* estimated wire loads
cw1 clkbuf vss 4f
cw2 clkn vss 3f
cw3 a1 vss 2f
cw4 b1 vss 2f
cw5 c1 vss 2f
cw6 e1 vss 3f
cw7 l1 vss 4f
cw8 a2 vss 2f
cw9 b2 vss 2f
cw10 c2 vss 2f
cw11 e2 vss 3f
cw12 l2 vss 4f
cw13 w1 vss 2f
cw14 w2 vss 2f
cw15 w3 vss 2f
cw16 w4 vss 2f
cw19 w5 vss 2f
cw20 w6 vss 2f
cw21 w7 vss 2f
cw22 w8 vss 2f
cw23 w9 vss 2f
cw24 w10 vss 2f
cw17 d1 vss 2f
cw18 d2 vss 2f
.ends clockgen
