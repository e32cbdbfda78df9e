quantizer decisions at Vq +- 1 mV, and their margin to the DAC window, with the real references and clocks
.param d1=0 d2=0 d3=0 d4=0

.include circuits/quantizer.spice

vdd vdd 0 {vdd}
.include front.inc

* clock through 50 Ohm into clockgen, which clocks the comparators and opens the DAC window
vclk clks 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
rclk clks clkin 50
vrst rst 0 0
xclk vdd 0 clkin rst ck win p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen

* y2 = sign * (vqp - vqn) + extra, one case a cycle, changed while the comparators are in reset
* cases: +41 +39 +41 -39 -41 -39 -41 +39 mV for Vq = 40 mV
vsign sg 0 pwl(0 0 45n 0 46n 1 195n 1 196n -1 395n -1 396n 1)
vextra ex 0 pwl(0 0 45n 0 46n 1m 95n 1m 96n -1m 145n -1m 146n 1m 245n 1m 246n -1m 295n -1m 296n 1m 345n 1m 346n -1m)
* int2 holds its output common mode at vcm, so y2 is centred there too
bdp dp 0 v = v(vcm) + 0.5*(v(sg)*(v(vqp)-v(vqn)) + v(ex))
bdn dn 0 v = v(vcm) - 0.5*(v(sg)*(v(vqp)-v(vqn)) + v(ex))

* int2 output stand-in: Ci in series with the virtual-ground capacitance, behind 1 kOhm
rdp dp y2p 1k
rdn dn y2n 1k
cyp y2p 0 200f
cyn y2n 0 200f

xq vdd 0 ck y2p y2n vqp vqn qup qdn quantizer

* DAC steering gates on q, outputs held at the virtual-ground level, and the logic's input
xdac vdd 0 ib_dac vgp vgn qup qdn win dac
egp vgp 0 vcmg 0 1
egn vgn 0 vcmg 0 1
cqu qup 0 5f
cqd qdn 0 5f

.include phase_loads.inc

* A 0.1 ns step limit moved the decision time and the margin by 16 ps at most (tt and ss) from
* what the 10 ps print step alone gave, in about half the CPU time. 0.25 ns moved them by 3 ps
* more at tt, in a little over half the time again.
.tran 10p 460n 0 0.25n
.save v(vdd) v(ck) v(win) v(qup) v(qdn) v(vqp) v(vqn) v(vcm) v(vcmg) v(y2p) v(y2n)

.control
run
let vh = mean(v(vdd))/2

* threshold and levels at the first rising edge
let vqd = v(vqp) - v(vqn)
let vq_mv = 0
meas tran vq_mv find vqd at=19n
let vq_mv = vq_mv*1e3
let vcm_v = 0
meas tran vcm_v find v(vcm) at=19n
let vcmg_v = 0
meas tran vcmg_v find v(vcmg) at=19n

* each case toggles one output; a missing edge counts as half a cycle
let errors = 0
let worst = 0
let margin = 50e-9

* case 1
let tck = 70e-9
meas tran tck when v(ck)=$&vh rise=1 td=68n
let qu = 0
let qd = 0
meas tran qu find v(qup) at=90n
meas tran qd find v(qdn) at=90n
let errors = errors + ((qu gt vh) ne 1) + ((qd gt vh) ne 0)
let tq = tck + 25e-9
meas tran tq when v(qup)=$&vh rise=1 td=68n
if tq - tck gt worst
  let worst = tq - tck
end
let tw = tck
meas tran tw when v(win)=$&vh rise=1 td=68n
if tw - tq lt margin
  let margin = tw - tq
end

* case 2
let tck = 120e-9
meas tran tck when v(ck)=$&vh rise=1 td=118n
let qu = 0
let qd = 0
meas tran qu find v(qup) at=140n
meas tran qd find v(qdn) at=140n
let errors = errors + ((qu gt vh) ne 0) + ((qd gt vh) ne 0)
let tq = tck + 25e-9
meas tran tq when v(qup)=$&vh fall=1 td=118n
if tq - tck gt worst
  let worst = tq - tck
end
let tw = tck
meas tran tw when v(win)=$&vh rise=1 td=118n
if tw - tq lt margin
  let margin = tw - tq
end

* case 3
let tck = 170e-9
meas tran tck when v(ck)=$&vh rise=1 td=168n
let qu = 0
let qd = 0
meas tran qu find v(qup) at=190n
meas tran qd find v(qdn) at=190n
let errors = errors + ((qu gt vh) ne 1) + ((qd gt vh) ne 0)
let tq = tck + 25e-9
meas tran tq when v(qup)=$&vh rise=1 td=168n
if tq - tck gt worst
  let worst = tq - tck
end
let tw = tck
meas tran tw when v(win)=$&vh rise=1 td=168n
if tw - tq lt margin
  let margin = tw - tq
end

* case 4
let tck = 220e-9
meas tran tck when v(ck)=$&vh rise=1 td=218n
let qu = 0
let qd = 0
meas tran qu find v(qup) at=240n
meas tran qd find v(qdn) at=240n
let errors = errors + ((qu gt vh) ne 0) + ((qd gt vh) ne 0)
let tq = tck + 25e-9
meas tran tq when v(qup)=$&vh fall=1 td=218n
if tq - tck gt worst
  let worst = tq - tck
end
let tw = tck
meas tran tw when v(win)=$&vh rise=1 td=218n
if tw - tq lt margin
  let margin = tw - tq
end

* case 5
let tck = 270e-9
meas tran tck when v(ck)=$&vh rise=1 td=268n
let qu = 0
let qd = 0
meas tran qu find v(qup) at=290n
meas tran qd find v(qdn) at=290n
let errors = errors + ((qu gt vh) ne 0) + ((qd gt vh) ne 1)
let tq = tck + 25e-9
meas tran tq when v(qdn)=$&vh rise=1 td=268n
if tq - tck gt worst
  let worst = tq - tck
end
let tw = tck
meas tran tw when v(win)=$&vh rise=1 td=268n
if tw - tq lt margin
  let margin = tw - tq
end

* case 6
let tck = 320e-9
meas tran tck when v(ck)=$&vh rise=1 td=318n
let qu = 0
let qd = 0
meas tran qu find v(qup) at=340n
meas tran qd find v(qdn) at=340n
let errors = errors + ((qu gt vh) ne 0) + ((qd gt vh) ne 0)
let tq = tck + 25e-9
meas tran tq when v(qdn)=$&vh fall=1 td=318n
if tq - tck gt worst
  let worst = tq - tck
end
let tw = tck
meas tran tw when v(win)=$&vh rise=1 td=318n
if tw - tq lt margin
  let margin = tw - tq
end

* case 7
let tck = 370e-9
meas tran tck when v(ck)=$&vh rise=1 td=368n
let qu = 0
let qd = 0
meas tran qu find v(qup) at=390n
meas tran qd find v(qdn) at=390n
let errors = errors + ((qu gt vh) ne 0) + ((qd gt vh) ne 1)
let tq = tck + 25e-9
meas tran tq when v(qdn)=$&vh rise=1 td=368n
if tq - tck gt worst
  let worst = tq - tck
end
let tw = tck
meas tran tw when v(win)=$&vh rise=1 td=368n
if tw - tq lt margin
  let margin = tw - tq
end

* case 8
let tck = 420e-9
meas tran tck when v(ck)=$&vh rise=1 td=418n
let qu = 0
let qd = 0
meas tran qu find v(qup) at=440n
meas tran qd find v(qdn) at=440n
let errors = errors + ((qu gt vh) ne 0) + ((qd gt vh) ne 0)
let tq = tck + 25e-9
meas tran tq when v(qdn)=$&vh fall=1 td=418n
if tq - tck gt worst
  let worst = tq - tck
end
let tw = tck
meas tran tw when v(win)=$&vh rise=1 td=418n
if tw - tq lt margin
  let margin = tw - tq
end

let decide_ns = worst*1e9
let window_margin_ns = margin*1e9

echo "decide_ns = $&decide_ns"
echo "window_margin_ns = $&window_margin_ns"
echo "vq_mv = $&vq_mv"
echo "errors = $&errors"
echo "vcm_v = $&vcm_v"
echo "vcmg_v = $&vcmg_v"
.endc

.end
