Whole-circuit decision bench
============================

Operating point with the logic in the circuit
---------------------------------------------

The first deck took the chain deviation from an ``op`` of the whole circuit, then ran the
transient with the logic in the same ngspice process. ngspice never returned from the ``op``
with the d_cosim instance present, and a second transient after ``reset`` did not restart the
Icarus model. The bench is now a command (benches/decide.py). It runs the drop deck first, with
the logic's reset state held by resistors, and then the conversion deck in a fresh ngspice with
the deviation that the drop deck gave.

Twelve seconds of CPU a cycle
-----------------------------

The first conversion took 23 s of CPU a cycle at the global reltol of 1e-4 and 11 s at 1e-3. The
log showed that ngspice lowers trtol from 7 to 1 wherever an XSPICE device appears, so every
clock edge was cut into many more time points than the analog circuit needs. The conversion deck
sets ``xtrtol`` back to 7 and reltol to 1e-3, and a cycle now takes 3.9 s at tt (271 s for the 69 cycles of a +2 mV conversion, run alone). The bridges'
own edges are 0.2 ns and the kit buffers shape them further, so no digital timing rests on the
tighter truncation.

A check of the looser reltol was made at tt and +0.25 mV. The same conversion with reltol 1e-4
decided in 153 cycles and with 1e-3 in 154, both with the right bit.

Time points set by the step limit
---------------------------------

A conversion spent about 167 time points a cycle at tt. Binning them by the phase of the cycle
showed a flat floor of five points every 2.5 ns outside the clock edges, which is the 0.5 ns step
limit and not the circuit. With a 2 ns limit the +-0.25 mV conversions at tt decided in 135 and
136 cycles against 134 and 135 with 0.5 ns, both with the right bit, for 2.4 against 2.8 s of CPU
a cycle (runs with the drawn Gm cell and int1 extracted, two at a time on a loaded machine). The
deck keeps the 2 ns limit. The lowest Gm output common mode that the run sees came out 16 mV lower
with it (0.488 against 0.504 V), so the headroom row reads the coarser run, which errs on the
safe side.

A looser reltol for CI time
---------------------------

With the model and keystats benches in, the first clean-clone CI run took 2165 s, above its
30-minute aim, and the conversions are most of its CPU. The conversion deck was tried at reltol 2e-3 and
3e-3 on a copy of the project (signoff sim, tt, +2 mV, three runs at once): 2.29 and 2.42 s of CPU
a cycle against 4.15 s at 1e-3, and 49 and 50 cycles against 48. At 2e-3 the +-0.25 mV runs at
the three corners (six at once) gave 136 and 141 cycles at tt, 126 and 127 at ss and 151 and 148
at ff, against 136, 135, 126, 126, 147 and 146 at 1e-3 in the CI run, every bit still right.
The +0.25 mV count at tt moved by six cycles (4 %), a loss of accuracy on the specification's
defining row that we did not trade for CI time, so the deck stays at 1e-3. The next clean-clone
run of the same circuits took 1761 s, so CI lands near its aim, on one side or the other.

Solver and charge tolerance for CI's CPU budget
-----------------------------------------------

CI's CPU must stay within 250 times the reference deck's on the same machine, and the
whole-circuit conversions take most of it. A profile of 20 cycles at tt (+2 mV) showed three
quarters of the CPU in device evaluation and a fifth in factoring the matrix, at about 150 time
points a cycle and 5.4 Newton iterations a point. KLU in place of the default sparse solver cut
the factor and solve time from 42 to 11 s and the whole run by a third, with the same time points
and iterations. The +-0.25 mV conversions at tt then decided in 135 and 136 cycles, as before, so
the conversion deck uses KLU (signoff sim, tt, run alone beside other work).

A charge tolerance of 1e-13 C in place of 1e-14 took the time points a cycle down by two thirds,
but the +-0.25 mV conversions at tt decided in 143 and 149 cycles, and 1e-12 gave 142 and 212
(every bit right, except that 212 is past the row's 200). int1 integrates about 6 fC a cycle at
0.25 mV, so a tolerance of that order no longer holds the integral. The deck keeps the default.

A step limit of 5 ns and of 25 ns in place of 2 ns gave 134 and 135, and 135 and 135 cycles at
+-0.25 mV and tt, with 5.3 to 5.6 s of CPU a cycle against 4.7 s for 2 ns in an earlier run on the
same loaded machine (signoff sim, two conversions at a time beside other work). The saving, if
any, was below the spread that the machine's load gives, so the deck keeps 2 ns.

