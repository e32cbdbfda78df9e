* PMOS-input StrongARM comparator with a threshold pair and an SR latch
.subckt strongarm vdd vss clk inp inn refp refn q qb

* clock driver
xck clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2

* tail, on while clk is high
mt tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* signal and threshold pairs
* Equal sizes give the threshold pair the same gm as the signal pair at 0.5 V, so the
* trip point is refp - refn without trimming.
mi1 xa inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
mi2 xb inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
mr1 xb refp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
mr2 xa refn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kickback cancellation
* Each input gate sees a dummy of 0.7 times its size (the saturated share of the channel)
* whose channel, tied to clkb, vanishes as the input device's channel forms. That channel
* charge depends on the gate voltage, and without the dummies y2 and the references were
* kicked by different amounts, which moved the threshold by a few mV.
mdi1 clkb inp clkb vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
mdi2 clkb inn clkb vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
mdr1 clkb refp clkb vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
mdr2 clkb refn clkb vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38

* regenerative pair
mpa outa outb xa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mpb outb outa xb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mna outa outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mnb outb outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to ground while clk is low
mra outa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mrb outb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mrxa xa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mrxb xb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverters and SR latch, set by outb
* The inverters give both latch outputs the same load whatever q holds. With the NOR latch
* wired straight to outa and outb, the state-dependent input capacitance decided 1 mV cases
* at ff in favour of the previous q.
xia outa vss vss vdd vdd sa sky130_fd_sc_hd__inv_1
xib outb vss vss vdd vdd sb sky130_fd_sc_hd__inv_1
xsa sb qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
xsb sa q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1

* estimated wire loads
cw1 clkb vss 3f
cw2 tail vss 2f
cw3 xa vss 1f
cw4 xb vss 1f
cw5 outa vss 2f
cw6 outb vss 2f
cw7 sa vss 1f
cw8 sb vss 1f
.ends strongarm
