Key readout: power-up of the whole analog from a supply ramp, clock held low

.param t_ramp=1u
.csparam ramp_end={t_ramp}
.tran 2n 20u 0 5n

* Supply ramp, and the host's bias (1.2 V over 120 kOhm of high_po) coming up with it
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
vhost_bg host_bg 0 pwl(0 0 {t_ramp} 1.2)
xrhost host_bg host_r 0 sky130_fd_pr__res_high_po w=1.41 l=520
vhost_sense host_r 0 0
fhost 0 ibias vhost_sense 1
rhost ibias 0 100meg

* The logic's reset state, clock held low
.include $ROOT/benches/held_reset.inc

xdut vdd 0 ibias clk ctl_sel0 ctl_sel1 ctl_sel2 ctl_sel3 ctl_sel4 ctl_sel5 ctl_sel6 ctl_sel7 ctl_sel8 ctl_sel9 ctl_sel10 ctl_sel11 ctl_sel12 ctl_sel13 ctl_sel14 ctl_sel15 ctl_rst qup qdn keyread
.include ../circuits/keyread.spice
.include ../circuits/column.spice
.include ../circuits/quantizer.spice

* KLU: the same settling time for a quarter less CPU
.option klu

.control
save v(xdut.ib_drv) v(xdut.ib_gm) v(xdut.ib_int1) v(xdut.ib_dac) v(xdut.ib_int2) v(xdut.ib_ref) v(xdut.top) v(xdut.bot) v(xdut.vp) v(xdut.vn) v(xdut.vgp) v(xdut.vgn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.vcm) v(xdut.vcmg) v(xdut.vqp) v(xdut.vqn)
run
let last = length(time) - 1
let index = vector(length(time))
let tolerance = 2m
let settle_index = 0
let late = vecmax((abs(v(xdut.ib_drv) - v(xdut.ib_drv)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.ib_gm) - v(xdut.ib_gm)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.ib_int1) - v(xdut.ib_int1)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.ib_dac) - v(xdut.ib_dac)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.ib_int2) - v(xdut.ib_int2)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.ib_ref) - v(xdut.ib_ref)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.top) - v(xdut.top)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.bot) - v(xdut.bot)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.vp) - v(xdut.vp)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.vn) - v(xdut.vn)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.vgp) - v(xdut.vgp)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.vgn) - v(xdut.vgn)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.y1p) - v(xdut.y1p)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.y1n) - v(xdut.y1n)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.y2p) - v(xdut.y2p)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.y2n) - v(xdut.y2n)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.vcm) - v(xdut.vcm)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.vcmg) - v(xdut.vcmg)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.vqp) - v(xdut.vqp)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let late = vecmax((abs(v(xdut.vqn) - v(xdut.vqn)[last]) gt tolerance) * index)
let settle_index = (late + settle_index + abs(late - settle_index)) / 2
let settle_us = (time[settle_index] - ramp_end) * 1e6
print settle_us
.endc
.end
