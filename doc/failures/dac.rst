DAC
===

The figures below are schematic figures from the dac bench, as it ran
when each failure was found.

ib pin at 1.14 V at ss
----------------------

The ib pin is the cascode gate, one resistor drop above the gate of the long
(2/6) mirror units. With 30 kOhm and regular-threshold cascodes the pin sat at
1.07 V at tt and 1.14 V at ss, -40 C, too close to the bias block's output
limit at 1.62 V. The cascodes are now nfet_01v8_lvt and the resistor 15 kOhm.
The pin sits at 0.87 to 0.97 V, the sinks keep about 0.32 V on their drains,
and a 50 mV drop of the virtual ground still moves the sink current by less
than 0.03 % at every corner.
