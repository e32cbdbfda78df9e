Loop model, key statistics and error budget
===========================================

The real-number model (model/keyread_analog.sv) stands in for the analog loop wherever a record
is too long for the transistors: the key statistics over 320 cells and 200 reads each, and the
curve of decision cycles against input. It connects to rtl/keyread_ctrl.sv unchanged, so the
model and the whole-circuit benches run the same logic, and it steps the loop once a clock cycle
in two half-cycle steps.

Equations
---------

With v the selected cell's difference plus the readout offset and the input noise, and
k = Gm (T/2) / Cint the rise of y1 in half a cycle per volt of input, each rising edge

1. finishes the last cycle, ``y1 = a y1 + k v`` and ``state2 = state2 + (Cs/Ci) sample``,
2. decides ``q`` from ``y2 = state2 + (Cff/Ci) y1`` against the two thresholds,
3. runs the first half of this cycle, ``y1 = a y1 + k v - q I_q T_window / Cint``, and int2
   samples this y1 at the falling edge. I_q is I_dac at q = -1 and I_dac + I_excess at q = +1,
   where I_excess is zero but in the planted DAC case.

The leak a = exp(-k / A_dc) comes from int1's DC gain A_dc through the Gm cell (y1 over vin).
After each step y1 is held within +-Y1max, int1's output limit, which the loop bench finds 20 mV
either side of the balance (1.794 V at tt). While int_rst is high both integrators and q are held
at zero. VFS is then I_dac T_window / (Gm T), as in the circuit.

int2's output limit is not modelled. Once |y2| passes Vq the quantizer's output no longer depends
on y2, and in a conversion y2 turns back only when q does, so its limit moves no decision. The
comparison below beyond full scale, where y2 runs furthest, bears this out.

Noise is a seeded draw, one normal value a half cycle for the white part (variance S_w / T) and a
sum of 13 first-order processes, two a decade from 1 Hz to 1 MHz, for the flicker part
(S_w f_c / f). Every read draws its noise afresh from a seed made of the run's seed, the die and
the read. The generator is written in plain SystemVerilog, so Icarus and Verilator give the same
reads (``make model-agree``). The module itself holds the loop equations and the noise
recursions, and two include files hold the parameter-file reader with its text helpers
(model/parameters.svh) and the generator (model/random.svh). The key statistics use Verilator, which ran the 64,000
conversions of ``make model-stats`` (typical parameters) in 15 to 18 s, some 200 times faster
than Icarus.

Parameters
----------

The model bench (benches/model.py) measures every parameter at its own corner, through the same
netlists as the other benches, before it runs the model.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameter
     - Source
   * - Gm, I_dac, T_window, VFS, offset
     - the offset bench (benches/offset.sp): balances with the DAC dumping, at +1 and at -1, and
       the window of a clockgen transient in the same run
   * - Cint
     - the loop bench (benches/model_blocks.sp): the ramp of y1 for 1 mV past the balance, from
       the release of int_rst, so Cint = Gm x 1 mV / ramp
   * - A_dc
     - the loop bench: y1 at the balance plus and minus a small step, int_rst low
   * - Vq
     - the loop bench: vqp - vqn of qref at the operating point, for both thresholds
   * - Cs/Ci, Cff/Ci
     - int2's MIM units in the netlist, which are equal (0.5 and 0.5)
   * - white density, flicker corner
     - the noise bench (benches/noise.sp) at 1 MHz and 10 Hz, bridge included, solved for
       S_w (1 + f_c / f); keystats bench only
   * - readout offset of each die
     - the offset bench's own mismatch sample of the same seed for each die (benches/offset.sp up
       to its control block, less its clock generator); keystats bench only
   * - share of cycles at +1 and at -1 at the threshold
     - the noisy model on a zero-input column, 20 reads (``dac_share``); keystats bench only
   * - difference of the +1 and -1 DAC currents (``idac_up_excess_a``)
     - zero in every bench but the planted DAC case, which sets its planted 1 uA

The transistors make no noise in a transient, so the model bench compares noiseless conversions
and leaves the noise and the mismatch to the keystats bench, which uses them.

Agreement with the transistors
------------------------------

At each corner the model bench converts +0.5 mV and -0.5 mV in the model and in the whole circuit
(extracted Gm and int1, every other block as schematic), and prints ``agree_pct``, the larger of
the two relative differences in decision cycles. The figures of the CI run are in the datasheet.
At tt the model decides in 96 cycles at both signs and the circuit in 95 and 96.

``make model-range`` runs the same comparison outside CI at +-0.1 mV, near the smallest inputs
that the key statistics rest on, and at +-8 mV, beyond the 6 mV full scale. Its run at tt
(signoff sim, Gm cell and int1 extracted from the mirrored layouts by signoff, every finger a
device, before the merged extraction) gave:

.. list-table::
   :header-rows: 1

   * - Input
     - Model (cycles)
     - Transistors (cycles)
     - Difference
   * - +0.1 mV
     - 216
     - 211
     - 2.4 %
   * - -0.1 mV
     - 213
     - 214
     - 0.5 %
   * - +8 mV
     - 28
     - 29
     - 3.4 %
   * - -8 mV
     - 28
     - 29
     - 3.4 %

Every bit was right in both. One cycle in 211 at 0.1 mV stands for about 1 uV of input, so the
model tracks the small inputs as closely as the row's +-0.5 mV.

Key statistics
--------------

The keystats bench (benches/keystats.py) draws 20 dies with a fixed seed, each with 20 columns of
16 cells, 6,400 cells in all. A cell is drawn as twelve deviations, the li1, mcon and via of each
of its four chains, which bridge_cell takes as the parameters ``dl1`` to ``dv4`` (``d1`` to ``d4``
still scale a whole chain, which is how the other benches apply an input). The spread is 2 mV
sigma of the difference at 1.8 V and 27 C. One chain gives 99.8 mV of difference per unit
deviation there, so a whole chain has a sigma of 1.00 %.

The first column of every die holds the 320 cells of the bit error rate, the specification's
count. Each of them sits selected under a column's front, that is the host bias, bias mirrors,
references and bridge drive of benches/column_front.inc, and its difference is simulated after
its output switches with the kit's resistor models at the bench's supply and temperature. The 15
idle cells of a column carry no current and are left out. The other 6,080 cells come from a
closed form of the bridge whose parts are simulated at the same condition:

* the resistance of chain 1's li1, mcon and via in the nominal cell, from their drops and the
  cell's current,
* the drive's current with the nominal cell and with every resistor 4 % longer. The drive holds
  nearly a constant current (199.942 uA falls by 0.0017 uA, 0.0009 %, for the 4 % at tt in the CI
  run's keystats bench), and the closed form takes it as a straight line in the cell's
  resistance.

Each resistor is its element's resistance times its scale in bridge_cell over the nominal scale,
the cell's current sets the drop from its top to its low node, and each midpoint divides that
drop. The bench prints the largest difference between the closed form and the 320 simulated cells
as ``closed_form_error_uv``, and the row closed_form_error holds it at 1 uV or less at every
condition of the bench. It reads about 0.005 uV, the resolution of the printed differences, at
every condition but 1.98 V and 85 C, where it reads 0.24 uV (``make die-offsets``).

Each die's readout offset is the offset bench's own mismatch sample of the same seed (1 to 20),
simulated at the bench's supply and temperature (see Die offsets below), so the spread of the 20
offsets is the measured sigma and the systematic offset is part of every die's figure. The 20
columns of a die share its offset. The bench prints every die's offset as ``dieN_offset_uv``.

Each die's first column is read 200 times in the model for the bit error rate, the share of ones
and the Hamming distance. Every column of every die is read 10 times for the undecided share and
the flips, 64,000 conversions, with fresh noise each read. The bench prints

* ``ber_pct``, decided reads of the 320 cells whose bit differs from the sign of the cell plus its
  die's whole offset, as a share of decided reads,
* ``undecided_pct``, reads of the 6,400 cells that reach 511 cycles, as a share of all their reads,
* ``flips_pct``, decided reads of the 6,400 cells that differ from the cell's golden read, its
  first read at 1.8 V and 27 C, leaving out cells whose golden read is undecided. At any other
  supply or temperature the bench simulates the same cells and the same 20 mismatch samples (the
  same seeds) at 1.8 V and 27 C too, so a flip is the drift of the bridge and of the readout, or
  noise, not a fresh draw,
* ``undecided_low_pct``, ``undecided_high_pct``, ``flips_low_pct`` and ``flips_high_pct``, the 95 %
  interval of each share,
* ``ones_pct`` and ``hamming_bits``, the share of ones of the 320 cells and the mean Hamming
  distance between the first keys of different dies,
* ``cell_sigma_mv`` and ``cells_positive_pct``, the spread and the share of positive cells of the
  6,400 differences, and ``ber_cells_positive_pct``, the share of positive cells of the 320,
* ``cell_sign_changes_pct`` and ``input_sign_changes_pct``, the cells whose difference, and whose
  difference plus its die's offset, has the other sign than at 1.8 V and 27 C.

A cell's reads are not independent (most of them go one way), so the intervals take the cell as
the sampled unit. The share's variance comes from the spread of the cells' own counts, and the
Wilson interval is taken on the count of reads that gives that variance. With 64 of 6,400 cells
undecided in every read and none in the others, the 1 % share has an interval of 0.78 to 1.27 %.

signoff runs the bench at tt, 1.8 V and 27 C for the bit error rate, the undecided cells and the
share of ones, and at the four corners of 1.62 to 1.98 V and -40 to 85 C for the flips.

Note that a cell needs some 18 uV to decide within 511 cycles, while the input noise after the
cascaded averaging of a long conversion is about 5 uV by hand estimate: the 16.1 nV/rtHz white
density at tt gives 51 uV a cycle and about 4 uV over some 500 cycles, and the 4.25 kHz flicker
corner adds about 3 uV from 1 Hz up to the 40 kHz of a 25 us conversion. Cells close enough to
zero to be decided wrongly therefore mostly end undecided, and the bit error rate stays far below
the undecided share. At 2 mV sigma about 0.7 % of the sums of cell and offset lie within 18 uV of
zero, so the undecided share sits near the stretch row's 1 % by construction. The test with
doubled noise starts from four times the measured density for that reason.

Die offsets
-----------

A die's offset comes from the balances of the offset bench's circuit with the DAC dumping, at +1
and at -1 (b0, b_up and b_dn). The die deck is benches/offset.sp up to its control block, run
with the seed of the offset bench's sample of the same number. The kit draws the mismatch of each
device in the order of the netlist, so only this circuit gives a die the same draw as the offset
bench's sample. Each balance is the servo operating point that the offset bench uses to bracket
its bisection, which lands within 10 nV of it.

The DAC is on for the window's share of a cycle (the duty D), at +1 in a share p of the cycles
at the threshold and at -1 in as many, and dumps in every other cycle, so the threshold is
b0 + D p ((b_up - b0) + (b_dn - b0)) and the offset its negative. p comes from the noisy model on
a column at zero input, 20 reads (``dac_share`` in benches/loop_parameters.py), at each
condition of the bench. It is 0.139 at tt. Without noise the loop would sit at q = 0 at its
threshold. The offset bench itself takes p as a fixed 0.139 at every corner, where it measures
0.130 at ss and 0.143 at ff. Over 30 mismatch samples the DAC term has a sigma of 0.53 uV
and stays within 1.6 uV of zero, so the choice moves no figure. Note that p grows with the input that the loop has
to cancel. A planted 1 uA excess on the +1 sink moves the threshold by 215 uV, where the loop
spends 0.232 of its cycles at each of +1 and -1. The planted DAC case therefore takes the deck's
DAC term at the loop's own share at the planted threshold (tests/cases/offset_dac_planted).

The two columns below are the offset at tt of the offset bench's samples 1 to 20 (``make
die-offsets``) and of the die deck as it ran before, with the same seeds (the previous revision's
die_offsets of benches/keystats.py, run over seeds 1 to 100 at tt on this revision's netlists). The old deck weighted its DAC
states with a share of one half, which moves a die by 2 uV at most. The new die deck's column
comes from the keystats run of ``make die-offsets``.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Seed
     - offset bench (uV)
     - old die deck (uV)
     - die deck now (uV)
   * - 1
     - -509.6
     - +260.6
     - -509.6
   * - 2
     - +32.1
     - +277.1
     - +32.1
   * - 3
     - -553.3
     - -212.2
     - -553.3
   * - 4
     - -930.5
     - +474.8
     - -930.5
   * - 5
     - +184.1
     - +56.7
     - +184.1
   * - 6
     - +309.1
     - -28.5
     - +309.1
   * - 7
     - +341.6
     - -263.0
     - +341.6
   * - 8
     - +15.5
     - -351.3
     - +15.5
   * - 9
     - -585.5
     - -52.1
     - -585.5
   * - 10
     - -306.1
     - +98.6
     - -306.1
   * - 11
     - -238.6
     - -434.3
     - -238.6
   * - 12
     - +10.3
     - +357.9
     - +10.3
   * - 13
     - -340.5
     - -66.3
     - -340.5
   * - 14
     - -129.5
     - +320.5
     - -129.5
   * - 15
     - -151.4
     - +177.3
     - -151.4
   * - 16
     - +143.9
     - -24.1
     - +143.9
   * - 17
     - -125.3
     - -23.7
     - -125.3
   * - 18
     - -30.4
     - -186.2
     - -30.4
   * - 19
     - +181.3
     - +83.8
     - +181.3
   * - 20
     - +504.0
     - +277.8
     - +504.0
   * - sigma
     - 356.5
     - 248.4
     - 356.5
   * - mean
     - -108.9
     - +37.2
     - -108.9

No seed agreed, and the two columns are not even correlated (-0.14). The old deck's circuit held
the selected cell alone in a subcircuit of its own, so the same seed reached the Gm cell, int1
and the DAC through another order of draws. Over 100 seeds the old deck gave 0.320 mV, close to
the offset bench's 0.299 mV over 300, so its draw was not narrow. Its seeds 11 to 30, which
keystats used in CI, gave 0.2025 mV with a mean of +98 uV. The old deck was the wrong one: it
drew a sample of its own, not the offset bench's, and the key statistics rested on that sample.

In the same ``make die-offsets`` run each die agrees with the offset bench's sample of its seed
within 0.005 uV at 1.8 V and 27 C, and within 0.088 uV at the four crossings (1.62 V, -40 C:
0.088 uV; 1.98 V, -40 C: 0.007 uV; 1.62 V, 85 C: 0.010 uV; 1.98 V, 85 C: 0.035 uV), 100 pairs in
all. The remaining difference is the share, 0.139 in the offset bench at every corner against
the model's own at each condition. That run predates the PTAT core and int2's halved capacitors,
and was not repeated on them. There the 20 dies had a sigma of 0.357 mV and a mean of -109 uV at
tt. In the clean-clone CI run of 2026-12-22 they have 0.325 mV and -38 uV at tt, and 0.321 to
0.328 mV at the four crossings. The row die_offset_sigma holds the tt figure within 0.219 to
0.393 mV, the narrower ends of the 95 % ranges of a 20-sample sigma at the 300-sample 0.299 mV
of the older tree and 0.319 mV of this one, which the old deck's 0.2025 mV fails.

Spread among li1, mcon and via
------------------------------

The kit gives li1, mcon and via no mismatch, so how a chain's spread divides among them is our
assumption. We give each element a third of the chain's variance. Each carries about a third of
the chain's resistance (697, 651 and 648 Ohm at 27 C), and nothing in the kit tells whether the
line width of the li1, the 70 contacts or the 144 vias varies most, so equal shares are the
neutral choice.

The split matters because the elements drift apart with temperature. The kit gives li1
6.0e-4/K, mcon 1.07e-3/K with -5.3e-6/K^2, and via 1.08e-3/K. Note that ngspice ignores the
models' tref of 30 C, so the coefficients count from 27 C. From 27 C to -40 C li1 keeps 95.8 % of
its resistance, mcon 90.5 % and via 92.7 %. A cell whose li1 and via deviations cancel at 27 C is
left with a difference at -40 C, and the known-answer case of tests/test_keystats.py goes from
+26 uV to -32 uV. With all the spread in via, every cell's difference scales alike with temperature
and none can change sign. The drift that does not scale comes from the differences between the
elements' coefficients (at -40 C li1 keeps 3.1 points more than via and 5.3 more than mcon), so it
is largest when the spread sits evenly on elements that drift apart.

The figures below come from one run of ``make keystats-splits`` (outside CI, 2026-12-21, on the tree
before the PTAT core and int2's halved capacitors, and not repeated since), which
runs the keystats bench at the four crossings with all three splits on the same 20 dies, the same
die offsets and the same normal draw of 6,400 cells, scaled by each split's shares. They are the
cells whose difference changes sign between 1.8 V, 27 C and -40 C or 85 C (the same at both
supplies), and the flips at the four crossings with their 95 % intervals (model).

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 14 14 14 14

   * - Split of a chain's variance (li1, mcon, via)
     - sign changes at -40 C
     - sign changes at 85 C
     - flips at 1.62 V, -40 C
     - flips at 1.98 V, -40 C
     - flips at 1.62 V, 85 C
     - flips at 1.98 V, 85 C
   * - a third each (assumed)
     - 0.66 %
     - 0.42 %
     - 0.34 % (0.23 to 0.51)
     - 0.35 % (0.24 to 0.53)
     - 0.03 % (0.0091 to 0.099)
     - 0.0032 % (0.00087 to 0.012)
   * - via only
     - 0 %
     - 0 %
     - 0 % (0 to 0.06)
     - 0 % (0 to 0.06)
     - 0 % (0 to 0.06)
     - 0 % (0 to 0.06)
   * - li1 heavy (two thirds, one sixth, one sixth)
     - 0.66 %
     - 0.28 %
     - 0.23 % (0.14 to 0.37)
     - 0.23 % (0.14 to 0.38)
     - 0.021 % (0.0071 to 0.06)
     - 0.022 % (0.0061 to 0.081)

A bit follows the sign of its cell plus its die's offset, so a cell that changes sign flips only
if its die's offset does not keep the sum on one side, and a cell far from zero can flip when the
drift of the bridge or of the offset carries its sum across zero. With equal shares 0.66 % of the
6,400 cells change sign at -40 C and 0.42 % at 85 C, and the sums of cell and offset of 0.86 % and
0.27 to 0.42 % of them (``input_sign_changes_pct``). The flips are largest at -40 C, where li1
keeps 3.1 points more of its resistance than via and 5.3 more than mcon, and a few hundredths of
a percent at 85 C. With the spread in via alone no cell changes sign, the sums of 0.09 to 0.20 %
of the cells change sign through the offset's own drift, and no decided read flips in this run.
Every figure stays two orders of magnitude below the stretch row's 3 %. The intervals are 95 %,
with the cell as the sampled unit, over the 6,326 to 6,353 cells whose golden read decided. The
equal split's flips are the same four figures that bit_flips gives in the clean-clone CI run
of this revision, which the README and the datasheet cite. One
interval's lower end printed as 5e-18 % in this run, which the bench now prints as 0.

Error budget
------------

model/budget.py holds the plan's allocations and reads them against the measured shares:
``make budget-shares`` runs the noise bench at tt, which now splits the row's noise by block,
and benches/offset_shares.sp over 30 mismatch samples at tt, which measures each sample's offset
with the mismatch of one block at a time. Every block sits in a wrapper subcircuit with a
``mismatch_factor`` parameter of its own. The kit scales each mismatch term by that name and
ngspice resolves it through the instance hierarchy, so a wrapper at zero leaves its block at
nominal while the others keep their draws.

The last ``make budget-shares`` (tt, extracted Gm and int1, 30 samples, seeds 1 to 30, on the tree
before the PTAT core and int2's halved capacitors, and not repeated since) gave the shares below. The Gm cell takes more than the plan gave it for both noise and offset, and the
chains are just over theirs, while int1 and the DAC take far less. Both totals meet the
specification's limits, so we left the allocations as the plan set them and let the budget print
the overruns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - Allocation
     - Measured
     - Margin
   * - noise, Gm cell
     - 12 uV
     - 15.64 uV
     - -3.64 uV
   * - noise, int1
     - 3 uV
     - 0.27 uV
     - 2.73 uV
   * - noise, DAC (idle)
     - 3 uV
     - below 0.01 uV
     - 3.0 uV
   * - noise, bridge chains
     - 6 uV
     - 6.10 uV
     - -0.10 uV
   * - noise, bridge switches
     - 7.3 uV
     - 6.56 uV
     - 0.74 uV
   * - noise of the row (limit 25 uV), root-sum-square
     - 12.7 uV
     - 15.65 uV
     - 9.35 uV to the limit
   * - offset sigma, Gm cell
     - 0.28 mV
     - 0.316 mV
     - -0.036 mV
   * - offset sigma, int1
     - 0.05 mV
     - 0.007 mV
     - 0.043 mV
   * - offset sigma, DAC
     - 0.10 mV
     - below 0.001 mV
     - 0.10 mV
   * - offset sigma, front (bias, references, drive, column)
     - none
     - below 0.001 mV
     -
   * - offset sigma, root-sum-square of the blocks (limit 0.4 mV)
     - 0.30 mV
     - 0.316 mV
     - 0.084 mV to the limit

With all mismatch at once the 30 samples give 0.3185 mV, and the root-sum-square of the four
shares is 0.99 of that. The DAC's share is small because +1 and -1 steer the same sink and
source. Its noise share is taken with the DAC idle, so the noise of its current while the window
is open is not in the figure.
