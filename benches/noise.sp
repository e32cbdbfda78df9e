Input-referred noise of the Gm cell and int1, 1 Hz to 1 MHz

vdd vdd 0 {vdd}

* bias currents, and references through a real impedance
iibg 0 ibg 10u
iibi 0 ibi 10u
vcmgs vcmgs 0 0.55
rcmg vcmgs vcmg 1k
vcms vcms 0 0.5
rcm vcms vcm 1k

* The bridge's 1 kOhm per side sets the operating point but its noise belongs
* to the bridge row, so those resistors are noiseless. The NMOS output
* switches stay in and their noise counts.
vps vps 0 dc 0.45 ac 1
vns vns 0 dc 0.45
rp vps sp 1k noisy=0
rn vns sn 1k noisy=0
xswp sp vdd vp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn sn vdd vn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xgm vdd 0 ibg vcmg vp vn vgp vgn gm
xint vdd 0 ibi vcm vgp vgn y1p y1n rst int1
cdacp vgp 0 50f
cdacn vgn 0 50f

* int_rst low. A noiseless 1 GOhm across each Cint holds the operating point
* and is open above a few hundred Hz.
rdcp y1p vgp 1g noisy=0
rdcn y1n vgn 1g noisy=0
vrst rst 0 0

* int2 load in phi1
cffp y1p 0 0.42p
cffn y1n 0 0.42p

* KLU breaks .noise
.option sparse

.control
noise v(y1p,y1n) vps dec 20 1 1meg
setplot noise1
let psd = inoise_spectrum^2
let area = integ(psd)
let vn = 1e6*sqrt(area[length(area)-1])
let white = 1e9*inoise_spectrum[length(inoise_spectrum)-1]
let at10 = 1e9*inoise_spectrum[20]
echo "vn_uv = $&vn"

* spot densities show that the devices make noise (white floor, flicker)
echo "density_1mhz_nv = $&white"
echo "density_10hz_nv = $&at10"
.endc
.end
