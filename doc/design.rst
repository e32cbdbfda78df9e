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

The DAC moves 6.8 uA between the two virtual grounds (a third of its 10.4 uA in the sink and a
third in the source), the window is 21.0 ns at tt and the Gm cell gives 0.48 mS, which comes to
6.0 mV (offset and gm_alone benches at tt).
The offset bench measures VFS directly, from the input that balances the DAC steered to +1 and to
-1, times the window duty of a clockgen transient in the same run. The DAC current is a fixed
share of ibias, while the Gm's tail comes from the bias block's PTAT core, which rises with
temperature about as fast as the pair's gm/Id falls. VFS therefore holds within 5.98 to 6.63 mV
over tt, ss, ff and the three crossings (``make crossings``, doc/crossings.rst). With both currents a fixed share of ibias it followed the
Gm's gm/Id, from 5.3 mV at ss, -40 C to 7.0 mV at ff, 85 C.

Bias contract
-------------

The host makes ibias as a 1.2 V bandgap voltage over 120 kOhm of the kit's high_po resistor on
the same die (README, ports). Every level inside the readout is ibias times another high_po
resistor: the bridge bottom (25 kOhm, 0.25 V), vcm and vcmg from the qref string, and the
thresholds. Sheet and temperature then cancel, and the levels hold over the corners while ibias
itself moves by about +-12 % with the sheet. Every bench models the host this way
(benches/host.inc), and the block benches take their levels from the real bias block, qref, the
bridge drive and the column (benches/front.inc), not from fixed sources.

The Gm cell is the one block whose current does not follow ibias. Its input pair runs near weak
inversion, so its gm/Id falls with absolute temperature, and on a fixed share of ibias the Gm fell
to 0.356 mS at hot_fast against 0.610 mS at cold_slow, a wider spread than its range allows. The
bias block therefore feeds ib_gm from a beta multiplier: one low-threshold PMOS unit against four,
with the difference of their gate-source voltages, which goes as n UT, across 73 kOhm of n
diffusion, so its current rises with temperature. A tenth of ibias always pulls on the core's PMOS gate. The loop
then has no zero-current solution and needs no start-up branch, and about 40 % of ib_gm follows
ibias, which tempers the core's rise to what the pair needs. The Gm now stays within 0.40 to
0.55 mS over the six corners (gm_alone in the same crossings run). The core uses n diffusion rather than high_po because
its sheet moves less with the res corner, which keeps the Gm's current at ff, and with it the
output floor of its NMOS cascodes, lower for the same gm at hot_fast. Note that the core can
sustain itself without the seed, so a power-down must stop it with switches, core_gate to vdd and
core_mirror to vss (core_source then follows vdd). Once they open and ibias is back, the seed
restarts it from that state. The core's devices are kept small for a fast start, so its
mismatch adds to the Gm's own: over the offset bench's 300 mismatch samples at tt (``make
mismatch``, doc/crossings.rst) the Gm's gm has a sigma of 4.0 % (about 2.3 % on a share of
ibias), and VFS ranges from 5.27 to 6.78 mV.

Blocks
------

Every block is one subcircuit in circuits/, with the reason for each size beside the device. The
column, the quantizer and the top (keyread) are parents that only the benches include. The whole
readout draws 0.704 mA from vdd at tt during a conversion (decide bench in the CI run that the
README cites, extracted core).

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
   * - bias
     - Cascoded PMOS copies of the host's 10 uA, one for each block, and a PTAT core seeded from
       ibias for the Gm cell
   * - bridge_cell, column
     - Four chains of li1, mcon and via (about 2 kOhm each) with an NMOS bottom switch and two
       output switches on sel. Cells 1 to 15 carry a fixed 1 % pattern (column_pattern.py)
   * - bridge_drive
     - Regulator with a low-threshold PMOS-input amplifier, holding the column bottom at 10 uA
       times 25 kOhm of poly, with a replica of the chain mix (0.625 R) below it
   * - gm
     - Telescopic, 8 low-threshold PMOS units a side (4,000 um2), n-well at vdd, PMOS and NMOS
       cascodes, two-pair CMFB with its mirror at L = 3. Drawn (layout/gm.tcl)
   * - int1
     - Two-stage Miller op-amp with a low-threshold pair, 1 pF of MIM on each side (two units),
       differential reset. Drawn (layout/int1.tcl)
   * - dac
     - Push-pull pair of a cascoded NMOS sink and a cascoded PMOS source of 3.3 uA each,
       steered together: +1 sinks from vgn and sources into vgp, -1 the reverse, and 0 sends
       both to one dump held near vcmg. The common-mode current is only their mismatch
   * - int2
     - Single-stage OTA, Ci = 0.2 pF, Cs = Cff = 0.1 pF (7 x 7 um MIM units), low-threshold
       transmission gates on y1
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
* Every block gets its own current of about 10 uA from the bias block and makes its own mirrors
  and cascode gates, so no cascode bias crosses between blocks.
* The plan had the bias block mirror ibias alone. The Gm cell now takes its current from a PTAT
  core (see Bias contract), and the DAC's share is 4 % above the unit, which keeps VFS at 6.0 mV
  at tt with the Gm's higher gm there.
* The decide bench is a command, not a plain deck. ngspice hangs on an operating point with the
  Icarus model in the circuit, so the chain deviation comes from a separate drop deck at the same
  corner (see doc/failures/decide.rst).
* The int2 loop lies wholly inside its subcircuit, so int2_loop takes the loop gain from current
  injections at inner nodes and a two-port calculation (benches/int2_loop.py) in phi1, phi2 and
  reset.
* int1's and the Gm's loops each pass between two pins of the cell that the parent joins (int1's
  op beside y1p and on beside y1n, the Gm's cmc beside cmg). The loop benches put a Tian probe
  between them, which works the same on the extracted netlists. The joins are not drawn inside
  the cells, because a drawn join makes the two pins one net, which no longer matches the
  schematic's two ports, and the benches could not open the loop on the extracted netlist that
  signoff simulates. Instead the two pins of each join sit side by side on the cell's edge, so the
  parent closes each loop with one short strap (see Layout).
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

The Gm cell (209 x 150 um) has its 16 input units, each 5 fingers of 25/4, in two rows of eight
as ABBAABBA over BAABBAAB, with a dummy at each row end, an n-tap guard ring at vdd and a tap strip
between the rows. vp and vn run on two tracks of equal length between the rows, 1.2 um apart, and
both end on the left edge of the cell, so the column can bring its two outputs in side by side on
mirrored tracks. dp and dn leave on metal-3 lines of equal length. The NMOS sinks and the CMFB
sinks are interleaved in one row with dummies inside a p-tap ring. The CMFB sinks (34/3) and their
diode (32/3) are drawn as two fingers, which keeps the 7.4 um pitch of the 16/6 units. cmg is
brought down to the bottom edge 2 um from cmc.

int1 (103 x 57 um) is drawn as two halves mirrored about a vertical centre line. Each p-side
part sits on the left and its n-side twin in the mirrored place on the right: the Miller
capacitor and its nulling resistor, the second-stage device, the CMFB sensing pair in its own well
and the two Cint units. Only the arrays that need a common centroid cross the centre line. These
are the NMOS row of loads and mirrors, the PMOS row of current sources, and the input pair
(dummy, A, B, B, A, dummy) in an n-well on tail, with the two reset switches stacked above it.
The Cint units are therefore P P on the left and N N on the right rather than P N N P. A Cint
mismatch only scales the integrator's gain, while unequal wiring at vgp and vgn turns every
common-mode step at the virtual grounds into a differential charge. The pair's gate straps cannot
be mirrored, since A uses the bottom pads and B the top pads, so the vgn strap is drawn 2.5 um
longer than the vgp strap to even out their capacitance.

op and y1p end side by side on the left edge, 2 um apart, and on and y1n in the mirrored place on
the right edge. The level above closes both loops with equal 2 um straps, and y1p and y1n leave
on mirrored paths. vgp and vgn are labelled on their metal-4 bars below the Cint units, 17 um
apart on either side of the centre line.

The table gives the extracted capacitance of each differential net, the sum of the wiring
capacitors on the net in build/extracted/CELL.spice as written by ``signoff extract
signoff/gm.toml`` and ``signoff extract signoff/int1.toml`` on the layouts of this revision.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nets
     - p side (fF)
     - n side (fF)
     - Difference
   * - gm
     - vp, vn
     - 319.5
     - 319.2
     - 0.10 %
   * - gm
     - vgp, vgn
     - 22.2
     - 22.3
     - 0.56 %
   * - gm
     - dp, dn
     - 236.3
     - 236.0
     - 0.14 %
   * - gm
     - sp, sn
     - 39.8
     - 40.1
     - 0.65 %
   * - int1
     - vgp, vgn
     - 59.3
     - 59.3
     - 0.09 %
   * - int1
     - y1p, y1n
     - 69.5
     - 69.5
     - 0.01 %
   * - int1
     - op, on
     - 51.8
     - 51.9
     - 0.25 %
   * - int1
     - o1p, o1n
     - 30.2
     - 30.1
     - 0.31 %
   * - int1
     - zp, zn
     - 21.8
     - 21.8
     - 0.03 %

signoff's drc runs no antenna rules, so ``make antenna``, which ``make check`` runs, applies
Magic's own antenna check to both GDS files (layout/antenna.py). The script extracts the cell,
runs ``antennacheck`` with its debug report and fails on any violation or marked area. It also
fails when the log does not show the cell loaded, the check finished and its count, or when no
device was extracted. Both blocks pass with no violation. The Gm pair's gates do hang on long
metal-2 tracks before any diffusion joins them, but with 4,000 um2 of gate on each side their
ratio stays far below the kit's limit of 400 um2 of metal sidewall per um2 of gate. As a check of
the check, a minimum nfet with 200 um of metal-1 on its gate fails with a ratio of 2287
(tests/test_antenna.py).

Extracted netlists
~~~~~~~~~~~~~~~~~~

The benches do not simulate signoff's own extraction, which writes every finger as a device of
its own. ``make extract`` has Magic extract the flattened GDS of each block with wiring
capacitance and no resistance, and layout/merge.py then joins the fingers that share model,
length, finger width and nets into one device. w and nf are summed over the fingers, and each
junction area is summed on its own net, so a Gm input unit of five 25/4 fingers becomes
``w=125 nf=5``. The kit scales the threshold mismatch by 1/sqrt(l w mult), so the merged unit
keeps the mismatch of its whole area. ngspice's ``m`` is never written, because its copies would
share one draw. Where the schematic has several devices on the same nets (the 16 units of the Gm
pair, its seven tail units and ten sink units, the loads and sources of int1), the fingers are
dealt back into that many devices under the schematic's names, each with a draw of its own.
Dummies merge by their nets alone. Both layouts label their inner nets on metal 3 with the
schematic's names, which this match and the benches' probes (gm_alone reads dp and sp) need.
signoff's lvs and pex checks hold these netlists to the schematics in the gm and int1
configurations.

.. list-table::
   :header-rows: 1

   * - Block
     - MOS fingers
     - Transistors after merging
     - Of which dummies
     - Other devices
   * - gm
     - 154
     - 58
     - 2
     - none
   * - int1
     - 96
     - 46
     - 2
     - four Cint units, two Miller capacitors, two nulling resistors

The wiring capacitance keeps Magic's values, 140 capacitors and 3087 fF in the Gm cell and
143 capacitors and 528 fF in int1, the same totals as signoff's own extraction (``make extract``
and ``signoff extract``). A merged device takes the model bin of its finger width (w/nf) only
under ngspice's ``ngbehavior=hsa``, which signoff's run header and the kit's spinit both set. A
deck run by hand on these netlists needs it too.

The block benches at tt on the keyread configuration agree with and without the merge
(``signoff sim signoff/keyread.toml BENCH --corner tt``, extracted layout, with the two blocks'
``extracted`` keys removed for the left column). The 30-sample offset figure moves because the
draws are dealt to other devices. Samples 31 to 100 of the merged run alone give 0.321 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Every finger a device
     - Fingers merged
   * - gm_alone, gm_ms
     - 0.46365 mS
     - 0.46365 mS
   * - int1_loop, pm_deg and cm_pm_deg
     - 84.932 and 52.734 deg
     - 84.933 and 52.734 deg
   * - noise, vn_uv
     - 15.6465 uV
     - 15.6467 uV
   * - offset, nominal vfs_mv and vos_mv
     - 5.9967 and -0.0012 mV
     - 5.9967 and -0.0012 mV
   * - offset, vos_mv sigma of 30 samples
     - 0.319 mV
     - 0.362 mV
   * - offset, vos_mv sigma of 100 samples
     -
     - 0.332 mV
   * - int1_loop, CPU of one run (median of three)
     - 36.4 s
     - 23.0 s
   * - offset, CPU of one run without samples (median of three)
     - 56.2 s
     - 42.7 s

The CPU figures are user and system seconds of the whole ``signoff sim`` command on a loaded
machine, whose ``cpu-reference`` gave 55.4 s at the time.

.. image:: plots/layout_gm.png

.. image:: plots/layout_int1.png
