int1 loop gain, differential and common mode, in phi1, phi2 and reset
.param d1=0 d2=0 d3=0 d4=0

vdd vdd 0 {vdd}
.include front.inc

* Gm cell from the selected bridge cell drives the virtual grounds
xgm vdd 0 ib_gm vcmg vp vn vgp vgn gm_cm gm_cm gm
xdut vdd 0 ib_int1 vcm vgp vgn op on y1p y1n rst int1

* DAC idle, window closed
xdac vdd 0 ib_dac vgp vgn 0 0 0 dac

.include ../circuits/gm.spice
.include ../circuits/dac.spice

* 1 GOhm holds the operating point and is open at the loop crossover
rdcp y1p vgp 1g
rdcn y1n vgn 1g

* int2 load: Cs through its sampling switch (phi1 only), Cff, wiring
rswp y1p csp 500
rswn y1n csn 500
ccsp csp 0 {cs}
ccsn csn 0 {cs}
cffp y1p 0 0.1p
cffn y1n 0 0.1p
cwp y1p 0 20f
cwn y1n 0 20f
.param cs=0.1p

* reset level through a source impedance
vrst rsts 0 0
rrst rsts rst 1k

* loop probes between the output stage (op, on) and the y1 side
vip y1p op dc 0 ac 0
vin y1n on dc 0 ac 0
iip 0 y1p dc 0 ac 0
iin 0 y1n dc 0 ac 0

.control
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"

foreach state 0 1 2

  * loads and reset for this state
  if $state = 1
    alter @ccsp[capacitance] = 1e-18
    alter @ccsn[capacitance] = 1e-18
  else
    alter @ccsp[capacitance] = 0.1e-12
    alter @ccsn[capacitance] = 0.1e-12
  end
  if $state = 2
    alter @vrst[dc] = $vsupply
  else
    alter @vrst[dc] = 0
  end

  op
  let vcm_out = (v(y1p) + v(y1n))/2
  set pop = $curplot

  * differential: voltage injection
  alter @iip[acmag] = 0
  alter @iin[acmag] = 0
  alter @vip[acmag] = 1
  alter @vin[acmag] = 1
  alter @vin[acphase] = 180
  ac dec 40 1k 2g
  let av = (v(y1p) - v(y1n))/2
  let ai = (i(vip) - i(vin))/2
  let aol = mag((v(op) - v(on))/(v(vgp) - v(vgn)))
  set pa = $curplot

  * differential: current injection
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @iip[acmag] = 1
  alter @iin[acmag] = 1
  alter @iin[acphase] = 180
  ac dec 40 1k 2g
  let bv = (v(y1p) - v(y1n))/2
  let bi = (i(vip) - i(vin))/2
  let tl = -1/(1 - 1/(2*({$pa}.ai*bv - {$pa}.av*bi) + {$pa}.av + bi))
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let aolm = {$pa}.aol
  * a loop that never reaches unity gain is reported as 180 deg
  let fc = 0
  let pmd = 180
  let tmax = vecmax(tmag)
  if tmax > 1
    meas ac fc when tmag=1 fall=1
    meas ac phc find tph at=fc
    let pmd = 180 + phc
  end
  * open-loop gain from vg to the op-amp output, phi1 only
  let gbw = 0
  if $state = 0
    meas ac gbw when aolm=1 fall=1
  end
  set pm_dm = "$&pmd"
  set fc_dm = "$&fc"
  set gbw_dm = "$&gbw"

  * common mode: voltage injection
  alter @iip[acmag] = 0
  alter @iin[acmag] = 0
  alter @vip[acmag] = 1
  alter @vin[acmag] = 1
  alter @vin[acphase] = 0
  ac dec 40 1k 2g
  let av = (v(y1p) + v(y1n))/2
  let ai = (i(vip) + i(vin))/2
  set pa = $curplot

  * common mode: current injection
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @iip[acmag] = 1
  alter @iin[acmag] = 1
  alter @iin[acphase] = 0
  ac dec 40 1k 2g
  let bv = (v(y1p) + v(y1n))/2
  let bi = (i(vip) + i(vin))/2
  let tl = -1/(1 - 1/(2*({$pa}.ai*bv - {$pa}.av*bi) + {$pa}.av + bi))
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let fc = 0
  let cm_pm = 180
  let tmax = vecmax(tmag)
  if tmax > 1
    meas ac fc when tmag=1 fall=1
    meas ac phc find tph at=fc
    let cm_pm = 180 + phc
  end
  set pm_cm = "$&cm_pm"

  * report this state
  let vcm_out = {$pop}.vcm_out
  let fc_mhz = $fc_dm/1e6
  let gbw_mhz = $gbw_dm/1e6
  if $state = 0
    echo "pm_phi1_deg = $pm_dm"
    echo "cm_pm_phi1_deg = $pm_cm"
    echo "fc_phi1_mhz = $&fc_mhz"
    echo "gbw_mhz = $&gbw_mhz"
    echo "vcm_out_v = $&vcm_out"
    set pm0 = $pm_dm
    set cm0 = $pm_cm
  end
  if $state = 1
    echo "pm_phi2_deg = $pm_dm"
    echo "cm_pm_phi2_deg = $pm_cm"
    echo "fc_phi2_mhz = $&fc_mhz"
    set pm1 = $pm_dm
    set cm1 = $pm_cm
  end
  if $state = 2
    echo "pm_reset_deg = $pm_dm"
    echo "cm_pm_reset_deg = $pm_cm"
    set pm2 = $pm_dm
    set cm2 = $pm_cm
  end
end

* lowest over the three states
compose pms values $pm0 $pm1 $pm2
compose cms values $cm0 $cm1 $cm2
let pm_deg = vecmin(pms)
let cm_pm_deg = vecmin(cms)
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
