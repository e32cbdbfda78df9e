Bridge drive
============

The figures below are schematic figures from the bridge_loop bench, as it ran
when each failure was found.

Reference current 9 % low
-------------------------

The first cut took the 5 uA PMOS bias from a single nfet of half the width
of the ib diode (2/2 against 4/2). The narrow device carried 4.5 uA instead
of 5 uA, and the reference, the bottom and the drop all came out 9 % low at
tt (bottom 0.225 V, drop 0.368 V). Every NMOS and PMOS mirror is now built
from one 2/2 unit, repeated as separate instances for the ratios, and the
bottom sits at 0.250 V.

Loop could not be opened
------------------------

With the error amplifier sensing the top, the pass device and the amplifier
input met on the same pin, so the loop closed inside the block and no
testbench could break it for a loop-gain run. The amplifier now senses the
column bottom against 10 uA in a 25 kOhm poly resistor (0.25 V). The loop
runs out through top and back through bot, and bridge_loop breaks it at the
top pin with a Middlebrook injection. The drop is now 0.25 V times the
chain-to-replica ratio, so the bottom switch no longer subtracts from it. The
top sits at 0.65 V plus the switch drop (about 9 mV at tt).

ib pin above 1 V at ss
----------------------

With 20 kOhm between the ib pin and the mirror gate, the pin sat at 0.97 V
at tt and 1.02 V at ss, -40 C, which eats into the bias block's cascode
headroom at 1.62 V. The resistor is now 15 kOhm, and the pin sits at 0.87 to
0.97 V over the corners with the fold sinks still near 0.27 V.
