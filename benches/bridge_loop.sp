* Bridge drive loop gain, column and Gm cell loaded, Middlebrook injection at the top
.param d1=0 d2=0 d3=0 d4=0

vdd vdd 0 {vdd}
.include host.inc

* bias and references
xbias vdd 0 ibias ib_drv ib_gm ib_int1 ib_dac ib_int2 ib_ref bias
xref vdd 0 ib_ref vcm vcmg vqp vqn qref

* drive under test
xdrv vdd 0 ib_drv top_drv bot bridge_drive

* loop break at the top pin
* vinj gives the voltage injection and iinj the current injection, run one
* at a time. vinj reads the current that returns into the drive.
vinj top top_drv dc 0 ac 0
iinj 0 top dc 0 ac 0

* column, cell 0 selected through a driver resistance
vsel sel_drv 0 {vdd}
rsel sel_drv sel0 200
xcol top bot outp outn sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 column d1={d1} d2={d2} d3={d3} d4={d4}

* Gm cell on the column outputs, with int1 and the idle DAC behind it
xgm vdd 0 ib_gm vcmg outp outn vgp vgn gm_cm gm_cm gm
xint vdd 0 ib_int1 vcm vgp vgn y1p y1n y1p y1n rst int1
xdac vdd 0 ib_dac vgp vgn 0 0 0 dac
vrst rst 0 dc 0
rdcp y1p vgp 1g
rdcn y1n vgn 1g

.include ../circuits/bias.spice
.include ../circuits/qref.spice
.include ../circuits/bridge_drive.spice
.include ../circuits/bridge_cell.spice
.include ../circuits/column.spice

.control
save top bot top_drv outp outn ib_drv vdd#branch vinj#branch
op
let top_v = v(top)
let bot_v = v(bot)
let drop_v = v(top) - v(bot)
let cm_v = (v(outp) + v(outn))/2
let idd_ua = -1e6*i(vdd)
let ib_pin_v = v(ib_drv)
print top_v bot_v drop_v cm_v idd_ua ib_pin_v
let vin0 = v(outp) - v(outn)
set vin0 = $&vin0

* voltage injection
alter @vinj[acmag] = 1
ac dec 40 100 1g
set vplot = $curplot
let tv = -v(top_drv)/v(top)
alter @vinj[acmag] = 0

* current injection
alter @iinj[acmag] = 1
ac dec 40 100 1g
let ti = i(vinj)/(1 - i(vinj))
let tv = {$vplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tdb=0 fall=1
if ugf_hz > 0
  meas ac ph_ugf find tph at=ugf_hz
  let pm_deg = 180 + ph_ugf
  let ugf_mhz = ugf_hz/1e6
  print pm_deg ugf_mhz
end
let dc_gain_db = tdb[0]
print dc_gain_db
meas ac f180 when tph=-180 fall=1
if f180 > 0
  meas ac gm_db find tdb at=f180
  let gain_margin_db = -gm_db
  print gain_margin_db
end
alter @iinj[acmag] = 0

* chain sensitivity, one chain at a time
alterparam d2 = 0.01
reset
op
let dvin_d2_mv = 1000*(v(outp) - v(outn) - $vin0)
print dvin_d2_mv
alterparam d2 = 0
alterparam d1 = 0.01
reset
op
let dvin_d1_mv = 1000*(v(outp) - v(outn) - $vin0)
print dvin_d1_mv
.endc
.end
