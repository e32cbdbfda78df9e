int1 and loop benches
=====================

The figures below are schematic figures from the int1_loop bench, as it ran
when each failure was found.

Loop gain could not be broken outside the cell
----------------------------------------------

Cint, the op-amp input and the op-amp output all meet on the ports, so a bench
cannot open int1's loops, and the same holds for the Gm cell's CMFB loop. We
drew a via between each loop's driver and its load (int1's output stage to
y1p and y1n, the Gm's CMFB diode to its sink gates). The loop benches set that
via to 1 TOhm with ``alter`` and close the loop again with a Tian probe (a
series voltage source and a shunt current source). The operating point and
every load are kept. The probe formula was checked against a loop of known
gain before use.

A failed measure voided the reset state
---------------------------------------

In reset the differential loop of int1 never reaches unity gain, so the
crossing measure found nothing and the whole run was voided. The benches now
measure a crossing only when the loop gain exceeds one somewhere, and report
180 deg otherwise. The open-loop gain is measured in phi1 only, where it does
cross unity.

Loop-break vias vanish on extraction
------------------------------------

A via is a plain wire in an extracted netlist, so the resistors that the loop benches opened with
``alter`` would not exist once int1 and the Gm cell are drawn. Device names are not kept either.
The two sides of each break are now separate pins of the cell (int1's op and on beside y1p and
y1n, the Gm's cmc beside cmg), joined by one net in the parent. The loop benches put the Tian
probe between the pins, which works the same on the schematic and the extracted netlist.

Wire-load capacitors in a drawn cell's schematic
------------------------------------------------

LVS refuses ideal elements in the schematic, and the estimated wire loads of int1 and the Gm
cell were ideal capacitors. A drawn block loses them anyway, since its extracted netlist carries
the real wiring capacitance, so they were removed from both schematics.

Unequal wiring on the differential nets
---------------------------------------

The first layout had the input pair, the second stage and one reset switch on the left of the
cell and the sensing pair on the right, and its Cint units ran P N N P. The differential nets
came out about 3 % apart in extracted capacitance (``signoff extract signoff/int1.toml`` on that
layout): vgp and vgn 64.2 and 62.2 fF, y1p and y1n 74.8 and 72.6 fF, op and on 52.1 and 53.8 fF.
int1 is now drawn as two mirrored halves, with the Cint units split P P and N N, and the pairs
agree to 0.31 % or better (Key readout design, Layout).

Gate straps of the input pair
-----------------------------

The pair keeps its A B B A centroid on the centre line, so its two gate straps cannot be mirror
images. With A's gates (vgp) on the top pads, vgp came out 0.79 % below vgn. With A on the bottom
pads it came out 0.60 % above, because the bottom strap sees more of the tail ring and the
substrate (both from ``signoff extract signoff/int1.toml`` on those drafts). We kept A on the
bottom pads and ran the vgn strap 2.5 um further, about 0.13 fF a micron, which leaves 0.09 %.

DRC on the first mirrored draw
------------------------------

The first mirrored draw had three kinds of DRC error. The o1 trunks left the pair 1.2 um from the
centre line, where the o1p landing came within 0.09 um of the drain via of column 4, so both
trunks now leave 1.6 um out, clear of the drain vias of both tracks. The stacked via from the
metal-4 y1 line down to the sensing gate had only 0.16 um2 of metal 3 (0.24 um2 at least), and
now has a 0.6 x 0.5 um pad. The metal-1 link between the second-stage ring and the NMOS row's ring
began 0.1 um from a source column, and now starts on that column.

Common-mode margin at cold_slow with int2's lighter load
--------------------------------------------------------

Once int2's capacitors were halved, the common-mode loop kept only 47.2 deg at cold_slow and
53.6 deg at ff (int1_loop at the six corners of the crossings configuration, extracted). The
loop crosses near 2 gm_s / (2 pi Cc), where gm_s is one sensing device and the 1:2 mirror
doubles it. With the old 4/1 um sensing devices (32 uS at cold_slow) that put the crossover at
23 MHz. The cmx diode (97 uS) drives the gates of five 8/2 devices, about 0.45 pF, so its pole
sits near 35 MHz and took about 34 deg at the crossover. The outputs and the Miller split cost
only a few degrees more. The mirror row is one common-centroid array of 8/2 units with the bias
and fixed loads, so a shorter CMFB mirror would have meant splitting that row.

We narrowed the sensing devices to 1/1 um instead. Each now gives about 18 uS, the crossover falls
to 15 MHz at cold_slow, and the margin is 58.6 deg there and 64.5 deg or more at the other five
corners, with the differential loop, noise, the 30-sample offset and power-up unchanged. A halfway
width of 2/1 um (23 uS, the extracted netlist with only the width edited) gave 54.3 deg at
cold_slow, too little room for changes in the bias. The smaller gm lets y1's common mode sit
further from vcm, up to 18 mV above it at cold_slow (13 mV before). There the sensing tail gives
10.8 uA while the CMFB loads want 5.0 uA from cmx, and the sensing pairs can only take up the
difference with y1 off vcm.
