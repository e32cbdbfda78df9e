Key readout design
==================

The readout turns the sign of a bridge difference into a bit. A column of 16 bridge cells shares
one regulated top and one replica bottom, and the logic selects one cell at a time. The selected
cell drives a telescopic Gm cell, whose output current and the DAC's return-to-zero current meet at
the virtual grounds of a continuous-time integrator (int1). A switched-capacitor integrator (int2)
with a proportional feed-in path follows, and two StrongARM comparators quantize its output to -1,
0 or +1. The logic accumulates q twice and flags the cell when the second sum reaches +-384.

With a DAC full scale VFS referred to the input, the second sum grows as n(n+1)/2 times vin/VFS,
so a decision takes about ``sqrt(768 VFS / |vin|)`` cycles. At VFS = 6 mV that is 136 cycles at
0.25 mV and 48 at 2 mV. The clock generator's window sets the DAC charge, so VFS in the circuit is

    VFS = I_dac * T_window / (Gm * T_clock)

The DAC moves 6.7 uA between the two virtual grounds (a third of its 10 uA in the sink and a third
in the source), the window is 21.0 ns at tt and the Gm cell gives 0.46 mS, which comes to 6.0 mV
(offset and gm_alone benches in the CI run that the README cites).
The offset bench measures VFS directly, from the input that balances the DAC steered to +1 and to
-1, times the window duty of a clockgen transient in the same run. Since the DAC current is a
fixed share of ibias and the Gm pair runs near weak inversion, VFS follows the Gm's gm/Id and
rises with temperature, from about 5.3 mV at ss, -40 C to 7.0 mV at ff, 85 C. A DAC current that
tracks the Gm's transconductance would flatten that, but the decision cycles move only with the
square root of VFS (7 % over that spread), and a replica or constant-gm bias would bring its own
mismatch and noise, so we kept the fixed share.

Bias contract
-------------

The host makes ibias as a 1.2 V bandgap voltage over 120 kOhm of the kit's high_po resistor on
the same die (README, ports). Every level inside the readout is ibias times another high_po
resistor: the bridge bottom (25 kOhm, 0.25 V), vcm and vcmg from the qref string, and the
thresholds. Sheet and temperature then cancel, and the levels hold over the corners while ibias
itself moves by about +-12 % with the sheet. Every bench models the host this way
(benches/host.inc), and the block benches take their levels from the real bias block, qref, the
bridge drive and the column (benches/front.inc), not from fixed sources.

Blocks
------

Every block is one subcircuit in circuits/, with the reason for each size beside the device. The
column, the quantizer and the top (keyread) are parents that only the benches include. The whole
readout draws 0.695 mA from vdd at tt during a conversion (decide bench in the CI run that the
README cites, extracted core).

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
       cascodes, two-pair CMFB. Drawn (layout/gm.tcl)
   * - int1
     - Two-stage Miller op-amp with a low-threshold pair, 1 pF of MIM on each side (two units),
       differential reset. Drawn (layout/int1.tcl)
   * - dac
     - Push-pull pair of a cascoded NMOS sink and a cascoded PMOS source of 3.3 uA each,
       steered together: +1 sinks from vgn and sources into vgp, -1 the reverse, and 0 sends
       both to one dump held near vcmg. The common-mode current is only their mismatch
   * - int2
     - Single-stage OTA, Ci = 0.4 pF, Cs = Cff = 0.2 pF, low-threshold transmission gates on y1
   * - strongarm, quantizer
     - PMOS-input StrongARM with a threshold pair, output inverters and a NAND latch
   * - qref
     - Poly string on 10 uA: vcm 0.5 V, vcmg 0.55 V, vqp and vqn 20 mV either side of vcm
   * - clockgen
     - Kit cells: non-overlapping phi1 and phi2 with early phases, comparator clock and a DAC
       window that opens ten delay cells after the rising edge, closes on the falling edge and
       is gated off by int_rst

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
DAC window opens about 3.5 to 4.5 ns after the rising edge, 1.3 ns or more after q is valid
(comparator bench over the corners), and closes on the falling edge. phi1 ends just after the falling edge, so int2's sample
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
  reset.
* int1's and the Gm's loops each pass between two pins of the cell that the parent joins (int1's
  op beside y1p, the Gm's cmc beside cmg). The loop benches put a Tian probe between them, which
  works the same on the extracted netlists.
* The DAC is a push-pull pair rather than two sinks. With sinks alone half the DAC current left
  the Gm outputs as common mode, which pulled them 85 mV down in every window (R24).
* The model bench compares noiseless conversions, since the transistors are silent in a
  transient, and the noise density and the readout offsets enter only the keystats bench. int2's
  coefficients are the ratios of its MIM units in the netlist, and the quantizer thresholds are
  qref's levels at the operating point, both read at each corner rather than from a transient.
* The key statistics give each die (16 cells) one readout offset, a mismatch sample simulated at
  the bench's supply and temperature, rather than a normal draw for each cell. A column shares
  one readout, and a die simulated at 1.8 V and 27 C and at another condition keeps its sample,
  so the flips are the circuit's own drift (doc/model.rst).
* The key statistics draw each cell as the li1, mcon and via deviations of its four chains and
  simulate its difference at each supply and temperature, rather than drawing one difference that
  holds everywhere. The three elements have different temperature coefficients, so a cell's
  difference drifts and can change sign on its own.
* The noise row's figure leaves out the bridge. The bench feeds the Gm from the real cell, and
  benches/noise_split.py sorts the integrated noise by device into the row's part and the
  chains, switches and drive, which the error budget carries as terms of their own.

Layout
------

The Gm cell and int1 are drawn by short Magic scripts that place the kit's device generators
(``make layout``). Every bench in signoff/keyread.toml then simulates their extracted netlists,
with their wiring capacitance in place of the estimated loads.

The Gm cell (212 x 150 um) has its 16 input units, each 5 fingers of 25/4, in two rows of eight
as ABBAABBA over BAABBAAB, with a dummy at each row end, an n-tap guard ring at vdd and a tap strip
between the rows. vp and vn run on mirrored tracks between the rows and dp and dn leave on
metal-3 lines of equal length, so the extracted capacitances of the two sides agree within 1 %
(``signoff extract signoff/gm.toml gm``, build/extracted/gm.spice).
The NMOS sinks and the CMFB sinks are interleaved in one row with dummies inside a p-tap ring.

int1 (105 x 53 um) has its pair as dummy, A, B, B, A, dummy in an n-well on tail inside its
guard ring, and its two Cint as four MIM units in a P N N P row with the same routing to both
sides. Everything else (loads, second stage, Miller caps and nulling resistors) is mirrored
about the centre line.

.. image:: plots/layout_gm.png

.. image:: plots/layout_int1.png
