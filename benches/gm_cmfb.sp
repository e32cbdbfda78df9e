Gm common-mode loop gain with int1 as load, and Gm operating point

vdd vdd 0 {vdd}

* bias currents and references
iibg 0 ibg 10u
iibi 0 ibi 10u
vcmgs vcmgs 0 0.55
rcmg vcmgs vcmg 1k
vcms vcms 0 0.5
rcm vcms vcm 1k

* bridge at 0.45 V through its source impedance
vps vps 0 dc 0.45
vns vns 0 dc 0.45
rp vps vp 1k
rn vns vn 1k

* Gm loaded by int1 and the DAC's output capacitance
xgm vdd 0 ibg vcmg vp vn vgp vgn gm
xint vdd 0 ibi vcm vgp vgn y1p y1n rst int1
cdacp vgp 0 50f
cdacn vgn 0 50f

* 1 GOhm holds int1's differential operating point and is open at the loop crossover
rdcp y1p vgp 1g
rdcn y1n vgn 1g

* int2 load in phi1
rswp y1p csp 500
rswn y1n csn 500
ccsp csp 0 0.2p
ccsn csn 0 0.2p
cffp y1p 0 0.22p
cffn y1n 0 0.22p

vrst rsts 0 0
rrst rsts rst 1k

* probe across the opened CMFB via (driver side xgm.cmc, load side xgm.cmg)
vpr xgm.cmg xgm.cmc dc 0 ac 0
ipr 0 xgm.cmg dc 0 ac 0

* second Gm with its outputs held at 0.55 V, for the transconductance
xgmt vdd 0 ibt vcmg vpt vnt tgp tgn gm
iibt 0 ibt 10u
vtp vpt 0 dc 0.45 ac 0.5
vtn vnt 0 dc 0.45 ac -0.5
vtgp tgp 0 0.55
vtgn tgn 0 0.55

.control
alter @r.xgm.rvcm[resistance] = 1e12

op
let vsupply = v(vdd)
set vsupply = "$&vsupply"

foreach state 0 1
  if $state = 1
    alter @vrst[dc] = $vsupply
  end
  op
  let vcm_out = (v(vgp) + v(vgn))/2
let sat_ip1 = 1000*(abs(@m.xgm.xip1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xip1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_in1 = 1000*(abs(@m.xgm.xin1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xin1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_cp = 1000*(abs(@m.xgm.xcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_cn = 1000*(abs(@m.xgm.xcn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_ncp = 1000*(abs(@m.xgm.xncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xncp.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_ncn = 1000*(abs(@m.xgm.xncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xncn.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_sp1 = 1000*(abs(@m.xgm.xsp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xsp1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_sn1 = 1000*(abs(@m.xgm.xsn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xsn1.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_csp = 1000*(abs(@m.xgm.xcsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcsp.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_csn = 1000*(abs(@m.xgm.xcsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xcsn.msky130_fd_pr__nfet_01v8[vdsat]))
let sat_pt1 = 1000*(abs(@m.xgm.xpt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xpt1.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_pcm = 1000*(abs(@m.xgm.xpcm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xgm.xpcm.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_sa1 = 1000*(abs(@m.xgm.xsa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xsa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_sa2 = 1000*(abs(@m.xgm.xsa2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xsa2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_sb1 = 1000*(abs(@m.xgm.xsb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xsb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_sb2 = 1000*(abs(@m.xgm.xsb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xsb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_ls = 1000*(abs(@m.xgm.xls.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xgm.xls.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_lss1 = 1000*(abs(@m.xgm.xlss1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xgm.xlss1.msky130_fd_pr__nfet_01v8[vdsat]))
  compose sats values $&sat_ip1 $&sat_in1 $&sat_cp $&sat_cn $&sat_ncp $&sat_ncn $&sat_sp1 $&sat_sn1 $&sat_csp $&sat_csn $&sat_pt1 $&sat_pcm $&sat_sa1 $&sat_sa2 $&sat_sb1 $&sat_sb2 $&sat_ls $&sat_lss1
  let sat_min = vecmin(sats)
  set vcm_now = "$&vcm_out"
  set sat_now = "$&sat_min"

  * voltage injection, then current injection
  alter @ipr[acmag] = 0
  alter @vpr[acmag] = 1
  ac dec 40 1k 2g
  let av = v(xgm.cmg)
  let ai = i(vpr)
  let gmt = (i(vtgn) - i(vtgp))
  set pa = $curplot
  alter @vpr[acmag] = 0
  alter @ipr[acmag] = 1
  ac dec 40 1k 2g
  let bv = v(xgm.cmg)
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
  let gmd = 1e3*mag({$pa}.gmt[0])

  if $state = 0
    echo "pm_run_deg = $&pmd"
    echo "fc_run_mhz = $&fc_mhz"
    echo "gm_ms = $&gmd"
    echo "vcm_out_v = $vcm_now"
    echo "sat_min_mv = $sat_now"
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
