Gm common-mode loop gain with int1, the DAC and int2 as load
.param d1=0 d2=0 d3=0 d4=0

vdd vdd 0 {vdd}
.include front.inc

* Gm from the selected bridge cell, int1 and the idle DAC on its outputs
xgm vdd 0 ib_gm vcmg vp vn vgp vgn cmc cmg gm
xint vdd 0 ib_int1 vcm vgp vgn y1p y1n y1p y1n rst int1
xdac vdd 0 ib_dac vgp vgn 0 0 0 dac

* 1 GOhm holds int1's differential operating point and is open at the loop crossover
rdcp y1p vgp 1g
rdcn y1n vgn 1g

* int2 load in phi1
rswp y1p csp 500
rswn y1n csn 500
ccsp csp 0 0.1p
ccsn csn 0 0.1p
cffp y1p 0 0.11p
cffn y1n 0 0.11p

vrst rsts 0 0
rrst rsts rst 1k

* loop probe between the CMFB diode (cmc) and the sink gates (cmg)
vpr cmg cmc dc 0 ac 0
ipr 0 cmg dc 0 ac 0

.control
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"

foreach state 0 1
  if $state = 1
    alter @vrst[dc] = $vsupply
  end
  op
  let vcm_out = (v(vgp) + v(vgn))/2
  set vcm_now = "$&vcm_out"

  * voltage injection, then current injection
  alter @ipr[acmag] = 0
  alter @vpr[acmag] = 1
  ac dec 40 1k 2g
  let av = v(cmg)
  let ai = i(vpr)
  set pa = $curplot
  alter @vpr[acmag] = 0
  alter @ipr[acmag] = 1
  ac dec 40 1k 2g
  let bv = v(cmg)
  let bi = i(vpr)
  let tl = -1/(1 - 1/(2*({$pa}.ai*bv - {$pa}.av*bi) + {$pa}.av + bi))
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let fc = 0
  let pmd = 180
  let tmax = vecmax(tmag)
  if tmax > 1
    meas ac fc when tmag=1 fall=1
    meas ac phc find tph at=fc
    let pmd = 180 + phc
  end
  let fc_mhz = fc/1e6

  if $state = 0
    echo "pm_run_deg = $&pmd"
    echo "fc_run_mhz = $&fc_mhz"
    echo "vcm_out_v = $vcm_now"
    set pm0 = "$&pmd"
  end
  if $state = 1
    echo "pm_reset_deg = $&pmd"
    echo "fc_reset_mhz = $&fc_mhz"
    echo "vcm_out_reset_v = $vcm_now"
    set pm1 = "$&pmd"
  end
end

compose pms values $pm0 $pm1
let pm_deg = vecmin(pms)
echo "pm_deg = $&pm_deg"
.endc
.end
