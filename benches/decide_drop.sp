Key readout: bridge drop and chain deviation for the decide bench, with the logic held in reset

.param dev=0

* Supply and bias
vsupply vdd 0 {vdd}
.include $ROOT/benches/host.inc

* The logic's reset state, clock held low
.include $ROOT/benches/held_reset.inc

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
