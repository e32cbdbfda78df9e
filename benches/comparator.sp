quantizer decisions at Vq +- 1 mV with the real threshold reference

.include circuits/quantizer.spice

vdd vdd 0 {vdd}

* 10 uA from the bias block into qref
ibref vdd ib 10u
xref vdd 0 ib vcm vcmg vqp vqn qref

* clock through 50 Ohm and the same kit driver that clockgen uses
vclk clks 0 pulse(0 {vdd} 20n 0.2n 0.2n 24.8n 50n)
rclk clks clkin 50
xckbuf clkin 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4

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

* DAC steering gates and logic bridge
cqu qup 0 10f
cqd qdn 0 10f

.tran 10p 460n
.save v(vdd) v(ck) v(qup) v(qdn) v(vqp) v(vqn) v(vcm) v(vcmg) v(y2p) v(y2n)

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

let decide_ns = worst*1e9

echo "decide_ns = $&decide_ns"
echo "vq_mv = $&vq_mv"
echo "errors = $&errors"
echo "vcm_v = $&vcm_v"
echo "vcmg_v = $&vcmg_v"
.endc

.end
