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
