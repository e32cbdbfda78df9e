int2 differential and common-mode loop gain in phi1, phi2 and reset
.param d1=0 d2=0 d3=0 d4=0

vdd vdd 0 {vdd}

* references and bias from the front end
.include front.inc

* y1 held at the common mode through int1's output impedance
ry1p vcm y1p 1k
ry1n vcm y1n 1k

* static phases: s1 selects phi1 (1) or phi2 (0), sr selects reset
vs1 s1 0 dc 1
vsr sr 0 dc 0
bp1 p1 0 v = v(vdd)*v(s1)
bp1b p1b 0 v = v(vdd)*(1 - v(s1))
bp2 p2 0 v = v(vdd)*(1 - v(s1))
bp2b p2b 0 v = v(vdd)*v(s1)
brst rst 0 v = v(vdd)*v(sr)

xdut vdd 0 ib_int2 vcm y1p y1n y2p y2n p1 p1b p1 p1b p2 p2b p2 p2b rst int2

* real quantizer on y2, clock low
vck ck 0 dc 0
xq vdd 0 ck y2p y2n vqp vqn qup qdn quantizer
cqu qup 0 10f
cqd qdn 0 10f

* DC paths for the floating virtual grounds, far below the loop bandwidth
rdcp xdut.vga y2p 1g
rdcn xdut.vgb y2n 1g

* AC injections: differential at the virtual grounds and at y2, common mode at y2 and at the CMFB node
ida1 0 xdut.vga dc 0 ac 0
ida2 xdut.vgb 0 dc 0 ac 0
idb1 0 y2p dc 0 ac 0
idb2 y2n 0 dc 0 ac 0
ica 0 xdut.cmc dc 0 ac 0
icb1 0 y2p dc 0 ac 0
icb2 0 y2n dc 0 ac 0

.include circuits/quantizer.spice

.control
set wr_singlescale
set wr_vecnames
* states 0, 1, 2: phi1, phi2, reset (with phi2)
foreach state 0 1 2
  if $state eq 0
    alter vs1 dc = 1
    alter vsr dc = 0
  end
  if $state eq 1
    alter vs1 dc = 0
    alter vsr dc = 0
  end
  if $state eq 2
    alter vs1 dc = 0
    alter vsr dc = 1
  end
  op
  let vg_cm = (v(xdut.vga) + v(xdut.vgb))/2
  let y2_cm = (v(y2p) + v(y2n))/2
  echo "op_$state: vg_cm = $&vg_cm y2_cm = $&y2_cm"
  * injections 0 to 3: differential at vg, at y2, common mode at the CMFB node, at y2
  foreach inj 0 1 2 3
    alter ida1 acmag = 0
    alter ida2 acmag = 0
    alter idb1 acmag = 0
    alter idb2 acmag = 0
    alter ica acmag = 0
    alter icb1 acmag = 0
    alter icb2 acmag = 0
    if $inj eq 0
      alter ida1 acmag = 1
      alter ida2 acmag = 1
    end
    if $inj eq 1
      alter idb1 acmag = 1
      alter idb2 acmag = 1
    end
    if $inj eq 2
      alter ica acmag = 1
    end
    if $inj eq 3
      alter icb1 acmag = 1
      alter icb2 acmag = 1
    end
    ac dec 40 1k 3g
    let vgd = v(xdut.vga) - v(xdut.vgb)
    let y2d = v(y2p) - v(y2n)
    let cmc = v(xdut.cmc)
    let y2c = (v(y2p) + v(y2n))/2
    wrdata loop_{$state}_{$inj}.txt vgd y2d cmc y2c
  end
end
.endc

.end
