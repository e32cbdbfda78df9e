* Body of the offset bench, shared with its planted-offset case

vdd vdd 0 {vdd}
.csparam planted_mv={planted * 1000}
.csparam vdd_level={vdd}
.csparam window_duty={window / period}

* bias currents and references
iibg 0 ibg 10u
iibi 0 ibi 10u
iibd 0 ibd 10u
vcmgs vcmgs 0 0.55
rcmg vcmgs vcmg 1k
vcms vcms 0 0.5
rcm vcms vcm 1k

* bridge at 0.45 V through its source impedance (vin = vp - vn), a planted offset in series with vp
vps vps 0 dc 0.45
vns vns 0 dc 0.45
rp vps vpo 1k
vplant vp vpo dc {planted}
rn vns vn 1k

xgm vdd 0 ibg vcmg vp vn vgp vgn gm
xint vdd 0 ibi vcm vgp vgn y1p y1n rst int1
vrst rst 0 0

* DAC with its window held open and q set by the states below
xdac vdd 0 ibd vgp vgn qup qdn win dac
vqup qup_src 0 dc 0
rqup qup_src qup 1k
vqdn qdn_src 0 dc 0
rqdn qdn_src qdn 1k
vwin win_src 0 dc {vdd}
rwin win_src win 1k

* int2 load in phi1
cffp y1p 0 0.42p
cffn y1n 0 0.42p

.control
* With int_rst low int1 has no DC feedback, so y1 sits at a rail unless vin cancels the offset.
* Bisect vin on the sign of y1, with the DAC dumping (state 0), sinking from vgn (1) and from vgp (2).
* The mismatch draw stays across alter.
let balance = vector(3)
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
  let lo = -40e-3
  let hi = 40e-3
  let k = 0
  while k < 30
    let mid = (lo + hi)/2
    let half = mid/2
    alter @vps[dc] = 0.45 + half
    alter @vns[dc] = 0.45 - half
    op
    let y1 = v(y1p) - v(y1n)
    if y1 > 0
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let balance[state] = (lo + hi)/2
  let state = state + 1
end

* The DAC is on for the window's share of each cycle, and +1 and -1 come equally often at the
* threshold, so its mismatch moves the threshold by the duty times the mean of the two balances.
let threshold = balance[0] + window_duty * ((balance[1] + balance[2])/2 - balance[0])
let vos_gm_int1 = -1e3 * balance[0]
let vos = -1e3 * threshold
let vos_dac = vos - vos_gm_int1
let balance_up_mv = 1e3 * balance[1]
let balance_down_mv = 1e3 * balance[2]
echo "balance_up_mv = $&balance_up_mv"
echo "balance_down_mv = $&balance_down_mv"
echo "vos_gm_int1_mv = $&vos_gm_int1"
echo "vos_dac_mv = $&vos_dac"
echo "vos_mv = $&vos"
if planted_mv ne 0
  let planted_error = abs(vos - planted_mv)
  echo "planted_error_mv = $&planted_error"
end
.endc
