Key readout datasheet
=====================

The key readout gives a chip a key of its own from the manufacturing spread of metal-via
resistors. Each of its 16 bridge cells holds four chains of li1, mcon and via of about 2 kOhm, and
the sign of the difference between the bridge's two midpoints is the cell's bit. A second-order
incremental ADC reads one cell at a time and stops as soon as its second accumulator reaches
+384 or -384, so a cell with a large difference decides in a few tens of cycles and one with a
small difference gets up to 511 cycles of averaging. A cell that reaches neither bound is marked
undecided. No helper data, masking or repeated reads are used.

The design itself is described in design.rst, the model and key statistics in model.rst.

Operation
---------

A rising edge on start begins a readout of the 16 cells. For each cell the logic selects it,
holds both integrators in reset for eight cycles while the bridge and the common-mode loops
settle, and then counts quantizer outputs from the release until the flag. The number of cycles
is about ``sqrt(768 VFS / |vin|)``, with VFS = 6.0 mV at tt: 136 cycles at 0.25 mV, 96 at 0.5 mV and
48 at 2 mV. The smallest input that decides within 511 cycles is about 18 uV. A whole readout
takes at most 16 x (8 + 511) cycles, 415 us at 20 MHz, and about 16 x (8 + 79) cycles (70 us) for
cells drawn at 2 mV sigma (the mean of the 64,000 conversions of the keystats bench's 6,400 cells
at tt in the CI run, model). done then rises and key and
undecided hold the result until the next accepted start.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - ibias
     - input
     - reference current into the pin, 10 uA at 27 C (bias contract below)
   * - clk
     - input
     - 20 MHz, 1.8 V CMOS
   * - rst_n
     - input
     - asynchronous reset, active low, released through two falling-edge flops
   * - start
     - input
     - starts a readout on its rising edge, high for at least two clock periods, ignored while
       busy
   * - key[15:0]
     - output
     - bit of cell i at position i (1 means vp > vn), held until the next accepted start
   * - undecided[15:0]
     - output
     - cells that reached 511 cycles, held until the next accepted start
   * - done, busy
     - output
     - readout finished (held until the next accepted start), readout running

The host makes ibias as a bandgap voltage of 1.2 V over 120 kOhm of the kit's high_po resistor
(w = 1.41 um, l = 520 um) on the same die, and mirrors it into the pin through a mirror that
stays saturated with the pin at up to 1 V. Every level inside the readout is this current times
another high_po resistor, so the levels hold over the corners. The Gm cell's tail current comes
from a PTAT core in the bias block, seeded by a tenth of ibias, so that the Gm's
transconductance holds over temperature. The core holds no start-up circuit, because the seed
always pulls on it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - clock
     - 20 MHz from the host, with real edges (the benches drive it through 50 Ohm)
   * - corners signed off
     - tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ff (1.98 V, 85 C, res and cap low)

Performance
-----------

Every figure below comes from the clean-clone CI run of 2026-12-22, 06:25 to 07:27 (``.ci/run``, which runs
``signoff run`` on signoff/keyread.toml, gm.toml and int1.toml, build/signoff/keyread/spec/table.md
of that run) unless the text names a make target that runs outside CI or the source names
other runs. Source says what was simulated. "Extracted core" means the Gm
cell and int1 as netlists extracted from their layouts (wiring capacitance, no resistance) and
every other block as its schematic with estimated wire loads and junction areas, which signoff
labels "schematic" in its table, and "schematic" means a bench with neither of them. "Model"
means the real-number model with parameters that the same bench measured on the extracted core
at the same corner. The worst figure is given with its corner, and the range over the corners in
parentheses.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 44 16 16 12 12

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - Cycles to a decision at +-0.25 mV, nominal devices (transistors)
     - at most 200 cycles
     - 142 (134 to 142) cycles
     - ff
     - extracted core
   * - Correct bit at +-0.25 mV, nominal devices (transistors)
     - at least 1
     - 1
     - every corner, both signs
     - extracted core
   * - Cycles to a correct decision at +-2 mV (transistors)
     - at most 70 cycles
     - 48 cycles
     - tt, both signs
     - extracted core
   * - Correct bit at +-2 mV (transistors)
     - at least 1
     - 1
     - tt, both signs
     - extracted core
   * - Supply current during a conversion, bridge drive included (transistors)
     - at most 1.6 mA
     - 0.7044 mA
     - tt
     - extracted core
   * - Input-referred noise of Gm cell and first integrator, 1 Hz to 1 MHz (.noise estimate)
     - at most 25 uV
     - 16.7 (14.23 to 16.7) uV
     - ff
     - extracted core
   * - Input-referred offset sigma of Gm cell, first integrator and DAC (mismatch run)
     - at most 0.4 mV
     - 0.2923 mV
     - tt (30 samples)
     - extracted core
   * - Phase margin of the bridge drive's regulator loop
     - at least 45 deg
     - 59.84 (59.84 to 72.04) deg
     - ss
     - extracted core
   * - Phase margin of the first integrator's differential loop
     - at least 55 deg
     - 87.43 (87.43 to 97.93) deg
     - ff
     - extracted core
   * - Phase margin of the first integrator's common-mode loop
     - at least 45 deg
     - 64.43 (64.43 to 65.48) deg
     - ff
     - extracted core
   * - Phase margin of the Gm cell's common-mode loop
     - at least 45 deg
     - 60.59 (60.59 to 62.35) deg
     - ff
     - extracted core
   * - Phase margin of the second integrator's differential loop
     - at least 55 deg
     - 87.76 (87.76 to 89.92) deg
     - ff
     - schematic
   * - Phase margin of the second integrator's common-mode loop
     - at least 45 deg
     - 55.34 (55.34 to 62.57) deg
     - tt
     - schematic
   * - Time from the supply ramp's end until every bias and common-mode node has settled
     - at most 5 us
     - 1.031 (0.4884 to 1.031) us
     - ss
     - extracted core
   * - Model against transistors, decision cycles at +-0.5 mV, same corner
     - at most 15 %
     - 1.053 (0 to 1.053) %
     - ss
     - model and extracted core
   * - Bit error rate, 320 cells at 2 mV sigma, 200 reads each (model)
     - at most 0.5 %
     - 0 %
     - tt
     - model
   * - Bit flips against a golden read at 1.8 V and 27 C (model) (stretch)
     - at most 3 %
     - 0.1092 (0.06324 to 0.1092) %
     - 1.98 V, -40 C
     - model
   * - Cells left undecided after 511 cycles (model) (stretch)
     - at most 1 %
     - 0.7984 %
     - tt
     - model
   * - Failed checks of the self-checking logic bench
     - at most 0
     - 0
     - none
     - RTL and model
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     - none
     - RTL
   * - Routing DRC, antenna and open-net violations after the stock flow
     - at most 0
     - 0
     - none
     - gates
   * - Worst setup slack at the slow and fast corners with a 5% derate
     - at least 0 ns
     - 1.214 ns
     - slow
     - gates
   * - Worst hold slack at the slow and fast corners with a 5% derate
     - at least 0 ns
     - 0.1092 ns
     - fast
     - gates

.. list-table:: Rows of the project's own
   :header-rows: 1
   :widths: 44 16 16 12 12

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - Correct bit of the whole circuit at +0.5 mV in the model bench (transistors)
     - at least 1
     - 1
     - every corner
     - extracted core
   * - Correct bit of the whole circuit at -0.5 mV in the model bench (transistors)
     - at least 1
     - 1
     - every corner
     - extracted core
   * - Share of ones over 320 cells and 200 reads each (model, offsets from the circuit)
     - at least 39.4, at most 59.4 %
     - 50.83 %
     - tt
     - model
   * - Sigma of the key statistics' 20 die offsets, the offset bench's mismatch samples 1 to 20
     - at least 0.205, at most 0.393 mV
     - 0.3251 mV
     - tt
     - extracted core
   * - Largest difference between the closed form of the bridge and the 320 simulated cells
     - at most 1 uV
     - 0.005022 uV
     - tt
     - schematic
   * - The same over supply and temperature
     - at most 1 uV
     - 0.2393 (0.00499 to 0.2393) uV
     - 1.98 V, 85 C
     - schematic
   * - Correct bit of cell 1 at -2 mV, converted after cell 0 at +8 mV (transistors)
     - at least 1
     - 1
     - tt
     - extracted core
   * - Cycles to the decision of cell 1 at -2 mV, converted after cell 0 at +8 mV (transistors)
     - at most 70 cycles
     - 48 cycles
     - tt
     - extracted core
   * - Sum of q over the first 12 cycles after release at +-2 mV, times the sign of vin (transistors)
     - at least 1
     - 4
     - tt
     - extracted core
   * - Input-referred noise of the selected cell's four chains, 1 Hz to 1 MHz, against the budget's 6 uV (.noise estimate) (stretch)
     - at most 6 uV
     - 7.277 (5.192 to 7.277) uV, missed
     - ss
     - extracted core
   * - Input-referred noise of the selected cell's switches, 1 Hz to 1 MHz, against the budget's 7.3 uV (.noise estimate) (stretch)
     - at most 7.3 uV
     - 6.938 (6.453 to 6.938) uV
     - ss
     - extracted core
   * - Offset bench against a planted 1.00 mV input offset, nominal devices
     - at most 0.05 mV
     - 0.0003519 mV
     - tt
     - extracted core
   * - Offset bench against a planted 1 uA excess on the DAC's +1 sink, nominal devices
     - at most 0.05 mV
     - 0.00161 mV
     - tt
     - extracted core
   * - Drop across the selected bridge cell, 0.40 V within 15 %
     - at least 0.34, at most 0.46 V
     - 0.4291 (0.3904 to 0.4291) V
     - ff
     - extracted core
   * - Common mode of the bridge outputs, 0.45 V within 15 %
     - at least 0.3825, at most 0.5175 V
     - 0.4805 (0.4385 to 0.4805) V
     - ff
     - extracted core
   * - Common-mode charge that the DAC moves into the Gm outputs in one window with q nonzero, window of the corner
     - at most 5 fC
     - 0.7787 (0.1933 to 0.7787) fC
     - ff
     - schematic
   * - DAC common-mode current of the worse state times the window, mean and 3 sigma of 30 mismatch samples
     - at least -5, at most 5 fC
     - -3.105 to 3.338 fC
     - tt (30 samples)
     - extracted core
   * - DAC full scale referred to the input, 6 mV within 10 %, from the real Gm cell, DAC and window
     - at least 5.4, at most 6.6 mV
     - 6.002 mV
     - tt
     - extracted core
   * - DAC full scale referred to the input, within the range that keeps +-0.25 mV at 170 cycles or fewer
     - at least 3.5, at most 9 mV
     - 6.627 (6.002 to 6.627) mV
     - ff
     - extracted core
   * - Gm cell transconductance, 0.5 mS within 25 %
     - at least 0.375, at most 0.625 mS
     - 0.4392 (0.4392 to 0.5259) mS
     - ss
     - extracted core
   * - Lowest of vgp and vgn in a quarter-mV conversion, above the level where the Gm's NMOS cascodes let go
     - at least 0 mV
     - 56.58 (56.58 to 209.1) mV
     - ff
     - extracted core
   * - A positive y1 step moves y2 up at once through Cff
     - at least 0 mV
     - 4.644 (4.644 to 4.793) mV
     - ff
     - schematic
   * - A positive y1 step moves y2 up again after phi2 through Cs
     - at least 0 mV
     - 4.501 (4.501 to 4.686) mV
     - ff
     - schematic
   * - int2 settling error at the end of phi2
     - at most 0.1 %
     - 0.0679 (0.00971 to 0.0679) %
     - ff
     - schematic
   * - Worst on-resistance of the y1 sampling switches over y1's swing
     - at most 5 kOhm
     - 1.653 (0.2705 to 1.653) kOhm
     - ss
     - schematic
   * - Time from q valid, 1 mV past the threshold, to the opening of the DAC window
     - at least 0 ns
     - 1.338 (1.338 to 3.44) ns
     - ss
     - schematic
   * - Wrong decisions 1 mV either side of the thresholds
     - at most 0
     - 0
     - tt
     - schematic
   * - Smallest gap between phi1 and phi2
     - at least 1 ns
     - 1.304 (1.304 to 1.772) ns
     - ff
     - schematic
   * - Highest level of the DAC window while int_rst is high
     - at most 0.1 V
     - 0.0006253 (0.0004273 to 0.0006253) V
     - ff
     - schematic

Outside CI, ``make noise-schematic`` gives 16.87 uV at ff for the noise row on the schematics of
the Gm cell and int1 (a run on the tree before the PTAT core and int2's halved capacitors, not
repeated on this one), and ``make mismatch`` gives an offset sigma of 0.319 mV over 300 samples at
tt, with a 95 % interval of 0.296 to 0.347 mV (extracted core, doc/crossings.rst). The stretch row
on the chain noise against the budget's 6 uV is missed, with 7.28 uV at ss. At the crossings of the
specification's ranges (``make crossings``, doc/crossings.rst) every row outside the bridge's
stretch noise terms is met: the Gm gives 0.401
to 0.547 mS over the six corners, int2 settles to at most 0.068 %, the common-mode loops of the Gm
and int1 keep at least 56.6 and 58.5 deg, and every conversion at +-0.25 mV is correct, in
134 to 142 cycles.

Power
-----

The readout draws 0.704 mA from vdd at tt during a conversion (1.27 mW at 1.8 V), bridge drive
included and the host's ibias not. The logic runs as RTL in the transistor benches, so its current
is not in that figure. As gates from the stock flow, keyread_ctrl takes 191 uW at the typical
corner and 20 MHz (flow bench, with the flow's default switching activity), which brings the
whole readout to about 1.46 mW.

Loop model parameters
---------------------

The model bench measures these at each corner before it converts +-0.5 mV (extracted core, CI
run). Cs/Ci and Cff/Ci are 0.5 at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Parameter
     - tt
     - ss
     - ff
     - Unit
   * - Gm
     - 0.478
     - 0.437
     - 0.524
     - mS
   * - Cint
     - 1.03
     - 1.16
     - 0.92
     - pF
   * - int1 DC gain through Gm
     - 3.1e5
     - 4.1e5
     - 9.0e4
     - V/V
   * - DAC current
     - 6.84
     - 6.06
     - 7.87
     - uA
   * - DAC window
     - 20.99
     - 21.72
     - 22.07
     - ns
   * - VFS
     - 6.00
     - 6.02
     - 6.63
     - mV
   * - y1 limit (int1's output, differential)
     - 1.79
     - 1.62
     - 1.97
     - V
   * - quantizer threshold
     - 39.8
     - 38.7
     - 40.7
     - mV
   * - systematic offset
     - -0.3
     - -0.7
     - 0.1
     - uV
   * - model cycles at +0.5 and -0.5 mV
     - 96, 96
     - 96, 96
     - 101, 101
     - cycles
   * - transistor cycles at +0.5 and -0.5 mV
     - 96, 96
     - 95, 95
     - 101, 101
     - cycles

Key statistics
--------------

The keystats bench (model) draws 20 dies of 20 columns of 16 cells. Each cell is drawn as the
li1, mcon and via deviations of its four chains, a third of a chain's variance in each element
and 2 mV sigma of difference in all. The first column of each die, 320 cells, is simulated with
the kit's resistor models at the bench's supply and temperature and read 200 times for the bit
error rate, the share of ones and the Hamming distance. Every cell, 6,400 in all, comes from a
closed form of the bridge whose element resistances and drive current are simulated at the same
condition (within 0.24 uV of the simulated cells), and is read 10 times for the flips and the
undecided share, which are given with their 95 % intervals. Each die's readout offset is the
offset bench's mismatch sample of the same seed, simulated at the same condition. The figures of
this section come from the keystats runs of the CI run. At 1.8 V and 27 C the 6,400 differences
have a sigma of 1.99 mV and 50.7 % of them are positive (49.4 % of the 320), the 20 offsets have a
mean of -38 uV and a sigma of 0.325 mV, and the input noise is 16.1 nV/rtHz white with a flicker
corner of 4.98 kHz.

.. list-table::
   :header-rows: 1
   :widths: 16 10 20 20 10 12 12

   * - Condition
     - bit errors
     - flips
     - undecided
     - ones
     - cells changing sign
     - VFS
   * - 1.8 V, 27 C
     - 0 %
     - 0 % (0 to 0.060)
     - 0.80 % (0.62 to 1.03)
     - 50.8 %
     -
     - 6.00 mV
   * - 1.62 V, -40 C
     - 0 %
     - 0.078 % (0.035 to 0.171)
     - 0.73 % (0.55 to 0.95)
     - 51.3 %
     - 0.66 %
     - 5.20 mV
   * - 1.98 V, -40 C
     - 0 %
     - 0.109 % (0.054 to 0.220)
     - 0.67 % (0.51 to 0.89)
     - 51.0 %
     - 0.66 %
     - 5.46 mV
   * - 1.62 V, 85 C
     - 0 %
     - 0.063 % (0.026 to 0.151)
     - 0.78 % (0.60 to 1.01)
     - 50.5 %
     - 0.42 %
     - 6.13 mV
   * - 1.98 V, 85 C
     - 0 %
     - 0.071 % (0.031 to 0.164)
     - 0.84 % (0.65 to 1.08)
     - 50.5 %
     - 0.42 %
     - 6.42 mV

At 1.8 V and 27 C the flips are the later reads of a cell against its own first read, so they
come from noise alone. The share of ones sits about one point above the 49.4 % of positive cells
among the 320, within what the 20 dies' offsets (sigma 0.325 mV against the cells' 2 mV) move it.
The mean Hamming distance between the first keys of two dies is 8.09 bits of 16 at tt (190
pairs), against 8 for independent bits. About 0.7 % of the cells at 2 mV
sigma lie within the 18 uV that a 511-cycle conversion needs, so the undecided share sits near the
stretch row's 1 % by construction, and its interval at tt, at 1.62 V, 85 C and at 1.98 V, 85 C
reaches past 1 %.

A bit is the sign of its cell's difference plus its die's offset, so it flips when that sum
crosses zero between 1.8 V, 27 C and another condition, or when the noise decides a cell close to
zero differently. Three things move the sum:

* the bridge itself. li1 drifts by 6.0e-4/K and mcon and via by about 1.07e-3/K, so 0.66 % of the
  cells change sign on their own at -40 C and 0.42 % at 85 C.
* the common scale, which follows the drop across the cell while the offset does not scale with
  it.
* the readout offset, which moves by 24 uV at most between 1.8 V, 27 C and the corners of the
  range (the dies' offsets printed by the same runs, largest at 1.62 V and -40 C).

The flips are largest at -40 C, where the elements drift furthest apart, and stay more than an
order of magnitude below the stretch row's 3 %. How they depend on the split of a chain's spread among
li1, mcon and via is given in the model description (Loop model, key statistics and error budget,
section Spread among li1, mcon and via), from one run of the three splits on the same dies.

Logic
-----

keyread_ctrl goes through the kit's stock OpenROAD flow for sky130hd (flow/, ``make flow``) at a
50 ns clock. It has 627 cells, 79 of them flip-flops, on a core of 10,840 um2, routes with
no DRC, antenna or open-net violation, and has 1.214 ns of setup slack (slow corner, ss, -40 C,
1.60 V) and 0.109 ns of hold slack (fast corner, ff, -40 C, 1.95 V) with a 5 % derate. The inputs
and outputs are given 10 ns of the half period that the falling-edge logic leaves them.

Curves
------

The curves come from doc/plots/plots.py (``make plots``), which reads the CI run's folders and the
``make mismatch`` run, and runs the model itself for the lines.

Decision cycles against input: the model with each corner's parameters (lines) and the whole
circuit, extracted core (points).

.. image:: plots/cycles_vs_input.png

Input noise density of the Gm cell and int1 fed by the bridge cell, bridge included (.noise
estimate, extracted core, CI run).

.. image:: plots/noise_density.png

Offset of the 300 mismatch samples of ``make mismatch`` (extracted core).

.. image:: plots/offset_histogram.png

Bit errors (320 cells), flips and undecided reads (6,400 cells, with 95 % intervals) over supply
and temperature (model, CI run).

.. image:: plots/key_statistics.png

Supply current during a conversion at each corner (extracted core, CI run).

.. image:: plots/supply_current.png

Layout
------

The Gm cell (209 x 150 um) and int1 (103 x 57 um), drawn by layout/gm.tcl and layout/int1.tcl.

.. image:: plots/layout_gm.png

.. image:: plots/layout_int1.png
