Bias design failures
====================

The figures below come from the gm_alone and power_up benches at tt, ss, ff and the three
crossings (``signoff sim crossings/crossings.toml``), with the bias as a schematic and the Gm cell
and int1 extracted, as they ran when each failure was found. They concern the PTAT core that feeds
the Gm cell.

Host share beside the core, with a start-up device
--------------------------------------------------

The first core gave half of ib_gm from the host's mirror and half from a separate beta multiplier,
summed under ib_gm's cascode. The start-up device ran from core_gate to core_mirror with its gate
on ibias, so that it would turn off once core_mirror reached its running level. The Gm met its
range (0.396 mS at hot_fast, 0.585 mS at cold_slow), but power_up took 3.6 us at hot_typical
(0.74 us before) and 1.8 us at ss. The start-up device stops conducting at ibias less its own
threshold, where the core's NMOS diode still carries only a few nA, and from there the core grows
on its own loop gain, which is slow at such currents. A low-threshold start-up device gave 2.9 us.
The start-up device is gone: a tenth of ibias now always pulls on core_gate (xseed), so the
loop has no zero-current solution, and the core's output replaces the host's share.

Core devices of 20/2
--------------------

With the seeded core built from 20/2 units (nine on core_gate), power_up took 1.36 us at ss
against 0.90 us before. During the supply ramp the gate capacitance couples core_gate up with vdd
faster than the 1 uA seed can pull it down, so the core only starts at the end of the ramp. Units
of 10/1 brought it to 1.09 us but double the copies' mismatch, since the copies run at a gm/Id
near 15. The units are now 14/1.4 (1.15 us at ss).

Core resistor of high_po
------------------------

With high_po in the core the Gm needed 1.40 times the hot_fast current at ff, since both corners
run at 85 C and differ in the sheet. For 0.40 mS at hot_fast the output floor margin at ff fell
to 85 mV (123 mV before). n diffusion moves 10 % with the res corner against 14 % for high_po,
which brings the ratio to 1.31 and the floor margin to 96 mV for the same gm at hot_fast. Its
larger temperature coefficient costs some of the core's rise with temperature, which the seeded
core has to spare.

Whole of ib_gm from a core at the pair's current density
--------------------------------------------------------

A core whose devices copy the Gm pair's W/L and current density (pfet_01v8_lvt, L = 4) holds
the pair's gm near a constant over the core's resistor. It met the range (0.408 to 0.569 mS), but
a gm that follows 1/R is highest at ff, where res is low, and the Gm then needed 14.1 uA there,
which left 73 mV of floor margin.
