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
