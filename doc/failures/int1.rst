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
