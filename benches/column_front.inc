* Front of one die's column: host bias, bias mirrors, references and bridge drive
.subckt column_front vdd top bot
.include host.inc
xbias vdd 0 ibias ib_drv ib_gm ib_int1 ib_dac ib_int2 ib_ref bias
xref vdd 0 ib_ref vcm vcmg vqp vqn qref
xdrive vdd 0 ib_drv top bot bridge_drive
.ends column_front

.include ../circuits/bias.spice
.include ../circuits/qref.spice
.include ../circuits/bridge_drive.spice
.include ../circuits/bridge_cell.spice
