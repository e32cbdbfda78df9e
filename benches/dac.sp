* DAC steering and charge per window
* cycle 0 idle, 1 to 3 q = +1, 4 to 6 q = -1, 7 to 9 q = 0

vdd vdd 0 {vdd}
iib vdd2 ib 10u

* window: 20 MHz, high from 6 ns to 25 ns of each cycle
vwin win_drv 0 pulse(0 {vdd} 5.95n 100p 100p 18.9n 50n)
rwin win_drv win 500

* quantizer outputs, changing 1 ns after the cycle starts
vqup qup_drv 0 pwl(0 0 50.95n 0 51.05n {vdd} 200.95n {vdd} 201.05n 0)
rqup qup_drv qup 500
vqdn qdn_drv 0 pwl(0 0 200.95n 0 201.05n {vdd} 350.95n {vdd} 351.05n 0)
rqdn qdn_drv qdn 500

* int1 virtual grounds, held at 0.55 V
vsp vgp_s 0 0.55
rsp vgp_s vgp 10
vsn vgn_s 0 0.55
rsn vgn_s vgn 10
* int1 input pair and wire, estimated
cgp vgp 0 100f
cgn vgn 0 100f

xdac vdd 0 ib vgp vgn qup qdn win dac

* second copy held in q = +1 for the sink's output resistance
vdd2 vdd2 0 {vdd}
iib2 vdd2 ib2 10u
vhold hold 0 {vdd}
vsn2 vgn2 0 0.55
vsp2 vgp2 0 0.55
xdac2 vdd2 0 ib2 vgp2 vgn2 hold 0 hold dac

.control
save ib vgp vgn win qup qdn xdac.dump xdac.xu xdac.cu xdac.xd xdac.cd vdd#branch vsp#branch vsn#branch vsn2#branch
tran 20p 500n
let iup = -i(vsn)
let idn = -i(vsp)

* sink currents, middle of the window
meas tran iup_a avg iup from=112n to=122n
meas tran idn_a avg idn from=262n to=272n
let iup_ua = iup_a*1e6
let idn_ua = idn_a*1e6
let mismatch_pct = 100*(iup_a - idn_a)/(iup_a + idn_a)
print iup_ua idn_ua mismatch_pct

* charge per cycle
meas tran qup integ iup from=100n to=150n
meas tran qdn integ idn from=250n to=300n
let charge_up_fc = qup*1e15
let charge_dn_fc = qdn*1e15
print charge_up_fc charge_dn_fc

* charge while q = 0: both sides in cycle 8, and the idle side in cycles 2 and 5
meas tran kp8 integ idn from=400n to=450n
meas tran kn8 integ iup from=400n to=450n
meas tran kp2 integ idn from=100n to=150n
meas tran kn5 integ iup from=250n to=300n
let kick = abs(kp8)
if abs(kn8) > kick
  let kick = abs(kn8)
end
if abs(kp2) > kick
  let kick = abs(kp2)
end
if abs(kn5) > kick
  let kick = abs(kn5)
end
let kick_fc = kick*1e15
print kick_fc

* operating points in the window
meas tran dump_v avg v(xdac.dump) from=112n to=122n
meas tran dump_idle_v avg v(xdac.dump) from=430n to=448n
meas tran sink_drain_v avg v(xdac.xu) from=112n to=122n
meas tran casc_drain_v avg v(xdac.cu) from=112n to=122n
meas tran idd_a avg i(vdd) from=100n to=500n
let idd_ua = -1e6*idd_a
let ib_pin_v = v(ib)[0]
print ib_pin_v dump_v dump_idle_v sink_drain_v casc_drain_v idd_ua

* full scale against the nominal Gm of 0.5 mS over a 50 ns cycle
let vfs_mv = 1e3*(qup + qdn)/2/(0.5e-3*50e-9)
print vfs_mv

* sink current with the virtual ground 50 mV low
dc vsn2 0.45 0.6 0.01
meas dc i055 find i(vsn2) at=0.55
meas dc i050 find i(vsn2) at=0.50
let sink_drop_pct = 100*(i055 - i050)/i055
print sink_drop_pct
.endc
.end
