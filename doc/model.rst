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
3. runs the first half of this cycle, ``y1 = a y1 + k v - q I_dac T_window / Cint``, and int2
   samples this y1 at the falling edge.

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
     - a mismatch sample of the offset bench's circuit for each die (benches/offset_die.inc);
       keystats bench only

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

The keystats bench (benches/keystats.py) draws 320 cells with a fixed seed, as 20 dies of 16, and
simulates each cell's difference at the bench's supply and temperature. A cell is drawn as twelve
deviations, the li1, mcon and via of each of its four chains, which bridge_cell takes as the
parameters ``dl1`` to ``dv4`` (``d1`` to ``d4`` still scale a whole chain, which is how the other
benches apply an input). Each cell sits selected under a column's front, that is the host bias,
bias mirrors, references and bridge drive of benches/column_front.inc, and its difference is read
after its output switches with the kit's resistor models. The 15 idle cells of a column carry no
current and are left out. The spread is 2 mV sigma of the difference at 1.8 V and 27 C. One chain
gives 99.8 mV of difference per unit deviation there, so a whole chain has a sigma of 1.00 %.

Each die's readout offset is a mismatch sample of its own, simulated at the bench's supply and
temperature, so the spread of the 20 offsets is the measured sigma and the systematic offset is
part of every die's figure. Each die's column is read 200 times in the model, with fresh noise
each read. The bench prints

* ``ber_pct``, decided reads whose bit differs from the sign of the cell plus its die's whole
  offset, as a share of decided reads,
* ``undecided_pct``, reads that reach 511 cycles, as a share of all reads,
* ``flips_pct``, decided reads that differ from the cell's golden read, its first read at 1.8 V
  and 27 C, leaving out cells whose golden read is undecided. At any other supply or temperature
  the bench simulates the same cells and the same 20 mismatch samples (the same seeds) at 1.8 V
  and 27 C too, so a flip is the drift of the bridge and of the readout, or noise, not a fresh
  draw,
* ``ones_pct`` and ``hamming_bits``, the share of ones and the mean Hamming distance between the
  first keys of different dies,
* ``cell_sigma_mv`` and ``cells_positive_pct``, the spread and the share of positive cells of the
  simulated differences,
* ``cell_sign_changes_pct`` and ``input_sign_changes_pct``, the cells whose difference, and whose
  difference plus its die's offset, has the other sign than at 1.8 V and 27 C.

signoff runs it at tt, 1.8 V and 27 C for the bit error rate, the undecided cells and the share
of ones, and at the four corners of 1.62 to 1.98 V and -40 to 85 C for the flips.

Note that a cell needs some 18 uV to decide within 511 cycles, while the input noise after the
cascaded averaging of a long conversion is about 5 uV by hand estimate: the 16.1 nV/rtHz white
density at tt gives 51 uV a cycle and about 4 uV over some 500 cycles, and the 4.25 kHz flicker
corner adds about 3 uV from 1 Hz up to the 40 kHz of a 25 us conversion. Cells close enough to
zero to be decided wrongly therefore mostly end undecided, and the bit error rate stays far below
the undecided share. The test with doubled noise starts from four times the measured density for
that reason.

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

The keystats runs below (model) differ only in the split. Every split scales the same normal
draw, and the figures are the cells whose difference changes sign between 1.8 V, 27 C and -40 C or 85 C
(the same at both supplies), and the flips at the four crossings. The equal split's figures come
from ``signoff sim signoff/keyread.toml keystats --corner tt --at vdd=1.62,1.98 --at temp=-40,85``,
the other two from ``make keystats-splits`` (outside CI), all on this revision.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Split of a chain's variance (li1, mcon, via)
     - sign changes at -40 C
     - sign changes at 85 C
     - flips at 1.62 V, -40 C
     - flips at 1.98 V, -40 C
     - flips at 1.62 V, 85 C
     - flips at 1.98 V, 85 C
   * - a third each (assumed)
     - 0.94 %
     - 0.63 %
     - 0.18 %
     - 0 %
     - 0 %
     - 0 %
   * - via only
     - 0 %
     - 0 %
     - 0 %
     - 0 %
     - 0 %
     - 0 %
   * - li1 heavy (two thirds, one sixth, one sixth)
     - 0.94 %
     - 0.31 %
     - 0.31 %
     - 0.32 %
     - 0 %
     - 0 %

A bit follows the sign of its cell plus its die's offset, so a cell that changes sign flips only
if its die's offset is smaller than its drift, and a cell far from zero can flip when the offset
brings it near its threshold. With equal shares the five cells that change sign all sit on
dies whose offsets keep them on one side, and the 0.18 % at 1.62 V and -40 C comes from a cell of
+462 uV on a die of -379 uV, which the drift of the bridge takes from 83 uV above its threshold to
15 uV below it. With two thirds in li1 a cell 20 uV below its threshold at 1.8 V and 27 C moves
43 uV above it at -40 C and flips in every read. Over the cells, apart from a common scale, the
differences move by 44 uV rms from 27 C to -40 C and 23 uV rms to 85 C with equal shares. The
flips of this small population hang on one or two cells either way, so the table gives the size
of the effect, about a third of a percent at most, not a yield.

Error budget
------------

model/budget.py holds the plan's allocations and reads them against the measured shares:
``make budget-shares`` runs the noise bench at tt, which now splits the row's noise by block,
and benches/offset_shares.sp over 30 mismatch samples at tt, which measures each sample's offset
with the mismatch of one block at a time. Every block sits in a wrapper subcircuit with a
``mismatch_factor`` parameter of its own. The kit scales each mismatch term by that name and
ngspice resolves it through the instance hierarchy, so a wrapper at zero leaves its block at
nominal while the others keep their draws.

The last ``make budget-shares`` (tt, extracted Gm and int1, 30 samples, seeds 1 to 30) gave the
shares below. The Gm cell takes more than the plan gave it for both noise and offset, and the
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
