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

RESULTS_TABLE

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 10 uA reference current into the pin |
| clk | input | 20 MHz, 1.8 V CMOS |
| rst_n | input | asynchronous reset, active low, released through two falling-edge flops |
| start | input | starts a readout of the 16 cells on its rising edge, high for at least two clock periods; ignored while busy |
| key[15:0] | output | bit of cell i at position i, held until the next accepted start |
| undecided[15:0] | output | cells that reached 511 cycles, held until the next accepted start |
| done, busy | output | readout finished (held until the next accepted start), readout running |

start may come from another clock domain. It passes two falling-edge flops, and only its rising
edge acts, so a start that stays high past done does not begin a second readout.

## Tools

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45 with
XSPICE and d_cosim for Icarus, Icarus Verilog 13, Python 3 with NumPy and pytest, GNU make, and the
sky130A PDK under `$PDK_ROOT`. `signoff run` prints one verdict as its last line, and only
SIGNOFF PASS is signed off. While rows stand in [signoff/pending](signoff/pending), the verdict is
SIGNOFF OPEN.

## Use

| Command | What it does |
|---|---|
| `make` | builds the RTL for the whole-circuit benches and runs the typical-corner decision at +2 mV and -2 mV |
| `make check` | runs what CI runs: `signoff run` on every configuration in signoff/, then the tests |
| `make test` | the project's own tests (pytest on the budget, the bench measurements and their cases) |
| `make bench-logic` | the self-checking logic testbench in Icarus |
| `make budget` | the error budget and the loop coefficients |
| `signoff sim signoff/keyread.toml BENCH --corner tt` | one bench at one corner, while designing |

The test command is `make test`.

## Simulation time

TIMING_TABLE

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, with the reasons for its sizes beside the devices |
| benches/ | ngspice decks, the decide command, and the logic testbench |
| rtl/ | keyread_ctrl.sv |
| model/ | the Python error budget and loop model |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | tests, cases/ for inputs written here, faults/ for the planted faults |
| doc/ | design, design review and design-failure notes |
