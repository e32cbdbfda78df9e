Input offset of one mismatch sample with the mismatch of one block at a time

* Every block sits in a wrapper with a mismatch_factor of its own. The kit scales each mismatch
* term by mismatch_factor, and ngspice resolves that name through the instance hierarchy, so the
* wrapper's value reaches every device inside the block. The draws stay the same across
* alterparam and reset, so the five configurations below share one set of device deviations.
.param mm_front=1 mm_gm=1 mm_int1=1 mm_dac=1
.csparam vdd_level={vdd}
.csparam mismatch_on={MC_MM_SWITCH}

vdd vdd 0 {vdd}

* host bias, bias block, references, bridge drive and column with cell 0 selected
.subckt front_share vdd vp vn ib_gm ib_int1 ib_dac vcm vcmg mismatch_factor=1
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
xcol top bot vp vn sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 column
.ends front_share

.subckt gm_share vdd ib vcmg vp vn vgp vgn mismatch_factor=1
xgm vdd 0 ib vcmg vp vn vgp vgn gmcm gmcm gm
.ends gm_share

.subckt int1_share vdd ib vcm vgp vgn y1p y1n rst mismatch_factor=1
xint vdd 0 ib vcm vgp vgn y1p y1n y1p y1n rst int1
.ends int1_share

.subckt dac_share vdd ib vgp vgn qup qdn win mismatch_factor=1
xdac vdd 0 ib vgp vgn qup qdn win dac
.ends dac_share

xfront vdd vp vn ib_gm ib_int1 ib_dac vcm vcmg front_share mismatch_factor={mm_front}

* servo from y1 to the Gm input, so that an op lands on the balance
eservo vp_in vp y1n y1p 1
xgm vdd ib_gm vcmg vp_in vn vgp vgn gm_share mismatch_factor={mm_gm}
xint vdd ib_int1 vcm vgp vgn y1p y1n rst int1_share mismatch_factor={mm_int1}
vrst rst 0 0

* int2 load in phi1
cffp y1p 0 0.42p
cffn y1n 0 0.42p

* DAC with its window held open and q set by the states below
xdac vdd ib_dac vgp vgn qup qdn win dac_share mismatch_factor={mm_dac}
vqup qup_src 0 dc 0
rqup qup_src qup 1k
vqdn qdn_src 0 dc 0
rqdn qdn_src qdn 1k
vwin win_src 0 dc {vdd}
rwin win_src win 1k

* clock generator for the window duty, loaded as in its own bench
* Its mismatch stays as drawn in every configuration, since it moves only the duty.
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
xclocks vdd 0 clk rst ck win_clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
.include phase_loads.inc
cck ck 0 15f
cwin win_clk 0 20f

.control
option noopiter

* window duty from one clock cycle
tran 50p 40n
let half_supply = vdd_level/2
meas tran clk_rise when v(clk)=$&half_supply rise=1
meas tran window_open when v(win_clk)=$&half_supply rise=1
meas tran window_close when v(win_clk)=$&half_supply fall=1
let width = window_close - window_open
set window_width = "$&width"
setplot const
let duty = $window_width/50e-9
echo "duty = $&duty"

* Configurations: all blocks, then each block alone. Without mismatch in the run every
* configuration is the same circuit, so the first one stands for all five.
let index = 0
let balance = vector(3)
foreach block all front gm int1 dac
  if index > 0
    if mismatch_on eq 0
      echo "offset_{$block}_mv = $&offset_mv"
      let index = index + 1
      continue
    end
    let front_on = index eq 1
    let gm_on = index eq 2
    let int1_on = index eq 3
    let dac_on = index eq 4
    alterparam mm_front = $&front_on
    alterparam mm_gm = $&gm_on
    alterparam mm_int1 = $&int1_on
    alterparam mm_dac = $&dac_on
    reset
    * reset restores the netlist's options, and the ops without noopiter take twice as long
    option noopiter
  end

  * DAC dumping (state 0), at +1 (1) and at -1 (2)
  let state = 0
  while state < 3
    alter vqup dc = 0
    alter vqdn dc = 0
    if state eq 1
      alter vqup dc = $&vdd_level
    end
    if state eq 2
      alter vqdn dc = $&vdd_level
    end
    op
    let balance[state] = v(vp_in) - v(vp)
    let state = state + 1
  end

  * The DAC is on for the window's share of each cycle, and +1 and -1 come equally often at
  * the threshold.
  let offset_mv = -1e3 * (balance[0] + duty * ((balance[1] + balance[2])/2 - balance[0]))
  echo "offset_{$block}_mv = $&offset_mv"
  let index = index + 1
end
.endc

.include ../circuits/bias.spice
.include ../circuits/qref.spice
.include ../circuits/bridge_drive.spice
.include ../circuits/bridge_cell.spice
.include ../circuits/column.spice
.end
