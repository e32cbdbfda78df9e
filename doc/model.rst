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
While int_rst is high both integrators and q are held at zero. VFS is then
I_dac T_window / (Gm T), as in the circuit.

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

Key statistics
--------------

The keystats bench (benches/keystats.py) draws 320 cells at 2 mV sigma with a fixed seed, as 20
dies of 16. Each die's readout offset is a mismatch sample of its own, simulated at the bench's
supply and temperature, so the spread of the 20 offsets is the measured sigma and the systematic
offset is part of every die's figure. Each die's column is read 200 times in the model, with
fresh noise each read. The bench prints

* ``ber_pct``, decided reads whose bit differs from the sign of the cell plus its die's whole
  offset, as a share of decided reads,
* ``undecided_pct``, reads that reach 511 cycles, as a share of all reads,
* ``flips_pct``, decided reads that differ from the cell's golden read, its first read at 1.8 V
  and 27 C, leaving out cells whose golden read is undecided. At any other supply or temperature
  the bench simulates the same 20 mismatch samples (the same seeds) at 1.8 V and 27 C too, so a
  flip is the circuit's drift and noise, not a fresh draw,
* ``ones_pct`` and ``hamming_bits``, the share of ones and the mean Hamming distance between the
  first keys of different dies.

signoff runs it at tt, 1.8 V and 27 C for the bit error rate and the undecided cells, and at the
four corners of 1.62 to 1.98 V and -40 to 85 C for the flips.

Note that a cell needs some 18 uV to decide within 511 cycles, while the input noise after the
cascaded averaging of a long conversion is about 5 uV by hand estimate: the 16.1 nV/rtHz white
density at tt gives 51 uV a cycle and about 4 uV over some 500 cycles, and the 4.25 kHz flicker
corner adds about 3 uV from 1 Hz up to the 40 kHz of a 25 us conversion. Cells close enough to
zero to be decided wrongly therefore mostly end undecided, and the bit error rate stays far below
the undecided share. The test with doubled noise starts from four times the measured density for
that reason.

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
