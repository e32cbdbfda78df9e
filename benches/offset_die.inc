* One die's readout as in the offset bench, for a run of one mismatch sample
* The servo stays on, so an op lands on the die's balance.
.subckt offset_die vdd qup qdn win

* host bias, bias block, references, bridge drive and the selected cell
* The other 15 cells of the column carry no current and add only parse time under mismatch
* (3.6 s a die against 7.0 s with the whole column).
vhost_bg host_bg 0 1.2
xrhost host_bg host_r 0 sky130_fd_pr__res_high_po w=1.41 l=520
vhost_sense host_r 0 0
fhost 0 ibias vhost_sense 1
rhost ibias 0 100meg
xbias vdd 0 ibias ib_drv ib_gm ib_int1 ib_dac ib_int2 ib_ref bias
xref vdd 0 ib_ref vcm vcmg vqp vqn qref
xdrive vdd 0 ib_drv top bot bridge_drive
vsel sel_drv 0 {vdd}
rsel sel_drv sel0 200
xcell top bot vp vn sel0 0 bridge_cell

* servo from y1 to the Gm input, int1 released
eservo vp_in vp y1n y1p 1
xgm vdd 0 ib_gm vcmg vp_in vn vgp vgn gmcm gmcm gm
xint vdd 0 ib_int1 vcm vgp vgn y1p y1n y1p y1n rst int1
vrst rst 0 0

* int2 load in phi1
cffp y1p 0 0.42p
cffn y1n 0 0.42p

* DAC with its window held open and q from the parent
xdac vdd 0 ib_dac vgp vgn qup qdn win dac
.ends offset_die

.include ../circuits/bias.spice
.include ../circuits/qref.spice
.include ../circuits/bridge_drive.spice
.include ../circuits/bridge_cell.spice
