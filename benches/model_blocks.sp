Loop parameters of the model: int1's DC gain, ramp and limits through the Gm cell, and the quantizer thresholds
.param d1=0 d2=0 d3=0 d4=0

vdd vdd 0 {vdd}
.csparam vdd_level={vdd}
.include front.inc

* stimulus in series with vp, and the servo that finds the balance (as in the offset bench)
vstim vp_stim vp dc 0
eservo vp_in vp_stim y1n y1p 0

xgm vdd 0 ib_gm vcmg vp_in vn vgp vgn gmcm gmcm gm
xint vdd 0 ib_int1 vcm vgp vgn y1p y1n y1p y1n rst int1

* DAC idle, dumping its current, as in a cycle with q = 0
xdac vdd 0 ib_dac vgp vgn 0 0 0 dac

* int2 load in phi1
cffp y1p 0 0.42p
cffn y1n 0 0.42p

* int_rst through a logic driver, released at 10 ns in the ramp run
vrst rst_src 0 dc 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rrst rst_src rst 200

.control
option noopiter
setplot const
let balance = 0
let vq = 0
let step = 2e-6
let gain = 0
let tries = 0
let lo = 0
let hi = 0
let y1_lo = 0
let y1_hi = 0
let drive = 0
let y1_top = 0
let y1_bottom = 0
let y1_limit = 0

* balance with int_rst low, servo on
* An op takes vrst's DC value (released), and the transient's own op its value at time zero (held).
alter @eservo[gain] = 1
op
let balance = v(vp_in) - v(vp_stim)
let vq = v(vqp) - v(vqn)
alter @eservo[gain] = 0

* DC gain from vin to y1 about the balance
* The step is cut until neither side leaves the linear range of y1.
while tries < 8
  let lo = balance - step
  let hi = balance + step
  alter vstim dc = $&lo
  op
  let y1_lo = v(y1p) - v(y1n)
  alter vstim dc = $&hi
  op
  let y1_hi = v(y1p) - v(y1n)
  if abs(y1_lo) < 0.2 & abs(y1_hi) < 0.2
    let gain = (y1_hi - y1_lo)/(2*step)
    break
  end
  let step = step/4
  let tries = tries + 1
end

* y1's limits, 20 mV either side of the balance
let drive = balance + 20e-3
alter vstim dc = $&drive
op
let y1_top = v(y1p) - v(y1n)
let drive = balance - 20e-3
alter vstim dc = $&drive
op
let y1_bottom = v(y1p) - v(y1n)
let y1_limit = y1_top
if -y1_bottom < y1_limit
  let y1_limit = -y1_bottom
end

* ramp of y1 for 1 mV past the balance, from the release of int_rst
let drive = balance + 1e-3
alter vstim dc = $&drive
tran 0.2n 280n
let y1 = v(y1p) - v(y1n)
meas tran y1_early find y1 at=60n
meas tran y1_late find y1 at=260n
let ramp = (y1_late - y1_early)/200e-9

let balance_uv = 1e6*balance
let vq_mv = 1e3*vq
let ramp_v_per_us = 1e-6*ramp
echo "balance_uv = $&balance_uv"
echo "vq_mv = $&vq_mv"
echo "dc_gain = $&gain"
echo "ramp_v_per_us = $&ramp_v_per_us"
echo "y1_top_v = $&y1_top"
echo "y1_bottom_v = $&y1_bottom"
echo "y1_limit_v = $&y1_limit"
.endc
.end
