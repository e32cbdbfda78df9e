Key readout: bridge drop and chain deviation for the decide bench, with the logic held in reset

.param dev=0

* Supply, bias and held clock
vsupply vdd 0 {vdd}
iref 0 ibias 10u
rref 0 ibias 100meg
rclock clk 0 50

* The logic's reset state: cell 0 selected and the integrators in reset
rsel0 vdd ctl_sel0 1k
rsel1 ctl_sel1 0 10k
rsel2 ctl_sel2 0 10k
rsel3 ctl_sel3 0 10k
rsel4 ctl_sel4 0 10k
rsel5 ctl_sel5 0 10k
rsel6 ctl_sel6 0 10k
rsel7 ctl_sel7 0 10k
rsel8 ctl_sel8 0 10k
rsel9 ctl_sel9 0 10k
rsel10 ctl_sel10 0 10k
rsel11 ctl_sel11 0 10k
rsel12 ctl_sel12 0 10k
rsel13 ctl_sel13 0 10k
rsel14 ctl_sel14 0 10k
rsel15 ctl_sel15 0 10k
rreset vdd ctl_rst 1k
rup qup 0 100meg
rdn qdn 0 100meg

xdut vdd 0 ibias clk ctl_sel0 ctl_sel1 ctl_sel2 ctl_sel3 ctl_sel4 ctl_sel5 ctl_sel6 ctl_sel7 ctl_sel8 ctl_sel9 ctl_sel10 ctl_sel11 ctl_sel12 ctl_sel13 ctl_sel14 ctl_sel15 ctl_rst qup qdn keyread d1={-dev} d2={dev} d3={dev} d4={-dev}
.include $ROOT/circuits/keyread.spice
.include $ROOT/circuits/column.spice
.include $ROOT/circuits/quantizer.spice

.control
op
let drop_v = v(xdut.top) - v(xdut.bot)
let cm_v = (v(xdut.vp) + v(xdut.vn)) / 2
let vin_zero = v(xdut.vp) - v(xdut.vn)
print drop_v cm_v vin_zero
alterparam dev = 0.01
reset
op
let vin_unit = v(xdut.vp) - v(xdut.vn)
print vin_unit
.endc
.end
