DAC charge per window, +1 and -1 match, common-mode charge, dump level and kick
* cycle 0 idle, 1 and 2 q = +1, 3 and 4 q = -1, 5 and 6 q = 0

vdd vdd 0 {vdd}
.param d1=0 d2=0 d3=0 d4=0
.csparam vdd_level={vdd}

* host bias, bias block, references, bridge drive and column
.include front.inc

* clock generator at this corner, one cycle from 2 ns, loaded as in its own bench
vclk clk_src 0 dc 0 pulse(0 {vdd} 2n 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
vrst rst 0 0
xclocks vdd 0 clk rst ck win_clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
.include phase_loads.inc
cck ck 0 15f
cwin win_clk 0 20f

* The DAC's window repeats the one that the clock generator gave in its first cycle, because
* a clock generator running for all ten cycles made the run eight times longer.
vwin win_drv 0 dc 0 pulse(0 {vdd} 4.32n 100p 100p 20.89n 50n)
rwin win_drv win 500

* quantizer outputs, changing 1 ns after the cycle starts
vqup qup_drv 0 dc 0 pwl(0 0 50.95n 0 51.05n {vdd} 150.95n {vdd} 151.05n 0)
rqup qup_drv qup 500
vqdn qdn_drv 0 dc 0 pwl(0 0 150.95n 0 151.05n {vdd} 250.95n {vdd} 251.05n 0)
rqdn qdn_drv qdn 500

* int1 virtual grounds at vcmg through 2 kOhm, about what int1 shows during the window edges
* The buffer keeps the DAC current out of the qref string. vshift moves both outputs for the
* output-resistance check at the end.
evcm vcm_copy 0 vcmg 0 1
vshift vcm_copy vcm_out 0
vmp vcm_out vgp_m 0
rmp vgp_m vgp 2k
vmn vcm_out vgn_m 0
rmn vgn_m vgn 2k
* int1 input pair and wire, estimated
cgp vgp 0 100f
cgn vgn 0 100f

* own supply for the DAC's current
vdd_dac vdd_dac 0 {vdd}
xdac vdd_dac 0 ib_dac vgp vgn qup qdn win dac

.control
save vcmg ib_dac vgp vgn win clk win_clk qup qdn xdac.dump xdac.sn xdac.sp xdac.xs xdac.xt vmp#branch vmn#branch vdd_dac#branch
* A 0.1 ns step limit moved the charges by 2.5 % at most (cm_charge_fc 0.102 against 0.104 fC at
* tt, 0.539 at ss both ways) from what the 20 ps print step alone gave, in 13 s instead of 33 s.
* window of this corner
tran 0.1n 30n
let half_supply = vdd_level/2
meas tran clk_rise when v(clk)=$&half_supply rise=1
meas tran window_open when v(win_clk)=$&half_supply rise=1
meas tran window_close when v(win_clk)=$&half_supply fall=1
let window_delay = window_open - clk_rise - 50p
let window_width = window_close - window_open
let window_ns = 1e9*window_width
print window_ns
alter @vclk[pulse] = [ 0 0 0 1n 1n 1n 50n ]
alter @vwin[pulse] = [ 0 $&vdd_level $&window_delay 100p 100p $&window_width 50n ]

tran 20p 350n 0 0.1n

* currents into vgp and vgn from the DAC side
let ip = -i(vmp)
let in = -i(vmn)
let idiff = ip - in
let icm = ip + in

* charge per cycle: +1 in cycle 2, -1 in cycle 4
* +1 moves charge from vgn to vgp and -1 the other way, so both charges are positive.
meas tran q_up integ idiff from=100n to=150n
meas tran q_down integ idiff from=200n to=250n
meas tran cm_up integ icm from=100n to=150n
meas tran cm_down integ icm from=200n to=250n
let charge_up_fc = 1e15*q_up
let charge_down_fc = -1e15*q_down
let mismatch_pct = 100*(charge_up_fc - charge_down_fc)/(charge_up_fc + charge_down_fc)
let cm_up_fc = 1e15*cm_up
let cm_down_fc = 1e15*cm_down
let cm_charge_fc = abs(cm_up_fc)
if abs(cm_down_fc) > cm_charge_fc
  let cm_charge_fc = abs(cm_down_fc)
end
print charge_up_fc charge_down_fc mismatch_pct cm_up_fc cm_down_fc cm_charge_fc

* currents in the middle of the window
meas tran idiff_up avg idiff from=112n to=122n
meas tran idiff_down avg idiff from=212n to=222n
let i_up_ua = 1e6*idiff_up
let i_down_ua = -1e6*idiff_down
print i_up_ua i_down_ua

* charge while q = 0: each side in cycle 6, the larger one counts
meas tran kick_p integ ip from=300n to=350n
meas tran kick_n integ in from=300n to=350n
let kick = abs(kick_p)
if abs(kick_n) > kick
  let kick = abs(kick_n)
end
let kick_fc = 1e15*kick
print kick_fc

* dump level against vcmg: idle window with q = 0, and in a +1 window where it carries nothing
meas tran dump_v avg v(xdac.dump) from=312n to=322n
meas tran dump_busy_v avg v(xdac.dump) from=112n to=122n
meas tran vcmg_v avg v(vcmg) from=312n to=322n
let dump_offset_mv = 1e3*(dump_v - vcmg_v)
let dump_busy_offset_mv = 1e3*(dump_busy_v - vcmg_v)
print dump_v dump_busy_v vcmg_v dump_offset_mv dump_busy_offset_mv

* operating points in a +1 window
meas tran sink_drain_v avg v(xdac.xs) from=112n to=122n
meas tran source_drain_v avg v(xdac.xt) from=112n to=122n
meas tran idd_a avg i(vdd_dac) from=100n to=350n
let idd_ua = -1e6*idd_a
let ib_pin_v = v(ib_dac)[0]
print ib_pin_v sink_drain_v source_drain_v idd_ua

* differential current with both outputs 50 mV low, window held open at +1
alter vwin dc = $&vdd_level
alter vqup dc = $&vdd_level
dc vshift -0.05 0 0.05
let idiff_dc = i(vmn) - i(vmp)
let out_shift_pct = 100*(idiff_dc[0] - idiff_dc[1])/idiff_dc[1]
print out_shift_pct
.endc
.end
