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

Full scale of 7.7 mV at tt
--------------------------

Two 8 uA sinks were sized against a Gm of 0.5 mS and a 19 ns window, which
gave the 6.1 mV that the dac bench printed. With the real Gm cell (0.47 mS)
and the clock generator's window (22.6 ns at the time) the full scale was
7.7 mV at tt. The DAC now moves a third of ib_dac on each side, and the offset
bench measures the full scale on the front end, with the extracted Gm cell and
int1 and the window of its own corner: 6.00 mV at tt with the 21.0 ns window of the ten-cell delay chain,
and 5.29 to 7.04 mV over tt, ss, ff and the three crossings.

Common-mode kick of 85 mV on vgp and vgn
----------------------------------------

Each sink took its whole 8 uA from one side, so half of it left vgp and vgn as
common-mode current. In a conversion their common mode fell from 0.55 to about
0.465 V in every window with q nonzero, and the Gm's 5 MHz common-mode loop
needed most of the next half cycle to bring it back. We replaced the two sinks
with one cascoded NMOS sink and one cascoded PMOS source that are steered
together. For +1 the sink takes 3.3 uA from vgn while the source puts 3.3 uA
into vgp, and for -1 the sides swap. The common-mode current is only their
mismatch, 5 nA at tt, and the dac bench gives 0.1 fC of common-mode charge per
window at tt and at most 0.66 fC over the corners (3.0 fC in 30 mismatch
samples), against 180 fC before. Because +1 and -1 use the same two devices,
their charges differ only through the switches (0.025 % sigma in 30 samples).

DAC match that could not fail
-----------------------------

The dac bench fed the DAC from an ideal 10 uA source and held its outputs at
an ideal 0.55 V, and it ran without a mismatch draw, so the two sinks matched
by symmetry. The bench now takes ib_dac from the bias block, holds the outputs
at a buffered copy of qref's vcmg through 2 kOhm each, and prints
``mismatch_pct`` for a mismatch run.

Offset bench on the window of tt
--------------------------------

The offset bench added the DAC term with a fixed duty of 22.6 ns in 50 ns at
every corner, and it never measured the full scale. The window has since moved
to between 19.8 and 22.1 ns over the corners. The bench now runs one cycle of
the clock generator before its bisections, takes the duty from it, and prints
``vfs_mv`` from the +1 and -1 balances.

The window of the corner at eight times the CPU
-----------------------------------------------

The dac bench took its window as a fixed pulse of the tt clock generator at every corner. Driving
the DAC from the clock generator itself for the whole run gave the corner's window but took about
100 s of CPU a run against 13 s, and the bench runs 30 mismatch samples. The bench now runs the
clock generator for one cycle, measures its window, and repeats that window from a pulse source
in the main transient, with the clock stopped (21.7 ns at ss and 22.1 ns at ff against 21.0 ns at
tt). The main transient was also cut from ten cycles to seven. With the clock generator in the
netlist it still took about 48 s, so the 30 mismatch samples of the common-mode charge moved to
the offset bench, which already draws them with the corner's window: the worse state's DC
common-mode current times the window (signoff sim, tt).
