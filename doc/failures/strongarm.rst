StrongARM comparator
====================

The figures below are schematic figures from the comparator bench, as it ran
when each failure was found.

Kickback moved the threshold
----------------------------

With y2 driven through 1 kOhm and 100 fF and the references decoupled by 1 pF, a
+41 mV input (Vq + 1 mV) was decided as below the threshold at tt. When the tail
switches on, each input device forms a channel whose charge depends on its gate
voltage, so the inputs are pulled towards each other by an amount that scales with
the node capacitance. y2 was compressed by some 4 mV and the references by 0.5 mV.

We added a dummy device of 0.7 times the input size on every input gate, with its
source and drain on clkb, so that its channel disappears while the input device's
channel forms. The decoupling on vqp and vqn was cut to about 0.25 pF, close to
what int2 presents on y2 (Ci in series with the virtual-ground capacitance), so
that what is left of the kickback compresses signal and threshold alike.

SR latch memory at ff
---------------------

At ff every 1 mV case kept the previous q. The NOR latch was wired straight to
outa and outb, and a NOR input's capacitance depends on the state of the other
input, so the two sides of the latch were loaded differently whenever q held a
value. The regeneration at ff is slow enough for that to decide. Both outputs
now drive equal inverters, and the inverters drive a NAND latch.

Threshold against the reference common mode
-------------------------------------------

At ss and ff every case at Vq - 1 mV or Vq + 1 mV went the same way. qref's
levels follow the poly resistor corner (vcm is 0.548 V at ss and 0.446 V at ff),
while the bench held y2 at 0.5 V, so the signal pair and the threshold pair ran
at different gm. int2 holds y2 at vcm with its own CMFB, so the comparator bench
now centres y2 on vcm as well.
