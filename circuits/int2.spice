* Second integrator: fully differential switched-capacitor integrator with cross-coupled feed-in
.subckt int2 vdd vss ib vcm y1p y1n y2p y2n p1 p1b p1e p1eb p2 p2b p2e p2eb rst

* bias from the 10 uA input
mb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
mb1 bp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
mb2 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA: lvt PMOS pair, 30 uA a side, NMOS loads set by the CMFB
mt tail bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* The pair sits in its own n-well at the tail, so that its Vsg stays low enough for the
* tail at ss, -40 C and 1.62 V with the inputs at 0.5 V.
m1 y2p vga tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
m2 y2n vgb tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
mn1 y2p cmc vss vss sky130_fd_pr__nfet_01v8 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
mn2 y2n cmc vss vss sky130_fd_pr__nfet_01v8 w=9 l=1.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* CMFB: two sensing pairs against vcm, 15 uA each, into a diode
* Narrow sensing devices halve the loop gain, which the lighter capacitors would otherwise
* push up to a phase margin near 48 degrees at tt.
* The diode is 0.53 of a load rather than 0.5, because it runs at a higher drain voltage
* than the loads; this centres y2 on vcm at tt.
mtc1 tc1 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
mtc2 tc2 bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
mc1 cmd y2p tc1 tc1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
mc2 cmc vcm tc1 tc1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
mc3 cmd y2n tc2 tc2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
mc4 cmc vcm tc2 tc2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
mcd cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
* dummy diode, so that both halves of each sensing pair see the same drain voltage
mcx cmd cmd vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1.5 ad=1.392 as=1.392 pd=10.18 ps=10.18

* integrating capacitors, 2 x 0.1 pF units a side
* Units of 7 x 7 um rather than 0.2 pF put the phi2 loop near 97 MHz at tt, which settles
* Cs to 0.1 % at ff, 85 C and 1.62 V, where the OTA's gm is lowest.
xcip1 vga y2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcip2 vga y2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcin1 vgb y2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcin2 vgb y2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* sampling capacitors, one unit a side
xcsp slp srp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn sln srn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* feed-in capacitors, cross-coupled so that y1 > 0 raises y2 at once
xcfp y1p vgb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcfn y1n vga sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* y1 sampling switches on phi1, lvt transmission gates sized at ss over 0.2 to 0.8 V
* The PMOS sits in its own n-well on the y1 side. With the well at vdd its body effect left
* both devices nearly off near 0.8 V at ss, -40 C and 1.62 V (about 30 kOhm).
msnp y1p p1 slp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
mspp y1p p1b slp y1p sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
msnn y1n p1 sln vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
mspn y1n p1b sln y1n sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bottom plates to vcm on early phi1
mbp srp p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mbn srn p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top plates to vcm on early phi2
* Tying them to vcm rather than to each other keeps the plates from floating at power-up.
mtnp slp p2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mtpp slp p2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
mtnn sln p2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mtpn sln p2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charge into the virtual grounds on phi2, Csp on the y2p side
mvp srp p2 vga vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mvn srn p2 vgb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset: each Ci shorted, which puts the OTA in unity feedback
xri rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1
mrnp vga rst y2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mrpp vga rstb y2p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
mrnn vgb rst y2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mrpn vgb rstb y2n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw1 vga vss 5f
cw2 vgb vss 5f
cw3 slp vss 4f
cw4 sln vss 4f
cw5 srp vss 4f
cw6 srn vss 4f
cw7 tail vss 3f
cw8 cmc vss 3f
cw13 cmd vss 2f
cw9 tc1 vss 2f
cw10 tc2 vss 2f
cw11 bp vss 3f
cw12 rstb vss 2f
.ends int2
