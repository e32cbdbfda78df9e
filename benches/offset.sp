Input-referred offset of the Gm cell and int1 for one mismatch sample

.param mc_mm_switch=1

vdd vdd 0 {vdd}

* bias currents and references
iibg 0 ibg 10u
iibi 0 ibi 10u
vcmgs vcmgs 0 0.55
rcmg vcmgs vcmg 1k
vcms vcms 0 0.5
rcm vcms vcm 1k

* bridge at 0.45 V through its source impedance (vin = vp - vn)
vps vps 0 dc 0.45
vns vns 0 dc 0.45
rp vps vp 1k
rn vns vn 1k

xgm vdd 0 ibg vcmg vp vn vgp vgn gm
xint vdd 0 ibi vcm vgp vgn y1p y1n rst int1
vrst rst 0 0

* int2 load in phi1
cffp y1p 0 0.42p
cffn y1n 0 0.42p

.control
* With int_rst low int1 has no DC feedback, so y1 sits at a rail unless vin
* cancels the offset. Bisect vin on the sign of y1, and the mismatch draw stays.
let lo = -5e-3
let hi = 5e-3
let k = 0
while k < 24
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
let vos = -1e3*(lo + hi)/2
echo "vos_gm_int1_mv = $&vos"
echo "vos_mv = $&vos"
.endc
.end
