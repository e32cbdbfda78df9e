Key readout design
==================

The readout turns the sign of a bridge difference into a bit. A column of 16 bridge cells shares
one regulated top and one replica bottom, and the logic selects one cell at a time. The selected
cell drives a telescopic Gm cell, whose output current and the DAC's return-to-zero current meet at
the virtual grounds of a continuous-time integrator (int1). A switched-capacitor integrator (int2)
with a proportional feed-in path follows, and two StrongARM comparators quantize its output to -1,
0 or +1. The logic accumulates q twice and flags the cell when the second sum reaches +-384.

With a DAC full scale VFS referred to the input, the second sum grows as n(n+1)/2 times vin/VFS,
so a decision takes about sqrt(768 VFS / |vin|) cycles. At VFS = 6 mV that is 136 cycles at
0.25 mV and 48 at 2 mV. The clock generator's window sets the DAC charge, so VFS in the circuit is

    VFS = I_dac * T_window / (Gm * T_clock)

and with 8 uA (dac bench), a 22.6 ns window (clockgen bench) and 0.47 mS (gm_cmfb bench) it
comes to about 7.7 mV at tt. The decide bench at tt and +2 mV took 54 cycles, which fits 7.7 mV.
All of these are schematic figures from the CI run that the README cites.

Blocks
------

Every block is one subcircuit in circuits/, with the reason for each size beside the device. The
column, the quantizer and the top (keyread) are parents that only the benches include. The whole
readout draws 0.70 mA from vdd at tt during a conversion (decide bench, schematic).

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
   * - bias
     - Cascoded PMOS copies of the host's 10 uA, one for each block
   * - bridge_cell, column
     - Four chains of li1, mcon and via (about 2 kOhm each) with an NMOS bottom switch and two
       output switches on sel. Cells 1 to 15 carry a fixed 1 % pattern (column_pattern.py)
   * - bridge_drive
     - Regulator with a low-threshold PMOS-input amplifier, holding the column bottom at 10 uA
       times 25 kOhm of poly, with a replica of the chain mix (0.625 R) below it
   * - gm
     - Telescopic, 8 low-threshold PMOS units a side (4,000 um2), n-well at vdd, PMOS and NMOS
       cascodes, two-pair CMFB
   * - int1
     - Two-stage Miller op-amp with a low-threshold pair, 1 pF of MIM on each side, differential
       reset
   * - dac
     - Two cascoded 8 uA sinks, steered to vgp, vgn or a dump held near 0.55 V
   * - int2
     - Single-stage OTA, Ci = 0.4 pF, Cs = Cff = 0.2 pF, low-threshold transmission gates on y1
   * - strongarm, quantizer
     - PMOS-input StrongARM with a threshold pair, output inverters and a NAND latch
   * - qref
     - Poly string on 10 uA: vcm 0.5 V, vcmg 0.55 V, vqp and vqn 20 mV either side of vcm
   * - clockgen
     - Kit cells: non-overlapping phi1 and phi2 with early phases, comparator clock and a DAC
       window gated off by int_rst

Levels and signs
----------------

The bridge outputs sit at 0.45 V, the Gm output and int1 input at 0.55 V, and y1, int2 and the
comparators at 0.5 V. vin is vp - vn, and a positive vin pushes more current into vgn, which
raises y1. Both int2 paths raise y2 for a positive y1, Cff at once and Cs after phi2. q = +1 sinks
the DAC current from vgn, which lowers y1, and the logic reads a second sum of +384 as a 1, which
means vin > 0. The loop coefficients (Cs/Ci = Cff/Ci = 0.5, Vq = 40 mV) come from the loop model in
model/budget.py, which picks the set with no extra cycles over the ideal count and the largest
threshold up to 0.8 VFS.

Clocking
--------

The comparators fire on the rising edge of clk, and their latches hold q until the next one. The
DAC window opens 2.0 to 2.8 ns after the rising edge (clockgen bench over the corners), once q is
valid, and closes on the falling edge. phi1 ends just after the falling edge, so int2's sample
holds this cycle's DAC charge, and phi2 runs to just after the next rising edge. The logic runs on the falling edge of clk.

Where the design departs from its plan
--------------------------------------

* The bridge regulator senses the column bottom, not the top. With the amplifier on the top, the
  pass device and the sense input met on one pin, so the loop closed inside the block and could
  not be broken for a loop-gain run. Holding the bottom at 0.25 V and returning through the
  replica gives the same 0.40 V drop and 0.45 V common mode, and the bottom switch no longer
  subtracts from the drop.
* Every block gets 10 uA from the bias block and makes its own mirrors and cascode gates, so no
  cascode bias crosses between blocks.
* The decide bench is a command, not a plain deck. ngspice hangs on an operating point with the
  Icarus model in the circuit, so the chain deviation comes from a separate drop deck at the same
  corner (see doc/failures/decide.rst).
* The int2 loop lies wholly inside its subcircuit, so int2_loop takes the loop gain from current
  injections at inner nodes and a two-port calculation (benches/int2_loop.py) in phi1, phi2 and
  reset. int1's and the Gm's loops each run through one real via resistor, which the loop benches
  open with ``alter`` and close again with a Tian probe.
