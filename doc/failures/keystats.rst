Key statistics
==============

Twenty dies in one deck
-----------------------

The first keystats bench put the readouts of all 20 dies into one deck under mismatch, so that
three operating points would give every die's offset at once. Two dies parsed in 15 s against
about 4 s for one, and twenty had taken 5 GB and twelve minutes of CPU without reaching the first
operating point when the run was stopped. Under mismatch the kit gives every device a model of its
own, and the parse grows faster than the device count. Each die is now a run of its own with a
seed of its own (the same seed at every supply and temperature, so a die keeps its sample), and
takes 3.6 s with the three operating points.

The whole column in every die
-----------------------------

The die deck first held the whole column of 16 cells, as the offset bench does. The 15 cells
that are not selected carry no current and do not move the offset, but under mismatch they
doubled the parse time (7.0 s a die). The die deck now holds the selected cell alone.
