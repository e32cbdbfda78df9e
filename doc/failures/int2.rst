Second integrator
=================

The figures below are schematic figures from the int2_step and int2_loop benches, as they ran
when each failure was found.

Low OTA gain
------------

The first pair (W = 10, L = 0.5 of pfet_01v8_lvt) had a gds of 8 uS at 20 uA,
which left an OTA gain near 17 and a loop gain of 8 in phi2. The pair is now
W = 20, L = 1 and the loads L = 1.5.

Output common mode off by 20 to 35 mV
-------------------------------------

The CMFB sensing devices on y2 drained into ground and those on vcm into the
diode, and the diode runs at about 0.7 V against 0.5 V on the loads. Both
differences shift the balance point. The y2 side now drains into a matching
diode, and the diode is sized 0.53 of a load instead of 0.5, which puts y2 at
0.502 V at tt (0.548 V at ss, where vcm is 0.548 V).

Settling
--------

With a 40 uA tail the phi2 loop crossed at 52 MHz and y2 was 0.28 % short of its
final value at the next rising edge. The tail is now 60 uA and the crossing
66 MHz.

Floating top plates at power-up
-------------------------------

The top plates of Cs were shorted to each other in phi2 and had no DC path, so
the operating point left them near ground. The first phi1 then kicked vcm down by
45 mV, and vcm needs some 100 ns to recover through the string. The top plates
now go to vcm in phi2.

y1 switch resistance at ss
--------------------------

The first transmission gates (NMOS W = 2, PMOS W = 4, PMOS well at vdd) measured
0.9 kOhm at tt but 29 kOhm at ss near y1 = 0.8 V, where both devices are close to
threshold. The PMOS now sits in a well tied to its y1 terminal, and both devices
are twice as wide.

Settling at the hot crossings
-----------------------------

At ff, 85 C, 1.62 V with res and cap high, int2 settled to 0.46 % by the end of phi2, against the
0.1 % of the project's own row (0.0069 % at ss, -40 C, res low), from the crossings record. The
OTA's gm falls with temperature at a fixed bias, and its time constant grew from about 2.3 ns at
tt to 3.3 ns. A tail of 90 uA in place of 60 uA (loads scaled with it) brought the error to
0.11 %, still over the row, and cut the common-mode margin from 60 to 49 degrees at tt (int2_step
and int2_loop on that variant, through crossings/crossings.toml at all six corners), so it was
not kept. The shortfall is an incomplete transfer of Cs, which scales the sampled path's
coefficient by 0.995 and moves no decision (the +-0.25 mV conversions at that crossing decide
correctly, doc/crossings.rst). It stands in signoff/pending with its figure.

Switch-resistance sweep at ten minutes a run
--------------------------------------------

The int2_step bench took about 400 s of CPU at tt, nearly all of it in the DC sweep of the y1
switches' on-resistance. With phi1 held and the comparators latched, every one of its 66 points
failed plain Newton and fell back to gmin stepping, and holding int2 in reset or raising the
iteration limit did not change that. KLU factors each gmin step far faster, and the same sweep
took 117 s with the same worst resistance (0.398 kOhm at tt), so the bench uses KLU.

At hot_fast the phi2 loop crossed at 45.6 MHz against 64.5 MHz at tt, and the tail of y2 fell
with a time constant of 3.3 ns, where 0.1 % in the 20 ns left of phi2 asks for about 2.7 ns. Two
more changes were tried on a copy of the project (int2_step and int2_loop, schematic, through
crossings/crossings.toml at the six corners):

.. list-table::
   :header-rows: 1

   * - Change
     - Settling error at hot_fast
     - Result
   * - 3 uA more into ib_int2 from an ideal source in a copy of the deck
     - 0.09 %
     - just inside, but a current that rises with temperature is only 0.95 of its tt value there,
       so tt would need a quarter more current, with the 90 uA tail's loss of margin
   * - every capacitor a 7 x 7 um unit (Ci 0.2 pF, Cs and Cff 0.1 pF), CMFB sensing devices 2/0.5
     - 0.017 % (0.069 % at ff)
     - phi2 loop at 96.6 MHz at tt, common-mode margin 55.3 degrees at tt

The halved capacitors mend the row in the block benches, and the steps through Cff and Cs fall by
0.7 % as the strays weigh more.

Common-mode margin with the halved capacitors
---------------------------------------------

With the halved capacitors in the design and the CMFB's sensing devices kept at 4/0.5, the
common-mode loop crossed at 123 MHz in phi1 at tt with 48.1 degrees of margin, against 60 before
(int2_loop, schematic, tt, hot_fast and cold_slow through crossings/crossings.toml). The lighter
outputs had doubled the loop's gain-bandwidth. Sensing devices of 2/0.5 halve the CMFB's gm and
give 55.3 to 66.8 degrees over tt, ss, ff and the three crossings, with the differential margin
at 87.8 degrees or more. int2_step on the same tree gave a settling error of 0.069 % at ff and
0.026 % at hot_fast, where the 0.4 pF design missed with 0.463 %.

