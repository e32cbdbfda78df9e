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
is about sqrt(768 VFS / |vin|), with VFS = 6.0 mV at tt: 136 cycles at 0.25 mV, 96 at 0.5 mV and
48 at 2 mV. The smallest input that decides within 511 cycles is about 18 uV. A whole readout
takes at most 16 x (8 + 511) cycles, 415 us at 20 MHz, and about 16 x (8 + 77) cycles (68 us) for
cells drawn at 2 mV sigma (the mean of the 64,000 conversions of the keystats bench at tt in the
CI run, model). done then rises and key and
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
another high_po resistor, so the levels hold over the corners.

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

Every figure below comes from the clean-clone CI run of 2026-12-21 (``.ci/run``, which runs
``signoff run`` on signoff/keyread.toml, gm.toml and int1.toml) unless the Run column names a
make target that runs outside CI. Source says what was simulated. "Extracted core" means the Gm
cell and int1 as netlists extracted from their layouts (wiring capacitance, no resistance) and
every other block as its schematic with estimated wire loads and junction areas, which signoff
labels "schematic" in its table. "Model" means the real-number model with parameters that the
same bench measured on the extracted core at the same corner. Where a row holds at every corner
the worst figure is given with its corner.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 38 12 13 14 13 10

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - Cycles to a decision at +-0.25 mV, nominal devices
     - at most 200
     - 147 (126 to 147)
     - ff
     - extracted core
     - CI
   * - Correct bit at +-0.25 mV
     - 1
     - 1
     - every corner, both signs
     - extracted core
     - CI
   * - Cycles to a correct decision at +-2 mV
     - at most 70
     - 49
     - tt
     - extracted core
     - CI
   * - Correct bit at +-2 mV
     - 1
     - 1
     - tt, both signs
     - extracted core
     - CI
   * - Supply current during a conversion, bridge drive included
     - at most 1.6 mA
     - 0.695 mA
     - tt
     - extracted core
     - CI
   * - Input noise of the Gm cell and int1, 1 Hz to 1 MHz (.noise estimate)
     - at most 25 uV
     - 16.90 uV
     - ff
     - extracted core
     - CI
   * - The same on the Gm and int1 schematics
     - at most 25 uV
     - 16.87 uV
     - ff
     - schematic
     - make noise-schematic
   * - Offset sigma of the Gm cell, int1 and the DAC, 30 samples
     - at most 0.4 mV
     - 0.319 mV
     - tt
     - extracted core
     - CI
   * - The same, 300 samples
     - at most 0.4 mV
     - 0.298 mV
     - tt
     - extracted core
     - make mismatch
   * - Phase margin of int1 (phi1, phi2 and reset)
     - at least 55 deg
     - 81.2 deg
     - ff
     - extracted core
     - CI
   * - Phase margin of int1 alone, gm and int1 configurations
     - at least 55 deg
     - 81.2 deg
     - ff
     - extracted layout
     - CI
   * - Model against transistors, cycles at +-0.5 mV
     - at most 15 %
     - 1.12 % (0.97 to 1.12)
     - ss
     - model and extracted core
     - CI
   * - Bit error rate, 320 cells, 200 reads each
     - at most 0.5 %
     - 0 %
     - tt
     - model
     - CI
   * - Bit flips against a golden read at 1.8 V, 27 C (stretch)
     - at most 3 %
     - 0 %
     - every corner of 1.62 to 1.98 V and -40 to 85 C
     - model
     - CI
   * - Undecided cells (stretch)
     - at most 1 %
     - 0.26 %
     - tt
     - model
     - CI
   * - Failed checks of the logic benches, unknown outputs after reset
     - 0, 0
     - 0, 0
     - none (RTL in Icarus)
     - RTL and model
     - CI
   * - Routing, antenna and open-net violations after the stock flow
     - 0
     - 0
     - none (flow)
     - gates
     - CI
   * - Worst setup and hold slack, slow and fast corners, 5 % derate
     - at least 0 ns
     - 1.214 ns, 0.109 ns
     - slow, fast
     - gates
     - CI

The rows of the project's own that judge the blocks (phase margins of the bridge drive, the Gm
cell's and int2's loops, power-up, DAC match, full scale and charge, the quantizer's timing, the
clock phases) are in the README with their figures. Two of them miss at the crossings of the
specification's ranges, outside CI (make crossings): the Gm transconductance gives 0.356 mS at
ff, 85 C and 1.62 V with high resistors (0.375 to 0.625 mS asked), and int2 settles to 0.46 %
there (0.1 % asked). Every conversion at +-0.25 mV is still correct there, in 128 to 142 cycles.
The stretch row on the chain noise against the budget's 6 uV is missed, with 7.28 uV at ss.

Power
-----

The readout draws 0.695 mA from vdd at tt during a conversion (1.25 mW at 1.8 V), bridge drive
included and the host's ibias not. The logic runs as RTL in the transistor benches, so its current
is not in that figure. As gates from the stock flow, keyread_ctrl takes 191 uW at the typical
corner and 20 MHz (flow bench, with the flow's default switching activity), which brings the
whole readout to about 1.44 mW.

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
     - 0.462
     - 0.479
     - 0.476
     - mS
   * - Cint
     - 1.03
     - 1.16
     - 0.91
     - pF
   * - int1 DC gain through Gm
     - 3.1e5
     - 4.2e5
     - 9.5e4
     - V/V
   * - DAC current
     - 6.60
     - 5.83
     - 7.60
     - uA
   * - DAC window
     - 20.99
     - 21.73
     - 22.07
     - ns
   * - VFS
     - 6.00
     - 5.29
     - 7.04
     - mV
   * - quantizer threshold
     - 39.8
     - 38.7
     - 40.7
     - mV
   * - systematic offset
     - -1.2
     - -2.1
     - 0.6
     - uV
   * - model cycles at +0.5 and -0.5 mV
     - 96, 96
     - 90, 90
     - 104, 104
     - cycles
   * - transistor cycles at +0.5 and -0.5 mV
     - 95, 96
     - 89, 89
     - 103, 104
     - cycles

Key statistics
--------------

The keystats bench (model, CI run) reads 20 dies of 16 cells drawn at 2 mV sigma, 200 times each.
Each die's readout offset is a mismatch sample of its own simulated at the bench's supply and
temperature. At tt, 1.8 V and 27 C the 20 offsets have a mean of -104 uV and a sigma of
0.399 mV, and the input noise is 16.1 nV/rtHz white with a flicker corner of 4.25 kHz.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Condition
     - bit errors
     - flips
     - undecided
     - ones
     - VFS
   * - 1.8 V, 27 C
     - 0 %
     - 0 %
     - 0.26 %
     - 42.0 %
     - 6.00 mV
   * - 1.62 V, -40 C
     - 0 %
     - 0 %
     - 0.09 %
     - 42.1 %
     - 4.82 mV
   * - 1.98 V, -40 C
     - 0 %
     - 0 %
     - 0.10 %
     - 42.1 %
     - 5.14 mV
   * - 1.62 V, 85 C
     - 0 %
     - 0 %
     - 0.20 %
     - 42.1 %
     - 6.32 mV
   * - 1.98 V, 85 C
     - 0 %
     - 0 %
     - 0.21 %
     - 42.1 %
     - 6.66 mV

The share of ones follows the draw of cells, 43.4 % of which are positive. The mean Hamming
distance between the first keys of two dies is 7.76 bits of 16 at tt (190 pairs), against 8 for
independent bits. No cell in the population changed its bit between 1.8 V, 27 C and any other
condition. A die's offset moves by 21 uV at most between 1.8 V, 27 C and the corners of the range
(1 to 2 uV on average), and apart from one cell at 13.6 uV, which is mostly undecided, every cell
lies at least 58.7 uV from its threshold (the die logs of the same CI run).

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

Bit errors, flips and undecided reads over supply and temperature (model, CI run).

.. image:: plots/key_statistics.png

Supply current during a conversion at each corner (extracted core, CI run).

.. image:: plots/supply_current.png

Layout
------

The Gm cell (212 x 150 um) and int1 (105 x 53 um), drawn by layout/gm.tcl and layout/int1.tcl.

.. image:: plots/layout_gm.png

.. image:: plots/layout_int1.png
