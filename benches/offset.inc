* Body of the offset bench, shared with its planted cases

vdd vdd 0 {vdd}
.param d1=0 d2=0 d3=0 d4=0
.csparam planted_mv={planted * 1000}
.csparam planted_dac_ua={planted_dac * 1e6}
.csparam vdd_level={vdd}

* Share of cycles that the loop spends at +1, and as many at -1, at its threshold
* Most cycles there have q = 0. The value is the noisy model's share on a zero-input column at tt
* (dac_share of loop_parameters.py, printed as share_up and share_down by the offset_dac_planted
* bench). It is 0.130 at ss and 0.143 at ff. The DAC term of a mismatch sample is a few uV at most
* and moves in proportion, by a tenth of a uV or so, so the tt share serves every corner.
.param dac_share=0.139
.csparam share={dac_share}

* host bias, bias block, references, bridge drive and column with cell 0 selected
.include front.inc

* planted input offset and the bisection's stimulus, both in series with vp
* eservo is a zero-volt source except for one op a state, in which it feeds -y1 back to the
* Gm input. That op lands within a few tens of nV of the balance and gives the bisection its
* bracket, which saves most of the ops.
vplant vp_planted vp dc {planted}
vstim vp_stim vp_planted dc 0
eservo vp_in vp_stim y1n y1p 0

xgm vdd 0 ib_gm vcmg vp_in vn vgp vgn gmcm gmcm gm
xint vdd 0 ib_int1 vcm vgp vgn y1p y1n y1p y1n rst int1
vrst rst 0 0

* int2 load in phi1
cffp y1p 0 0.22p
cffn y1n 0 0.22p

* DAC with its window held open and q set by the states below
* The zero-volt sources measure what the DAC puts into vgp and vgn.
xdac vdd 0 ib_dac dacp dacn qup qdn win dac
vdacp dacp vgp 0
vdacn dacn vgn 0
vqup qup_src 0 dc 0
rqup qup_src qup 1k
vqdn qdn_src 0 dc 0
rqdn qdn_src qdn 1k
vwin win_src 0 dc {vdd}
rwin win_src win 1k

* clock generator for the window duty, 20 MHz through 50 Ohm, loaded as in its own bench
vclk clk_src 0 pulse(0 {vdd} 2n 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
xclocks vdd 0 clk rst ck win_clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
.include phase_loads.inc
cck ck 0 15f
cwin win_clk 0 20f

* KLU cuts the gmin stepping of the railed ops by about a seventh, with the same balances
.option klu

.control
* Most ops below meet a railed y1, where a plain Newton start fails and ngspice then steps
* gmin anyway. Going straight to gmin stepping saves about half the run time.
option noopiter

* window duty at this corner from one clock cycle of the clock generator
* Its results go back to the const plot as strings, since the op runs below start new plots.
* A 0.2 ns step limit moved the window by 10 ps from 50 ps, for a third less of this transient.
tran 0.2n 31n
let half_supply = vdd_level/2
meas tran clk_rise when v(clk)=$&half_supply rise=1
meas tran window_open when v(win_clk)=$&half_supply rise=1
meas tran window_close when v(win_clk)=$&half_supply fall=1
let width = window_close - window_open
let delay = window_open - clk_rise
set window_width = "$&width"
set window_delay = "$&delay"
setplot const
let period = 50e-9
let duty = $window_width/period
let window_ns = 1e9*$window_width
let window_start_ns = 1e9*$window_delay

* With int_rst low int1 has no DC feedback, so y1 sits at a rail unless vin cancels the offset.
* Bisect the stimulus on the sign of y1, with the DAC dumping (state 0), at +1 (1) and at -1 (2).
* The bracket is 0.2 uV around the servo's balance, or the whole range if y1 does not change
* sign across it. The mismatch draw stays across alter.
let balance = vector(3)
let y1_ends = vector(2)
let dac_diff = vector(3)
let dac_common = vector(3)
let guess = 0
let lo = 0
let hi = 0
let mid = 0
let k = 0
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
  alter @eservo[gain] = 1
  alter vstim dc = 0
  op
  let guess = v(vp_in) - v(vp_stim)
  let dac_diff[state] = i(vdacn) - i(vdacp)
  let dac_common[state] = i(vdacn) + i(vdacp)
  alter @eservo[gain] = 0

  * Each end of the bracket is an op of its own. A dc sweep across it, each point starting from
  * the last, held y1 at its negative rail over the whole bracket once the Gm's tail came from
  * the PTAT core, and then the bisection ran over the whole range.
  let lo = guess - 0.1e-6
  let hi = guess + 0.1e-6
  alter vstim dc = $&lo
  op
  let y1_ends[0] = v(y1p) - v(y1n)
  alter vstim dc = $&hi
  op
  let y1_ends[1] = v(y1p) - v(y1n)
  if y1_ends[0] > 0
    let lo = -50e-3
  end
  if y1_ends[1] < 0
    let hi = 50e-3
  end
  let k = 0
  while k < 20
    if hi - lo < 0.21e-6
      break
    end
    let mid = (lo + hi)/2
    alter vstim dc = $&mid
    op
    if v(y1p) > v(y1n)
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let balance[state] = (lo + hi)/2
  let state = state + 1
end

* The DAC is on for the window's share of a cycle, at +1 in the share of cycles above and at -1 in
* as many. In every other cycle q is 0 and the DAC dumps, as in state 0.
let threshold = balance[0] + duty * share * ((balance[1] - balance[0]) + (balance[2] - balance[0]))
let vos_gm_int1 = -1e3 * balance[0]
let vos = -1e3 * threshold
let vos_dac = vos - vos_gm_int1
let vfs = 1e3 * duty * (balance[1] - balance[2])/2

* Gm from the DAC's differential current and the spread of the two balances
* A planted sink on vgn adds to the +1 current without passing the DAC's meters.
let dac_up = dac_diff[1] - 1e-6 * planted_dac_ua
let gm = (dac_diff[2] - dac_up)/(balance[1] - balance[2])
let gm_ms = 1e3 * gm
let idac_ua = 1e6 * (dac_diff[2] - dac_diff[1])/2
let icm_up_na = 1e9 * dac_common[1]
let icm_down_na = 1e9 * dac_common[2]

* The DAC's sinks and sources are matched only by their draw, so its common-mode charge a window
* is the worse state's common-mode current times this corner's window.
let cm_worst = dac_common[1]
if abs(dac_common[2]) > abs(dac_common[1])
  let cm_worst = dac_common[2]
end
let dac_cm_charge_fc = 1e15 * cm_worst * $window_width
let balance_up_mv = 1e3 * balance[1]
let balance_down_mv = 1e3 * balance[2]

echo "window_ns = $&window_ns"
echo "window_start_ns = $&window_start_ns"
echo "duty = $&duty"
echo "dac_share = $&share"
echo "balance_up_mv = $&balance_up_mv"
echo "balance_down_mv = $&balance_down_mv"
echo "idac_ua = $&idac_ua"
echo "icm_up_na = $&icm_up_na"
echo "icm_down_na = $&icm_down_na"
echo "dac_cm_charge_fc = $&dac_cm_charge_fc"
echo "gm_ms = $&gm_ms"
echo "vfs_mv = $&vfs"
echo "vos_gm_int1_mv = $&vos_gm_int1"
echo "vos_dac_mv = $&vos_dac"
echo "vos_mv = $&vos"

if planted_mv ne 0
  let planted_error = abs(vos - planted_mv)
  echo "planted_error_mv = $&planted_error"
end
if planted_dac_ua ne 0
  echo "planted_dac_ua = $&planted_dac_ua"
end
.endc
