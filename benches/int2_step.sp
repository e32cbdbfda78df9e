int2 step response with the real clockgen and quantizer, and y1 switch on-resistance
.param d1=0 d2=0 d3=0 d4=0

.include circuits/quantizer.spice

vdd vdd 0 {vdd}

* references and bias from the front end
.include front.inc

* clock: six cycles from 10 ns, then held low after the falling edge at 285 ns, so the
* last phi2 runs long enough to give y2's final value
vcn cn 0 pwl(0 0 10n 0 10.2n 1 35n 1 35.2n 0 60n 0 60.2n 1 85n 1 85.2n 0 110n 0 110.2n 1 135n 1 135.2n 0 160n 0 160.2n 1 185n 1 185.2n 0 210n 0 210.2n 1 235n 1 235.2n 0 260n 0 260.2n 1 285n 1 285.2n 0)
vhi hi 0 dc 0
bclk clks 0 v = v(vdd)*max(v(cn), v(hi))
rclk clks clk 50

* integrator reset for the first two cycles
vrn rn 0 pwl(0 1 115n 1 115.2n 0)
brst rsts 0 v = v(vdd)*v(rn)
rrst rsts rst 50

xclk vdd 0 clk rst ck win p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen

* y1 around vcm through int1's output impedance, 10 mV differential step in phi1 at 270 ns
vstp stp 0 pwl(0 0 270n 0 270.5n 10m)
vofs ofs 0 dc 0
by1p y1ps 0 v = v(vcm) + v(ofs) + 0.5*v(stp)
by1n y1ns 0 v = v(vcm) + v(ofs) - 0.5*v(stp)
ry1p y1ps y1p 1k
ry1n y1ns y1n 1k

xdut vdd 0 ib_int2 vcm y1p y1n y2p y2n p1 p1b p1e p1eb p2 p2b p2e p2eb rst int2

* real quantizer on y2, DAC steering gates on its outputs
xq vdd 0 ck y2p y2n vqp vqn qup qdn quantizer
cqu qup 0 10f
cqd qdn 0 10f

* DAC window load
cwin win 0 20f

* test currents for the switch resistance, off in the transient
irp 0 xdut.slp dc 0
irn 0 xdut.sln dc 0

.tran 0.1n 600n
.save v(y2p) v(y2n) v(vcm) v(xdut.slp) v(xdut.sln) v(y1p) v(y1n)

* KLU makes the switch-resistance sweep, a gmin-stepped op at every point, three times faster
.option klu

.control
run
let y2 = v(y2p) - v(y2n)

* before the step, end of phi1, normal end of phi2, end of the long phi2
let ya = 0
let yb = 0
let yc = 0
let yd = 0
meas tran ya find y2 at=268n
meas tran yb find y2 at=284n
meas tran yc find y2 at=310n
meas tran yd find y2 at=598n
let ff_step_mv = (yb - ya)*1e3
let int_step_mv = (yc - yb)*1e3
let settle_err_pct = 100*abs(yc - yd)/abs(yd - yb)
let vcmv = 0
meas tran vcmv find v(vcm) at=268n

echo "ff_step_mv = $&ff_step_mv"
echo "int_step_mv = $&int_step_mv"
echo "settle_err_pct = $&settle_err_pct"

* switch resistance: phi1 held, y1 swept over 0.2 to 0.8 V, 1 uA pushed through each switch
alter vhi dc = 1
alter vstp dc = 0
alter irp dc = 1u
alter irn dc = 1u
* The sweep starts below the range because its first point can land on a false solution,
* so only the points with y1 inside 0.2 to 0.8 V are kept.
let lo = 0.15 - vcmv
let hi = 0.8 - vcmv
dc vofs $&lo $&hi 0.01
let inside = (v(y1p) ge 0.195) * (v(y1p) le 0.805)
let ronp = inside*(v(xdut.slp) - v(y1p))/1e-6
let ronn = inside*(v(xdut.sln) - v(y1n))/1e-6
let ron_worst_kohm = vecmax(ronp)/1e3
let ron_worst_n = vecmax(ronn)/1e3
if ron_worst_n gt ron_worst_kohm
  let ron_worst_kohm = ron_worst_n
end

echo "ron_worst_kohm = $&ron_worst_kohm"
.endc

.end
