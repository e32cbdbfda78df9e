Input-referred noise of the Gm cell and int1, 1 Hz to 1 MHz, fed by the bridge cell
.param d1=0 d2=0 d3=0 d4=0

vdd vdd 0 {vdd}
.include front.inc

* input referral source in series with vp
vac vp gp dc 0 ac 1

* Gm, int1 and the idle DAC
xgm vdd 0 ib_gm vcmg gp vn vgp vgn gm_cm gm_cm gm
xint vdd 0 ib_int1 vcm vgp vgn y1p y1n y1p y1n rst int1
xdac vdd 0 ib_dac vgp vgn 0 0 0 dac
vrst rst 0 0

* int_rst low. A noiseless 1 GOhm across each Cint holds the operating point
* and is open above a few hundred Hz.
rdcp y1p vgp 1g noisy=0
rdcn y1n vgn 1g noisy=0

* int2 load in phi1
cffp y1p 0 0.22p
cffn y1n 0 0.22p

* KLU breaks .noise
.option sparse

.control
noise v(y1p,y1n) vac dec 20 1 1meg 1
setplot noise1
set filetype=ascii
write noise_density.raw inoise_spectrum
let psd = inoise_spectrum^2
let area = integ(psd)
let vn_all = 1e6*sqrt(area[length(area)-1])
let white = 1e9*inoise_spectrum[length(inoise_spectrum)-1]
let at10 = 1e9*inoise_spectrum[20]
echo "vn_spectrum_uv = $&vn_all"

* spot densities show that the devices make noise (white floor, flicker)
echo "density_1mhz_nv = $&white"
echo "density_10hz_nv = $&at10"

* each device's share, which benches/noise_split.py sorts into blocks
setplot noise2
write noise_shares.raw
.endc
.end
