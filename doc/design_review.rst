Design review
=============

The plan of the readout was reviewed before any circuit was drawn, by reading the kit's model
cards and by hand calculation, with nothing simulated. Each finding below keeps its ID, its
failing case, how serious it is, the fix now in the design, and the test or run that covers it.
A second reading of the plan and the specification added the cases S1 and S2. A review of the
first whole circuit, with three blocks run at the crossings and a typical conversion's waveforms,
added R16 to R24. A review of the drawn core, the model and the key statistics, with a clean
clone's CI run and the extracted capacitance of every differential net, added R25 to R31. A
review of the CPU cuts, the merged extraction and the bridge's drift added R32 to R36. The
figures in the fixes of R16 to R36 come from the clean-clone CI run that the README cites,
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed 200 uA into chains of li1, mcon and via gives 0.64 V across and a 0.60 V common
       mode at ss (resistors high), and 0.26 V and 0.35 V at ff. The Gm input leaves its range,
       and a bench that turns vin into chain deviations with a nominal 0.4 V applies too little.
     - serious
     - A regulator holds the column bottom at ib times a poly resistor (0.25 V), and the column
       returns through a replica of the chain mix of 0.625 R, so the drop is 0.40 V and the
       common mode 0.45 V within the poly's spread. The decide bench takes the chain deviation
       from two operating points of the whole circuit.
     - bridge_loop bench (``drop_v``, ``cm_v`` and ``pm_deg`` at every corner), decide bench
       (``drop_v``, ``bridge_cm_v``, ``vin_applied_mv``)
   * - R2
     - Sampling y1 on Cs and dumping it in phi2 is non-inverting, while Cff straight from y1 to
       the same virtual ground is inverting. The loop's pole product is then above one.
     - serious
     - Cff is cross-coupled, from y1p to the virtual ground on the y2n side.
     - int2_step bench (``ff_step_mv`` and ``int_step_mv`` both positive), budget test
       ``test_loop_with_swapped_feed_in_fails``
   * - R3
     - A regular NMOS switch at a 0.9 V common mode does not conduct at ss, -40 C, 1.62 V.
     - serious
     - y1, int2 and the comparators sit near 0.5 V. The y1 switches are low-threshold
       transmission gates, and int2's OTA and the StrongARMs have low-threshold PMOS pairs.
     - int2_step bench (``ron_worst_kohm`` at every corner)
   * - R4
     - A reset switch across Cint joins a Gm output and an int1 output, so the two common-mode
       loops fight and one goes to a rail.
     - serious
     - Reset is differential, one switch from vgp to vgn and one from y1p to y1n, and the same
       in int2.
     - decide bench (``gm_cm_release_v``, ``int1_cm_release_v``), reset state in gm_cmfb and
       int1_loop
   * - R5
     - With int_rst low int1 has no DC feedback, so an offset run has nothing to settle to. The
       regular pfet_01v8 also leaves int1's pair no headroom.
     - serious
     - The offset bench bisects vin on the sign of y1, with the mismatch draw kept across
       alterparam. Both input pairs are pfet_01v8_lvt.
     - offset bench, and offset_planted with a planted 1.00 mV and a known answer
   * - R6
     - About 3 s of CPU a cycle, with 1,260 cycles for the quarter-mV rows and more for faults,
       puts CI past 30 minutes.
     - serious
     - Every transient stops at the flag, or one cycle past the row's own limit. power_up runs
       with the clock held, and the offset bench is DC.
     - CI log timing, README's record of seconds per cycle
   * - R7
     - A DAC window built from kit delays off the rising edge is 13.6 ns at ss and 19.5 ns at ff.
       A model that assumes 18 ns is 15 % off in cycles.
     - serious
     - The window ends on the falling edge, and phi1 ends just after it. The model will take VFS
       from a clockgen and DAC bench at each corner.
     - clockgen bench (``win_ns`` at every corner); the model bench takes the window and the DAC
       current at each corner and prints its VFS (``model.vfs_mv``)
   * - R8
     - A bit-error judge that ignores the model's systematic offset counts cells near zero as
       errors on every read, about 0.63 % of reads.
     - serious
     - Each read is judged against the sign of its cell plus the whole offset that the model
       applies to it.
     - keystats bench (the judge in benches/keystats.py); test case
       ``test_planted_systematic_offset_is_not_an_error`` in tests/test_keystats.py
   * - R9
     - The bit's sign depended on which drain fed which virtual ground.
     - minor
     - The sign table fixes it, and the column, Gm and int1 follow it.
     - decide rows at both signs of vin
   * - R10
     - Kit delay cells move by a factor of 2.6 between ss and ff.
     - minor
     - As R7.
     - clockgen bench (window, phases and non-overlap at every corner)
   * - R11
     - The supply-current row cannot include the logic, which runs as RTL.
     - minor
     - The row's figure is the readout's transistor current, and the datasheet adds the flow's
       figure for the logic beside it.
     - decide bench ``idd_ma``; the flow bench's ``power_uw``, which the datasheet gives beside it
   * - R12
     - No cell was selected outside a readout, so the column floated.
     - minor
     - In reset and idle the logic keeps sel[0] and int_rst asserted and the DAC off. rst_n is
       released through two falling-edge flops, and start is ignored while busy.
     - logic bench (idle state, reset release, start while busy)
   * - R13
     - A stray q from the reset period adds to A2 and can push 0.25 mV past 200 cycles.
     - minor
     - The DAC is off while int_rst is high, and the first q counted is the one decided at the
       first rising edge after release.
     - logic bench (q = +1 and q = -1 held during settling), clockgen bench (``win_rst_v``)
   * - R14
     - Devices written with m= share one mismatch draw.
     - minor
     - Matched devices are separate instances.
     - offset bench, 30 samples in CI and 300 by ``make mismatch``, on the extracted Gm cell and
       int1, whose fingers each draw their own mismatch
   * - R15
     - The low-threshold Gm pair reaches triode at ff with its well tied to its source.
     - minor
     - The pair's n-well is tied to vdd, and the virtual ground sits at 0.55 V.
     - gm_alone bench (``floor_v``, ``nmos_follow``, ``pmos_follow``) and the gm_headroom row
       through a conversion (R24); the earlier ``sat_min_mv`` read device names, which the
       extracted netlist does not keep
   * - S1
     - start driven from the host's clock can land in the setup window of a falling edge, and a
       start held high past done begins a second readout.
     - serious
     - start passes two falling-edge flops and only its rising edge acts. done, key and
       undecided hold until the next accepted start.
     - logic bench (start held past done, start latency of three falling edges)
   * - S2
     - A loop bench with the clock held low sees only phi2, the easier state for both
       integrators.
     - serious
     - int1_loop and int2_loop run in phi1, in phi2 and in reset, and report the lowest margin.
     - int1_loop and int2_loop (``pm_phi1_deg``, ``pm_phi2_deg``, ``pm_reset_deg``)
   * - R16
     - VFS = I Tw / (Gm T) came to 7.7 mV at tt (8 uA, 22.6 ns, 0.47 mS), about 8.5 mV at ff,
       while the dac bench printed 6.1 mV from an assumed 0.5 mS and a 19 ns window.
     - serious
     - The DAC is a push-pull pair whose sink and source each carry a third of the DAC's 10 uA,
       sized with the real window (21.0 ns at tt after R19) for 6 mV at tt. Its current stays a
       fixed share of ibias, so VFS follows the Gm's gm/Id and rises with temperature (5.3 mV at
       ss, -40 C to 7.0 mV at ff, 85 C, offset bench). The offset bench measures VFS from the balances with the
       DAC steered to +1 and -1, times the window duty from a clockgen transient in the same run.
     - vfs_typical (6 mV within 10 % at tt) and vfs_corners (3.5 to 9.0 mV at every corner)
   * - R17
     - vref, vcm and vcmg were 10 uA times high_po, so every level moved with the sheet: at ff,
       85 C, 1.62 V with res high the drop was 0.47 V and the Gm's PMOS cascode kept 35 mV. The
       block benches held 0.45, 0.5 and 0.55 V from fixed sources.
     - serious
     - The bias contract: the host makes ibias as 1.2 V over 120 kOhm of the same high_po
       (README, ports), so every I times R level stays put. Every bench models the host
       (benches/host.inc), and the block benches take their levels from bias, qref, the bridge
       drive and the column (benches/front.inc).
     - bridge_drop and bridge_common_mode at every corner, the crossings record
       (doc/crossings.rst)
   * - R18
     - The noise bench had w=4 output switches where the cell has w=1, noiseless chains and a
       50 fF DAC, so it read 17.7 against 21.1 uV.
     - serious
     - The noise bench feeds the Gm from the column's selected cell and loads it with int1, the
       real DAC and int2's load. A script sorts the integrated noise by device into the row's
       figure and the chains, switches and drive. The error budget carries chain and switch
       terms.
     - input_noise (the row), bridge_chain_noise and bridge_switch_noise (stretch rows), test
       cases of benches/noise_split.py
   * - R19
     - The comparator's time row allowed 4 ns while the DAC window opened 2.0 to 2.8 ns after the
       edge. Measured with the real clock generator, q was valid only 40 ps ahead of the window at
       ss.
     - minor
     - The window now opens ten delay cells after the edge (was six), which leaves 1.3 ns at ss
       (comparator bench).
       The comparator bench clocks the quantizer from clockgen and loads it with the DAC, and
       times both in one run.
     - comparator_window_margin at every corner
   * - R20
     - dac_match could not fail, because the two sinks matched by symmetry with no mismatch draw.
     - minor
     - +1 and -1 now use the same two devices, and dac_match takes 30 mismatch samples with a
       3 sigma statistic.
     - dac_match (30 samples), offset bench's ``vos_dac_mv``
   * - R21
     - bridge_loop loaded the regulator with 1 pF for the Gm input.
     - minor
     - bridge_loop instantiates the Gm cell with int1 and the idle DAC behind it. The margin fell
       from 75 to 59.8 degrees at ss (bridge_loop bench).
     - bridge_drive_phase_margin at every corner
   * - R22
     - Only cell 0 was ever converted on transistors, so a cell change and its settling never ran.
     - minor
     - The two_cells run converts cell 0 at +8 mV, which saturates both integrators, and then
       cell 1 at -2 mV through the logic, so cell 1's eight settle cycles also recover the loop
       from saturation.
     - second_cell_correct and second_cell_cycles at tt
   * - R23
     - The offset bench used the tt window at every corner, and its planted case exercised only
       the Gm and int1 balance.
     - minor
     - The window duty comes from a clockgen transient in the same run, and a second planted case
       adds 1 uA to the +1 sink with a known answer.
     - offset_planted_error and offset_dac_planted_error at tt
   * - R24
     - The DAC sank from one side only, so the Gm output common mode fell from 0.55 to about
       0.465 V in every window with q nonzero, and the saturation row was taken at DC.
     - minor
     - The push-pull DAC returns its common-mode current, which leaves a common-mode charge of
       0.54 fC a window at most (dac bench). gm_alone finds the lowest output level at which the Gm's NMOS cascodes
       still hold their sources, and the decide bench compares it with the lowest output common
       mode of the conversion.
     - gm_headroom at every corner and both signs, dac_cm_charge at every corner
   * - R25
     - bridge_cell scaled a chain's li1, mcon and via by one deviation, and keystats reused each
       cell's difference at every supply and temperature, so no difference could change sign with
       temperature and the flips figure was 0 % by construction.
     - serious
     - Each chain of bridge_cell takes its own li1, mcon and via deviations (dl, dm, dv) beside
       the whole-chain d1 to d4. keystats draws the twelve deviations of every cell, a third of a
       chain's variance each (2 mV sigma of difference in all), and takes every cell's difference
       from an ngspice run of the cell under the column's front (host bias, mirrors, references
       and bridge drive) at the bench's supply and temperature and at 1.8 V, 27 C. With the
       assumed split 0.66 % of 6,400 cells change sign at -40 C and 0.42 % at 85 C, and the flips
       are 0.34 to 0.35 % at -40 C and 0.03 % or less at 85 C. A via-only and a li1-heavy split
       are recorded beside it in doc/model.rst, all three from one ``make keystats-splits`` run
       on the same dies (model, 2026-12-21).
     - bit_flips at the four corners of the range, and the known-answer test in
       tests/test_keystats.py (li1 +5 % and via -5.46 % in one chain read +26.0 uV at 27 C and
       -32.1 uV at -40 C through ngspice)
   * - R26
     - The model was compared with the transistors at +-0.5 mV only, and it had no clipping of
       y1 or y2.
     - minor
     - The model clips y1 at int1's output limit, which its loop bench measures at each corner.
       int2's limit is left out, since once |y2| passes Vq the quantizer no longer depends on it
       (doc/model.rst). ``make model-range`` at tt: 216 and 213 cycles in the model against 211
       and 214 in the transistors at +-0.1 mV, 28 against 29 at +-8 mV, every bit right.
     - model_agreement at every corner (+-0.5 mV), and the recorded ``make model-range`` run
       outside CI
   * - R27
     - key_balance's bounds of 30 to 70 % sat lopsided about the draw's 43.4 % of positive cells,
       so a +1 mV readout offset passed.
     - minor
     - With the new draw 158 of the 320 cells (49.4 %) are positive. A readout offset common to
       every die moves the share by about 19 points a millivolt, so the bounds are 39.4 to 59.4 %,
       which about 0.5 mV reaches while the dies' own offsets and the noise move it by 4 points
       (45.2 % of ones). The planted DAC fault takes the share to 37.0 % (a keystats run at tt
       with the patch), less far than before because the DAC's states are now weighted by the
       loop's share (R36).
     - key_balance at tt, and the planted DAC fault that it catches
   * - R28
     - gm_headroom read the common mode of vgp and vgn, while each side's cascodes see their own
       node, and the DAC's edges ride on each side.
     - minor
     - The decide bench takes the lower of vgp and vgn at every time point, and compares its
       lowest value in the conversion with the floor of the same corner. The lower side stays 78.1 mV above the floor at
       ff and 120 mV at tt.
     - gm_headroom at every corner and both signs
   * - R29
     - dac_match could not fail, since +1 and -1 steer the same two devices, and the DAC's
       common-mode charge had a nominal row only, with the tt window at every corner.
     - minor
     - dac_match is retired. The dac bench takes its window from a clockgen transient at its own
       corner, and the offset bench, which already draws 30 mismatch samples at tt with the
       corner's window, prints the DAC's common-mode current of the worse state times that window
       for a 3-sigma row. The common-mode charge a window is 0.53 fC at
       ss, and its mean and 3 sigma over the 30 samples run from -2.76 to 3.02 fC.
     - dac_cm_charge at every corner, dac_cm_charge_mismatch (30 samples, 3 sigma)
   * - R30
     - The Gm's vp and vn pins sat on opposite edges, int1's loop joins were left to an undrawn
       parent, and int1's differential nets were 3 % apart in extracted capacitance.
     - minor
     - The Gm's vp and vn leave its left edge side by side, 1.2 um apart, and cmg reaches the
       bottom edge 2 um from cmc. int1 is drawn as two mirrored halves, with op 2 um from y1p and
       on 2 um from y1n, so the parent closes each loop with an equal 2 um strap and the loop
       benches can still open it on the extracted netlist. Extracted capacitances
       (signoff extract): int1 vgp/vgn 59.32/59.26, y1p/y1n 69.49/69.48, op/on 51.79/51.92 fF,
       Gm vp/vn 319.49/319.17 fF. Cint is now split by side instead of common-centroid, since its
       mismatch only scales the integrator's gain (doc/design.rst).
     - LVS of gm and int1, the planted layout faults, int1_phase_margin and gm_cm_phase_margin on
       the extracted layouts
   * - R31
     - signoff's drc runs no antenna rules, and the Gm pair's gates hang on long metal tracks.
     - minor
     - Magic's antenna check runs on both drawn blocks in ``make check`` (``make antenna``), and
       finds no violation. signoff/pending holds the row ``layout:antenna`` with a 'tool:' reason.
     - ``make antenna`` in CI, tests/test_antenna.py

   * - R32
     - The crossings record and its two pending rows came from a run made before int1 was
       redrawn as mirrored halves, the Gm's pins moved and the merged extraction arrived. On the
       drawn core the Gm gave 0.356 mS at hot_fast (0.375 to 0.625 mS asked), int2 settled to
       0.463 % there (0.1 % asked), and the common-mode loops of int1 and the Gm kept 45.6 and
       46.3 deg at cold_slow.
     - serious
     - The Gm's tail comes from a PTAT core seeded by a tenth of ibias, and the DAC's share is
       4 % higher (doc/failures/bias.rst). int2's capacitors are halved, with its CMFB sensing
       devices halved too (doc/failures/int2.rst). int1's CMFB sensing devices are 1/1 um and the
       Gm's CMFB mirror is drawn at L = 3 (doc/failures/int1.rst, doc/failures/gm.rst). The
       recorded run gives 0.401 to 0.547 mS, int2 settling of at most 0.068 %, and common-mode
       margins of at least 58.5 deg (int1) and 56.6 deg (Gm) over the six corners, and every
       +-0.25 mV conversion there is right (doc/crossings.rst).
     - the recorded ``make crossings`` run, and gm_transconductance, int2_settling,
       int1_cm_phase_margin and gm_cm_phase_margin at tt, ss and ff in CI
   * - R33
     - The key statistics' 20 die offsets had a sigma of 0.20 mV and a mean of +98 uV, while the
       offset row measured 0.361 mV over 30 samples on the same tree.
     - serious
     - The die deck held the selected cell alone, no clock generator, and sat in a subcircuit of
       its own, so the kit's draw, made device by device in the order of the netlist, gave every
       device another value than in the offset bench for the same seed. Over seeds 1 to 20 at tt
       the offset bench gave 0.357 mV and the old die deck 0.248 mV, with no seed agreeing, and the
       old deck's seeds 11 to 30 gave the 0.20 mV. The die deck is now the offset bench's circuit
       with the seeds of its samples 1 to 20, and each die agrees with its sample within
       0.088 uV at 1.8 V, 27 C and at the four crossings of supply and temperature (``make
       die-offsets``, doc/model.rst).
     - die_offset_sigma at tt, which 0.20 mV fails, and the recorded ``make die-offsets`` run
   * - R34
     - doc/model.rst gave the equal split's flips from one run and CI gave others on the same
       revision, and the via-only and li1-heavy splits ran with die offsets that had since
       changed.
     - serious
     - The three splits now run together in one keystats run at each crossing, on the same dies
       and cells (``make keystats-splits``), and every flips figure names its run.
     - the recorded ``make keystats-splits`` run, and bit_flips at the four crossings in CI
   * - R35
     - With 320 cells one cell was 0.31 % of the flips, and the undecided share moved between
       0.63 and 1.38 % on the same cells.
     - serious
     - The bit error rate keeps the specification's 320 cells and 200 reads. The flips and the
       undecided share read 20 columns of 16 cells a die, 6,400 cells 10 times each, with a 95 %
       interval that takes the cell as the sampled unit. The 6,080 cells beyond the first column
       come from a closed form of the bridge whose element resistances and drive current are
       simulated at each condition, and it agrees with the 320 simulated cells within 0.24 uV at
       every condition of the bench (0.005 uV at tt).
     - undecided_cells and bit_flips with their intervals, closed_form_error at every condition
       of the bench, and tests/test_keystats.py
   * - R36
     - The offset bench weighted the DAC's +1 and -1 balances as if q were +1 or -1 in every
       cycle at the threshold, and the planted DAC case's expected answer used the same formula.
     - minor
     - The offset bench and the dies weight each state by the share of cycles that the loop
       spends in it at the threshold, 0.139 at tt from the noisy model on a zero-input column.
       The planted case's expected answer is the whole loop's threshold shift in the model with
       the same 1 uA excess (215 uV), and the deck's DAC term, taken at the planted loop's own
       share (0.232), lands within 0.0014 mV of it (doc/failures/offset.rst).
     - offset_dac_planted_error at tt, tests/test_dac_share.py
