# Dabvia key readout

The key readout is a SKY130 IP block that gives an optical-link transceiver chip a key of its own.
It decides the sign of a few-millivolt difference at the midpoints of a metal-via resistor bridge,
one bridge cell at a time, for a column of 16 cells. A second-order incremental ADC integrates the
difference and stops as soon as its second accumulator reaches +384 or -384, so a large difference
decides in a few tens of cycles and a small one gets up to 511 cycles of averaging. No helper
data, masking or repeated reads are needed.

```
  ibias 10 uA -> bias ------------------------------------------------ 10 uA to every block
                   |
  bridge_drive   top 0.65 V   +------+ vgp/vgn  +------+ y1  +------+ y2  +------------+ qup, qdn
  (regulator) -> column ----> |  gm  |--+------>| int1 |---->| int2 |---->| 2x strong- |--+--> keyread_ctrl
  replica R  <- bottom  vp/vn |      |  |       | Cint |  +->| Cs,Ci|     | arm + SR   |  |    (RTL)
                 sel[15:0] <- +------+  |       +------+  |  +------+     +------------+  |      |
                                        +-<-- dac <--------|------------------------------+      |
                                              (RZ)         +-- Cff, cross-coupled                 |
                 sel[15:0], int_rst <------------------------------------------------------------+
  clk 20 MHz -> clockgen -> phi1, phi2 and early phases, comparator clock, DAC window
```

The design is described in [doc/design.rst](doc/design.rst), and the review of its plan in
[doc/design_review.rst](doc/design_review.rst). Every design failure met on the way is a short note
under [doc/failures](doc/failures).

## Results

Every figure below comes from `signoff run signoff/keyread.toml`, as `.ci/run` runs it on a clean
clone (build/signoff/keyread/spec/table.md of that run). Every circuit figure is from the schematic
(hand-written SPICE with estimated wire loads and junction areas). No block is drawn yet, so no
figure is from an extracted layout, and the model is not built yet. The worst case over tt, ss and
ff is given, with its corner.

| Row of the specification | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Cycles to a decision at +-0.25 mV | at most 200 | 162 | ff (143 at ss, 154 at tt) | schematic |
| Correct bit at +-0.25 mV | 1 | 1 | every corner, both signs | schematic |
| Cycles to a decision at +-2 mV | at most 70 | 54 | tt | schematic |
| Correct bit at +-2 mV | 1 | 1 | tt, both signs | schematic |
| Supply current during a conversion, bridge drive included | at most 1.6 mA | 0.70 mA | tt | schematic |
| Input-referred noise of Gm and int1, 1 Hz to 1 MHz (.noise estimate) | at most 25 uV | 17.0 uV | ff | schematic |
| Offset sigma of Gm, int1 and DAC, 30 samples | at most 0.4 mV | 0.314 mV | tt | schematic |
| Phase margin, bridge drive | at least 45 deg | 75.1 deg | ss | schematic |
| Phase margin, int1 differential (phi1, phi2, reset) | at least 55 deg | 80.4 deg | ff | schematic |
| Phase margin, int1 common mode | at least 45 deg | 52.8 deg | ff | schematic |
| Phase margin, Gm common mode | at least 45 deg | 53.2 deg | ss | schematic |
| Phase margin, int2 differential (phi1, phi2, reset) | at least 55 deg | 91.1 deg | ff | schematic |
| Phase margin, int2 common mode | at least 45 deg | 59.8 deg | tt | schematic |
| Power-up settling after the supply ramp | at most 5 us | 0.97 us | ss | schematic |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus | logic bench |
| Model agreement, bit error rate, bit flips, undecided cells | | not measured | | model not built yet |
| Flow violations and slack | | not measured | | flow not built yet |

The supply current is the readout's transistor current from vdd, without the host's 10 uA into
ibias. The logic runs as RTL in these benches, so its own current is not in the figure. Rows that
are not met or not built yet stand in [signoff/pending](signoff/pending). The same run also holds
the project's own rows (bridge drop and common mode, DAC match, Gm, int2 signs and settling,
comparator timing, clock non-overlap, and the offset bench against a planted 1.00 mV).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | reference current into the pin, 10 uA at 27 C (see the bias contract below) |
| clk | input | 20 MHz, 1.8 V CMOS |
| rst_n | input | asynchronous reset, active low, released through two falling-edge flops |
| start | input | starts a readout of the 16 cells on its rising edge, high for at least two clock periods; ignored while busy |
| key[15:0] | output | bit of cell i at position i, held until the next accepted start |
| undecided[15:0] | output | cells that reached 511 cycles, held until the next accepted start |
| done, busy | output | readout finished (held until the next accepted start), readout running |

The host makes ibias as a bandgap voltage of 1.2 V over 120 kOhm of the kit's high_po resistor
(sky130_fd_pr__res_high_po, w = 1.41 um, l = 520 um) on the same die, and mirrors it into the pin
through a mirror that stays saturated with the pin at up to 1 V. ibias then follows the high_po
sheet and its temperature coefficient, and every level inside the readout (bridge bottom, vcm, vcmg,
the thresholds) is this current times a high_po resistor, so the levels hold over the corners. Every
bench models the host this way (benches/host.inc).

start may come from another clock domain. It passes two falling-edge flops, and only its rising
edge acts, so a start that stays high past done does not begin a second readout.

## Tools

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45 with
XSPICE and d_cosim for Icarus, Icarus Verilog 13, Magic and Netgen (layout, extraction and LVS),
KLayout (DRC, and the layout pictures), Python 3 with NumPy and pytest, GNU make, and the sky130A
PDK under `$PDK_ROOT`. `signoff run` prints one verdict as its last line, and only
SIGNOFF PASS is signed off. While rows stand in [signoff/pending](signoff/pending), the verdict is
SIGNOFF OPEN.

## Use

| Command | What it does |
|---|---|
| `make` | builds the RTL and the two layouts, and runs the typical-corner decision at +2 mV and -2 mV |
| `make layout` | draws the Gm cell and int1 with Magic (build/layout/gm.gds, int1.gds) |
| `make check` | runs what CI runs: `signoff run` on every configuration in signoff/ (keyread, gm, int1), then the tests |
| `make test` | the project's own tests (pytest on the budget, the bench measurements and their cases) |
| `make bench-logic` | the self-checking logic testbench in Icarus |
| `make budget` | the error budget and the loop coefficients |
| `make crossings` | outside CI: every block bench and the +-0.25 mV decision at the three crossings ([doc/crossings.rst](doc/crossings.rst)) |
| `make mismatch` | outside CI: the offset bench over 300 mismatch samples at tt ([doc/crossings.rst](doc/crossings.rst)) |
| `make noise-schematic` | outside CI: the noise row on the schematics of the Gm cell and int1 |
| `signoff sim signoff/keyread.toml BENCH --corner tt` | one bench at one corner, while designing |

The test command is `make test`.

## Simulation time

The whole-circuit conversion has 793 MOS transistors (counted in the netlist of that run, kit
cells included), runs the logic in Icarus through d_cosim, and stops at the flag. decide prints its CPU seconds per simulated clock cycle
(`cpu_per_cycle_s`), settling cycles included.

| Run | tt | ss |
|---|---|---|
| CI, all 8 cores busy, +0.25 mV and -0.25 mV | 4.75 and 4.54 s | 5.14 and 5.02 s |
| one run alone on this machine, +2 mV at tt (doc/failures/decide.rst) | 3.9 s | |

The whole of `.ci/run` took 1297 s of wall time on 8 cores, 991 s of it in the spec check and
303 s in the planted faults.

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, with the reasons for its sizes beside the devices |
| layout/ | Magic scripts that draw the Gm cell and int1, and the script that renders their pictures |
| crossings/ | the configuration of the crossing runs, outside CI |
| benches/ | ngspice decks, the decide command, and the logic testbench |
| rtl/ | keyread_ctrl.sv |
| model/ | the Python error budget and loop model |
| signoff/ | the configurations (keyread, gm, int1), the copied limits and the pending list |
| tests/ | tests, cases/ for inputs written here, faults/ for the planted faults |
| doc/ | design, design review, crossings record, design-failure notes and plots |
