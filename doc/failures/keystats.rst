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

Die offsets drawn on another circuit
------------------------------------

In the clean-clone CI run the 20 die offsets had a sigma of 0.20 mV and a mean of +98 uV, while
the offset row gave 0.361 mV over its 30 samples. The die deck was not the offset bench's
circuit: it held the selected cell alone (see above), no clock generator, and sat inside a
subcircuit of its own. The kit draws the mismatch of each device in the order of the netlist, so
the same seed gave every device of the Gm cell, int1 and the DAC another draw than in the offset
bench, and the 20 dies were a sample of their own. Over the same 20 seeds (1 to 20) at tt the
offset bench gave a sigma of 0.357 mV and the old die deck 0.248 mV, with no seed agreeing.
Over 100 seeds the old die deck gave 0.320 mV, close to the offset bench's own spread, so the deck
was not biased. Its seeds 11 to 30, which keystats used, happened to give 0.20 mV, and the key
statistics rested on that draw instead of the one that the offset row measures.

The die deck is now the offset bench's circuit, taken from benches/offset.sp up to its control
block, with the seed of the offset bench's sample of the same number (1 to 20). It keeps the
servo operating point that the offset bench uses to find its bracket, which lands within 10 nV of
the bisection's balance. Only the clock generator and its loads are left out. They come after the
DAC in the netlist, so every other device keeps its draw (the balances of a die agreed to the
printed 1 nV with and without them), and they took 60 % of a die's run, 9.4 s against 3.6 s for
the two conditions of a crossing (the note on gmin stepping below names the runs). The row die_offset_sigma holds the 20 dies' sigma at tt within
the 95 % range of a 20-sample sigma at the offset bench's 300-sample figure, so a die deck that
draws another sample, or a narrower one, fails it.

One share for both DAC states
-----------------------------

The first dies with the loop's share took the counted shares of +1 and -1 as they came, 0.1386
and 0.1388 at tt. Each multiplies a whole DAC step of about 14 mV at the input, so the difference
of two counts of a noisy run put 1.1 uV into every die and every condition (the largest
difference from the offset bench's samples was 1.17 uV in the first ``make die-offsets`` run). At the threshold the loop's mean q is
zero, so +1 and -1 take one share, the mean of the two counts, as in the offset bench.

The states of a die without gmin stepping
-----------------------------------------

The times in this note and the one above come from die 0 of a keystats run at 1.62 V and 85 C on
this revision, its deck and variants of it run by ngspice alone while other simulations shared the
machine, so they compare with each other and not with CI's. With the whole circuit the die deck
takes 1.4 s an operating point, all of it gmin stepping. We tried a plain Newton start (it fails and steps gmin anyway, 13.6 s a die), node sets from a
nominal operating point (every operating point still stepped gmin, 15.0 s), a DC sweep of qup and
qdn from the first state (every point stepped gmin, 20 s), the same sweep in 0.135 V steps (53 s),
and fewer or larger gmin steps (gminsteps 1, 3, gminfactor 100 or 1000, no saving, and gminsteps 3
ended on a wrong balance). The servo loop holds int1's whole open-loop gain, so Newton iterations
do not converge from anywhere but close to the balance. The die decks keep three operating points
a condition with noopiter.
