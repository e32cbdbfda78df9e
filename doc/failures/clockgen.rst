Clock generator
===============

The figures below are schematic figures from the clockgen bench, as it ran
when each failure was found.

Non-overlap at ff
-----------------

With three delay cells ahead of the early tap the smallest gap between a phi1 and
a phi2 output was 1.01 ns at ff, too close to the 1 ns floor. The chains now have
four cells ahead of the early tap.

Window start against the comparator
-----------------------------------

In this model set the kit cells come out slightly faster at ss (-40 C) than at tt,
while the comparator needs 1.9 ns at ss for a 1 mV overdrive. With four delay cells
the window opened at 1.9 ns at ss, so the previous q could reach the DAC. The window
path now has six cells.

Window start against the comparator, fed from clockgen
------------------------------------------------------

With the comparator bench clocked from clockgen itself and the quantizer loading the DAC's
steering gates, q was valid only 40 ps before the window opened at ss (six cells), where the
comparator takes 1.96 ns from its clock. The delay cells come out at only 0.3 to 0.4 ns each in
this model set, against the 1.0 ns at ss that the plan assumed. The window path now has ten
cells, which leaves 1.3 ns at ss and shortens the window at tt from 22.6 to 21.0 ns. The DAC was
sized against the shorter window (comparator and clockgen benches, schematic, at tt, ss, ff).
