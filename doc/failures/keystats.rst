Key statistics
==============

Twenty dies in one deck
-----------------------

The first keystats bench put the readouts of all 20 dies into one deck under mismatch, so that
three operating points would give every die's offset at once. Two dies parsed in 15 s against
about 4 s for one, and twenty had taken 5 GB and twelve minutes of CPU without reaching the first
operating point when the run was stopped. Under mismatch the kit gives every device a model of its
own, and the parse grows faster than the device count. Each die is now a run of its own with a
seed of its own, and takes 3.6 s with the three operating points. The run reads the die at the
bench's condition and then at 1.8 V and 27 C, so the golden read keeps the die's sample without a
second parse.

The whole column in every die
-----------------------------

The die deck first held the whole column of 16 cells, as the offset bench does. The 15 cells
that are not selected carry no current and do not move the offset, but under mismatch they
doubled the parse time (7.0 s a die). The die deck now holds the selected cell alone.

The cells in twenty columns
---------------------------

The first deck for the cells' own differences held twenty columns, each with its front and its 16
cells, and selected one cell position across all of them per operating point. Every operating
point fell back to gmin stepping (the bias block and the bridge drive do not converge from zero,
and the 15 idle cells of each column leave their chains floating), and the 32 operating points of
two conditions took 490 s. One deck with 320 fronts and one cell each did not reach its first
operating point in 10 minutes, and node sets cost more than they saved once a deck held more
than one die, because ngspice clears a row of the matrix for each node set on every load in the
first iterations.

The bench now keeps one front and one selected cell, and alters the cell's resistors from one
cell to the next. Node sets from the nominal cell's operating point, found by a short first run,
bring each operating point down to about 8 Newton iterations, and the 640 cells of two conditions
take about 4 s. A reset after alterparam would re-parse the deck, 65 ms a cell.

The states of a die by a DC sweep
---------------------------------

We tried to reach the DAC's three states of a die in one DC sweep of the q level, so that only
the first point would need gmin stepping. Every point of the sweep failed its Newton iterations
and fell back to a whole operating point, and 20 points took 13,710 iterations against 1,889 for
the three operating points. An operating point by transient (optran) ended away from the balance.
The die decks keep their three operating points with noopiter.
