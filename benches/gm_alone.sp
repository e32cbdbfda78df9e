Gm cell alone: transconductance into held virtual grounds, and the lowest output level its NMOS cascodes hold
.param d1=0 d2=0 d3=0 d4=0

vdd vdd 0 {vdd}
.include front.inc

* small-signal input in series with the bridge outputs
vacp vp gp dc 0 ac 0.5
vacn vn gn dc 0 ac -0.5

* outputs held at qref's vcmg plus a bench shift, as int1's virtual grounds hold them
xgm vdd 0 ib_gm vcmg gp gn og on cmc cmg gm
vshift shift 0 dc 0
egp og shift vcmg 0 1
egn on shift vcmg 0 1

* CMFB closed through rloop, or opened with the sink gates held at their own level
rloop cmg cmc 1m
vhold hold 0 dc 0
rhold hold cmg 1e12

.control
op
let vcmg_v = v(vcmg)
let cmg_v = v(cmg)
echo "vcmg_v = $&vcmg_v"
set vcmg_s = "$&vcmg_v"
set cmg_s = "$&cmg_v"

* transconductance, outputs at vcmg
ac lin 1 1k 1k
let gm_ms = 1e3*mag(i(egn) - i(egp))
echo "gm_ms = $&gm_ms"

* Floor: CMFB opened at its operating point, outputs swept down together. The cascodes hold
* their sources (sp, sn) while saturated, so the floor is where sp follows a tenth of the output's
* move, which is where a cascode's gain has fallen to about ten.
alter @vhold[dc] = $cmg_s
alter @rhold[resistance] = 1m
alter @rloop[resistance] = 1e12
* 5 mV steps put the floor within 0.1 mV of 2 mV steps, in a quarter of the time.
dc vshift 0 -0.4 -5m
let out = v(og)
let follow = deriv(v(xgm.sp))/deriv(v(og))
let floor_v = 0
meas dc floor_v find out when follow=0.1 cross=1
echo "floor_v = $&floor_v"
let floor_margin_mv = 1e3*($vcmg_s - floor_v)
echo "floor_margin_mv = $&floor_margin_mv"

* How much of an output move reaches the cascodes' sources at the operating point
let nmos_follow = follow[0]
echo "nmos_follow = $&nmos_follow"
dc vshift 0 0.01 2m
let pmos_follow = deriv(v(xgm.dp))/deriv(v(og))
let pmos_follow = pmos_follow[0]
echo "pmos_follow = $&pmos_follow"
.endc
.end
