* Front end of the block benches: host bias, bias mirrors, references, bridge drive and column

.include host.inc

xbias vdd 0 ibias ib_drv ib_gm ib_int1 ib_dac ib_int2 ib_ref bias
xref vdd 0 ib_ref vcm vcmg vqp vqn qref
xdrive vdd 0 ib_drv top bot bridge_drive

* column, cell 0 selected through a logic driver's resistance, its chains set by d1 to d4
vsel sel_drv 0 {vdd}
rsel sel_drv sel0 200
xcol top bot vp vn sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 column d1={d1} d2={d2} d3={d3} d4={d4}

.include ../circuits/bias.spice
.include ../circuits/qref.spice
.include ../circuits/bridge_drive.spice
.include ../circuits/bridge_cell.spice
.include ../circuits/column.spice
