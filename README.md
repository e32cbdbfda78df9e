# Dabvia key readout

The key readout is a SKY130 IP block that gives an optical-link transceiver chip a key of its own.
It decides the sign of a few-millivolt difference at the midpoints of a metal-via resistor bridge,
one bridge cell at a time, for a column of 16 cells. A second-order incremental ADC integrates the
difference and stops as soon as its second accumulator reaches +384 or -384, so a large difference
decides in a few tens of cycles and a small one gets up to 511 cycles of averaging. No helper
data, masking or repeated reads are needed.

```
  ibias 10 uA -> bias ---------------------------- 10 uA to every block, a PTAT tail to the Gm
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

Its figures are collected in the datasheet, [doc/datasheet.rst](doc/datasheet.rst). The design is
described in [doc/design.rst](doc/design.rst), the real-number model, the key statistics and the
error budget in [doc/model.rst](doc/model.rst), and the review of the plan in
[doc/design_review.rst](doc/design_review.rst). Every design failure met on the way is a short note
under [doc/failures](doc/failures).

## Results

Every figure below comes from the last clean-clone run of `.ci/run` on 2026-12-22 (06:25 to 07:27), as it runs `signoff run` on signoff/keyread.toml, gm.toml and int1.toml
(build/signoff/NAME/spec/table.md of that run), except where a row names a make target that runs
outside CI. The Gm cell and int1 are drawn, so every bench simulates their netlists extracted from
the layout by `make extract` (wiring capacitance, no resistance, the fingers of each device merged), and every other block from its schematic with
estimated wire loads and junction areas. That is the meaning of "extracted core" below. signoff
labels such mixed runs "schematic" in its table. The worst case over tt, ss and ff is given, with
its corner. keyread, gm and int1 each said SIGNOFF PASS in that run. Model figures come from the real-number model with parameters that its bench measured
on the extracted core at the same corner.

| Row of the specification | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Cycles to a decision at +-0.25 mV | at most 200 | 142 | ff (134 at ss, 136 at tt) | extracted core |
| Correct bit at +-0.25 mV | 1 | 1 | every corner, both signs | extracted core |
| Cycles to a decision at +-2 mV | at most 70 | 48 | tt | extracted core |
| Correct bit at +-2 mV | 1 | 1 | tt, both signs | extracted core |
| Supply current during a conversion, bridge drive included | at most 1.6 mA | 0.704 mA | tt | extracted core |
| Input-referred noise of Gm and int1, 1 Hz to 1 MHz (.noise estimate) | at most 25 uV | 16.70 uV | ff | extracted core |
| The same, on the schematics of the Gm cell and int1 (`make noise-schematic`, before the PTAT core and int2's halved capacitors, not repeated) | at most 25 uV | 16.87 uV | ff | schematic |
| Offset sigma of Gm, int1 and DAC, 30 samples | at most 0.4 mV | 0.292 mV | tt | extracted core |
| The same over 300 samples (`make mismatch`, [doc/crossings.rst](doc/crossings.rst)), with its 95 % interval | at most 0.4 mV | 0.319 mV (0.296 to 0.347 mV) | tt | extracted core |
| Phase margin, bridge drive, Gm cell as load | at least 45 deg | 59.8 deg | ss | extracted core |
| Phase margin, int1 differential (phi1, phi2, reset) | at least 55 deg | 87.4 deg | ff | extracted core |
| Phase margin, int1 differential, int1 configuration alone | at least 55 deg | 87.5 deg | ff | extracted core |
| Phase margin, int1 common mode | at least 45 deg | 64.4 deg | ff | extracted core |
| Phase margin, Gm common mode | at least 45 deg | 60.6 deg | ff | extracted core |
| Phase margin, int2 differential (phi1, phi2, reset) | at least 55 deg | 87.8 deg | ff | schematic |
| Phase margin, int2 common mode | at least 45 deg | 55.3 deg | tt | schematic |
| Power-up settling after the supply ramp | at most 5 us | 1.03 us | ss | extracted core |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL in Icarus | logic bench |
| Model against transistors, decision cycles at +-0.5 mV | at most 15 % | 1.05 % | ss (0 at tt and ff) | model and extracted core |
| Bit error rate, 320 cells at 2 mV sigma, 200 reads each | at most 0.5 % | 0 % | tt (0 % at the four corners of the range) | model |
| Bit flips against a golden read at 1.8 V and 27 C (stretch), with the bridge's own drift, 6,400 cells, 10 reads each | at most 3 % | 0.11 % (95 % interval 0.05 to 0.22 %) | 1.98 V, -40 C (0 to 0.11 % at tt and the four corners of the range) | model |
| Undecided cells (stretch), 6,400 cells, 10 reads each | at most 1 % | 0.84 % (95 % interval 0.65 to 1.08 %) | 1.98 V, 85 C (0.80 % at tt, 0.67 to 0.84 % at the four corners of the range) | model |
| Routing, antenna and open-net violations after the stock flow | 0 | 0 | | gates (stock flow) |
| Worst setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 1.214 and 0.109 ns | slow, fast | gates (stock flow) |

The supply current is the readout's transistor current from vdd, without the host's ibias. The
logic runs as RTL in these benches, so its own current is not in the figure. The noise figure
leaves out the bridge, as the row asks. With the selected cell's chains and switches the total is
18.6 uV at ff (noise bench, `vn_total_uv`). As gates from the stock flow, the logic takes 191 uW
at the typical corner and 20 MHz (flow bench), beside the readout's 1.27 mW. Every binding row of
the specification is built and met. One stretch row of the project's own misses and stands in
[signoff/pending](signoff/pending) with its figure, the bridge chain noise against its budget. At
the crossings of the specification's ranges every row outside the bridge's stretch noise terms is
met too ([doc/crossings.rst](doc/crossings.rst)). Both stretch rows of the specification are met.

The key statistics carry each die's offset as the offset bench's own mismatch sample of the same
seed, so the 20 dies have the offset row's spread (0.325 mV, samples 1 to 20, CI run of 2026-12-22). The bit error rate
keeps the specification's 320 cells, while the flips and the undecided share read 6,400 cells, 20
columns of 16 a die, with 95 % intervals that take the cell as the sampled unit. The flips
include the bridge's own drift with temperature, with a third of each chain's spread in each of
li1, mcon and via. The undecided share sits near the row's 1 % by construction, since about 0.7 %
of the cells at 2 mV sigma lie within the 18 uV that a 511-cycle conversion needs
([doc/model.rst](doc/model.rst)).

The same run holds the project's own rows. The main ones:

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| DAC full scale at tt (offset bench, real Gm, DAC and window) | 5.4 to 6.6 mV | 6.00 mV | tt | extracted core |
| DAC full scale at every corner | 3.5 to 9.0 mV | 5.29 to 7.05 mV | ss, ff | extracted core |
| DAC common-mode charge a window, window of the corner | at most 5 fC | 0.53 fC | ss | schematic |
| DAC common-mode current times the window, mean and 3 sigma of 30 samples | -5 to 5 fC | -2.76 to 3.02 fC | tt | extracted core |
| Lowest of vgp and vgn through a +-0.25 mV conversion, above the Gm's floor | at least 0 mV | 78.1 mV | ff | extracted core |
| Gm transconductance, gm configuration alone | 0.375 to 0.625 mS | 0.464 mS | tt (0.480 at ss) | extracted core |
| Comparator decision to the DAC window's opening | at least 0 ns | 1.34 ns | ss | schematic |
| Cell 1 at -2 mV after cell 0 at +8 mV, bit and cycles | 1, at most 70 | 1, 48 | tt | extracted core |
| Sum of q over 12 cycles after release, times the sign of vin | at least 1 | 4 | tt, +-2 mV | extracted core |
| Offset bench against a planted 1.00 mV, and against the whole loop in the model with a planted 1 uA DAC excess | errors at most 0.05 mV | 0.0003, 0.0014 mV | tt | extracted core |
| Bridge chain and switch noise (stretch, against the budget's 6 and 7.3 uV) | | 7.28 and 6.94 uV | ss | extracted core |
| Whole circuit at +0.5 mV and -0.5 mV in the model bench, bit | 1 | 1 | every corner | extracted core |
| Share of ones over the 320 cells and 200 reads | 39.4 to 59.4 % | 45.2 % | tt | model |
| Sigma of the key statistics' 20 die offsets (the offset bench's samples 1 to 20) | 0.219 to 0.393 mV | 0.325 mV | tt | extracted core |
| Closed form of the bridge against the 320 simulated cells, largest difference | at most 1 uV | 0.24 uV | 1.98 V, 85 C (0.005 uV at tt) | schematic |

The gm and int1 configurations each say SIGNOFF PASS: zero DRC errors in KLayout's deck and
Magic's full rules, an LVS match, and their row on the extracted layout. Their layouts are in
[doc/design.rst](doc/design.rst).

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project,
and each must make its row fail.

| Patch | Slip | Caught by |
|---|---|---|
| gm_inputs_crossed | the Gm inputs swapped at the column | loop_polarity (keyread) |
| dac_down_source_crossed | the DAC's -1 source switch wired to vgp, which moves each die's offset in the key statistics by about -0.45 mV (ones fall to 37.0 % in a keystats run at tt with the patch, against the bound of 39.4 %) | key_balance, the model's share of ones (keyread) |
| threshold_off_by_one | the logic's threshold at 383 | logic_failures (keyread) |
| gm_layout_unit_crossed | one input unit of the Gm pair drawn on the wrong side | LVS (gm) |
| int1_layout_pair_drain_crossed | a drain of int1's pair wired to the other side | LVS (int1) |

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
bench models the host this way (benches/host.inc). The Gm cell's tail is the one current that does
not follow ibias. It comes from a PTAT core in the bias block (a low-threshold PMOS beta multiplier
over 73 kOhm of n diffusion), which a tenth of ibias seeds, so that the Gm's transconductance holds
over temperature ([doc/design.rst](doc/design.rst), bias contract).

start may come from another clock domain. It passes two falling-edge flops, and only its rising
edge acts, so a start that stays high past done does not begin a second readout.

## Tools

The project needs these tools on the PATH: `signoff` (the project's sign-off), ngspice 45 with
XSPICE and d_cosim for Icarus, Icarus Verilog 13, Verilator 5 (the loop model's population runs),
Magic and Netgen (layout, extraction and LVS), KLayout (DRC, and the layout pictures), OpenROAD
and Yosys with the stock flow in `$FLOW_HOME` (the logic as gates), Python 3 with NumPy and
pytest, GNU make, and the sky130A PDK under `$PDK_ROOT`. `make plots` also needs Matplotlib.
`signoff run` prints one verdict as its last line, and only SIGNOFF PASS is signed off. While a
row under one of signoff's own keys stands in [signoff/pending](signoff/pending), the verdict is
SIGNOFF OPEN. The two crossing rows there now are keys of the project's own, which CI prints
and signoff does not judge.

## Use

| Command | What it does |
|---|---|
| `make` | builds the RTL, the two layouts and their extracted netlists, and runs the typical-corner decision at +2 mV and -2 mV |
| `make layout` | draws the Gm cell and int1 with Magic (build/layout/gm.gds, int1.gds) |
| `make extract` | Magic's flat extraction of the Gm cell and int1 with the fingers of each device merged (build/extracted-own/gm.spice, int1.spice), which every configuration in signoff/ simulates |
| `make antenna` | Magic's antenna check on the Gm cell and int1 (layout/antenna.py), which `make check` runs |
| `make check` | runs what CI runs: `signoff run` on every configuration in signoff/ (keyread, gm, int1), four simulations at a time, Magic's antenna check on the two drawn blocks, then the tests |
| `make test` | the project's own tests (pytest on the budget, the bench measurements and their cases) |
| `make bench-logic` | the self-checking logic testbenches in Icarus, the second one around the loop model |
| `make flow` | keyread_ctrl through the stock OpenROAD flow in build/flow, timed at the slow and fast corners |
| `make model-harness` | builds the loop model's population testbench with Verilator (and with Icarus, for comparison) |
| `make model-stats`, `make model-agree` | a population run of the model on typical parameters; the same small run in Verilator and Icarus, compared |
| `make budget` | the error budget and the loop coefficients |
| `make budget-shares` | outside CI: each block's noise and offset share at tt, against the budget ([doc/model.rst](doc/model.rst)) |
| `make plots` | the datasheet's curves from the last signoff run and `make mismatch` (doc/plots/plots.py) |
| `make crossings` | outside CI: every block bench and the +-0.25 mV decision at the three locked corners and the three crossings ([doc/crossings.rst](doc/crossings.rst)) |
| `make mismatch` | outside CI: the offset bench over 300 mismatch samples at tt ([doc/crossings.rst](doc/crossings.rst)) |
| `make noise-schematic` | outside CI: the noise row on the schematics of the Gm cell and int1 |
| `make model-range` | outside CI: the model against the transistors at +-0.1 mV and +-8 mV, beyond full scale, at tt ([doc/model.rst](doc/model.rst)) |
| `make keystats-splits` | outside CI: the key statistics at the four crossings with the bridge's spread shared equally, in via alone and mostly in li1, on the same dies ([doc/model.rst](doc/model.rst)) |
| `make die-offsets` | outside CI: each die's offset in the key statistics against the offset bench's mismatch sample of the same seed, at tt and the four crossings (benches/die_agreement.py, [doc/model.rst](doc/model.rst)) |
| `signoff sim signoff/keyread.toml BENCH --corner tt` | one bench at one corner, while designing |

The test command is `make test`.

## Simulation time

The whole-circuit conversion has 710 MOS transistors (kit cells included, with the Gm cell and
int1 from the merged extraction, 11 more in the bias block's PTAT core than before), runs the logic in Icarus through d_cosim, and stops at the flag.
decide prints its CPU seconds per simulated clock cycle (`cpu_per_cycle_s`), settling cycles
included.

| Run | tt | ss | ff |
|---|---|---|---|
| last CI run (2026-12-22, 15:32), one ngspice thread a run, four runs at a time, +0.25 mV and -0.25 mV | 3.89 and 3.90 s | 4.20 and 4.35 s | 3.66 and 3.63 s |
| last CI run, +2 mV and -2 mV | 3.46 and 3.50 s | | |
| CI run of 2026-12-22, 06:25, four runs at a time, +0.25 mV and -0.25 mV | 4.95 and 5.32 s | 5.82 and 5.59 s | 5.53 and 4.90 s |
| CI run of 2026-12-22, 06:25, +2 mV and -2 mV | 5.31 and 4.98 s | | |
| CI run of 2026-12-21, 21:28, before the PTAT core, +-0.25 mV | 3.90 and 3.93 s | 4.15 and 4.30 s | 4.25 and 4.17 s |
| CI run of 2026-12-21, 15:22, before the PTAT core, +-0.25 mV | 4.80 and 4.69 s | 4.97 and 5.20 s | 4.69 and 4.70 s |

The spread is the machine's own speed, which moves a lot within a day (see the reference below).
The PTAT core costs no CPU of its own: the 12-cycle polarity bench at tt gave 3.70 and 3.78 s a
cycle on this tree and 3.69 and 3.74 s on the tree before it, run side by side
(`signoff sim signoff/keyread.toml polarity --corner tt`, 2026-12-22, 09:43).

CI's CPU is held to at most 250 times what the CPU reference deck (`cpu-reference`, a 31-stage
ring of kit inverters in ngspice) takes on the same idle machine, so that CI also finishes within
two hours on a 2-core machine. The last clean-clone `.ci/run` (2026-12-21, 21:28 to 22:27) took
3,499 s of wall time on the 8-core machine and 13,890 s of CPU (user 13,737 s and sys 154 s, from
/usr/bin/time), with the keyread spec check at 2,857 s and its planted faults at 434 s. Nothing
else ran on the machine meanwhile. `cpu-reference` printed 63.6 s on the idle machine right
before CI, and 84.4 s and then 72.9 s right after it, so CI stood at 218, 165 and 191 times the
reference. The machine's speed moves that much within a day (the same command printed 41.9 s
at 12:46 the same day), so the ratio rests on the references taken beside the run.

The key statistics' dies now run the offset bench's own circuit, less its clock generator, which
comes after the DAC in the netlist and took 60 % of a die's run (doc/failures/keystats.rst). A
die took about 3.2 s at one condition and 4.9 s at two in that CI run, beside three other
simulations, about what the old die deck took. Each keystats run adds a model run of 64,000
conversions for the 6,400 cells, and the planted DAC case adds about 19 s of loop and noise
benches and model runs to its offset deck.

A second clean-clone `.ci/run` on the final revision (2026-12-21, 22:58 to 00:17, after a
refactor that moves no figure) also passed, with the same figures, but took 4,743 s of wall time
and 20,293 s of CPU (user 20,079 s and sys 213 s). `cpu-reference` printed 53.1 s right before
it and 47.8 s right after, which puts it at 382 and 425 times the reference, over the 250. The
same decide deck took 5.0 to 5.5 s of CPU a cycle in it against 3.9 to 4.3 s in the first run,
and four `cpu-reference` runs side by side right after it took 48.8 to 51.7 s each, so the
machine ran the four parallel simulations of CI slower during that run than the reference shows
when it runs after. The margin to 250 is therefore not shown for this revision, and it stands in
[signoff/pending](signoff/pending) as `ci:cpu`.

The clean-clone `.ci/run` of 2026-12-22 (06:25 to 07:27), on the tree with the PTAT core and
int2's halved capacitors, passed with keyread, gm and int1 SIGNOFF PASS in 3,708 s of wall time
and 15,398 s of CPU (user 15,258 s and sys 140 s, from /usr/bin/time), with the keyread spec check
at 3,246 s and its planted faults at 208 s. Nothing else ran on the machine meanwhile.
`cpu-reference` printed 64.4 s on the idle machine right before it, and 54.9 s and 51.1 s right
after it, which puts CI at 239, 280 and 301 times the reference. The 250 times is therefore not
shown for this revision either, and `ci:cpu` stays in [signoff/pending](signoff/pending). The
decide deck took 4.9 to 5.8 s of CPU a cycle in it against 3.9 to 4.3 s in the run of 2026-12-21,
21:28, and 5.1 to 6.7 s in the crossings run beside seven other simulations.

The three configurations now run every ngspice simulation on one thread (`init` in their
`[spice]` tables). Alone in a plain ngspice on 2026-12-22, the offset deck at tt took 45 s of CPU
with ngspice's default of two threads and 33 s with one; the 12-cycle polarity bench at tt, run
side by side with and without the setting, took 3.07 and 3.04 s a cycle, so the whole-circuit
conversions are not moved by it. The clean-clone `.ci/run` of 2026-12-22 (15:32 to 16:23) on that
revision passed with keyread, gm and int1 SIGNOFF PASS and 154 tests, in 3,079 s of wall time and
12,809 s of CPU (user 12,658 s and sys 151 s, from /usr/bin/time), with the keyread spec check at
2,628 s and its planted faults at 222 s. Nothing else ran on the machine meanwhile.
`cpu-reference` printed 49.0 s on the idle machine right before it and 43.7 s right after it,
which puts CI at 261 and 293 times the reference. The decide deck took 3.5 to 4.4 s of CPU a
cycle in it, against 4.9 to 5.8 s in the run of 06:25; how much of that is the machine's speed
and how much the single thread was not separated. The 250 times is not shown for this revision,
and `ci:cpu` stays in [signoff/pending](signoff/pending).

Four changes brought the CPU down from about 580 times the reference:
- KLU in place of the default sparse solver in the conversion deck, the offset bench, the key
  statistics' die runs, int2_step, power_up and clockgen. A conversion gives the same time points
  and cycles for a third less CPU (doc/failures/decide.rst), and int2_step's switch sweep, a
  gmin-stepped op at every point, runs three times faster (doc/failures/int2.rst).
- The project's own extraction of the Gm cell and int1 with the fingers of each device merged
  (`make extract`): 154 and 96 fingers become 58 and 46 devices.
- Sign-off runs four simulations at a time (`CHECK_JOBS` in the Makefile). The reference deck took
  42 s of CPU alone and 52 to 64 s beside six to nine other simulations on an eight-core machine.
- Shorter block benches: the offset bench's window transient and bracket, the Gm floor sweep in
  5 mV steps, the comparator bench at a 0.25 ns step limit, the DAC bench's seven cycles with the
  common-mode charge samples moved into the offset bench, and the key statistics reading both
  conditions of a die in one run.

A looser charge tolerance (1e-13 or 1e-12 C) moved the +-0.25 mV decisions at tt to 143 and 149,
and 142 and 212 cycles, and a step limit of 5 or 25 ns in place of 2 ns moved them by a cycle with
no saving that stood out from the machine's load, so neither was kept (doc/failures/decide.rst). Of the 14.5 cycles before the
release in every conversion, eight are the logic's settle count and about four its synchronisers,
so the bench's own reset and start could save only two, and they stay as they are.

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, with the reasons for its sizes beside the devices |
| layout/ | Magic scripts that draw and extract the Gm cell and int1, the finger merge of the extraction, their antenna check, and the script that renders their pictures |
| crossings/ | the configuration of the crossing runs, outside CI |
| shares/ | the configuration of the budget's share runs, outside CI |
| ranges/ | the configuration of the model's comparison away from +-0.5 mV, outside CI |
| flow/ | the stock-flow configuration, constraints and script for keyread_ctrl |
| benches/ | ngspice decks, the decide, model and keystats commands, their shared deck and conversion helpers (simulation.py, conversion.py), and the logic testbenches |
| rtl/ | keyread_ctrl.sv |
| model/ | the real-number loop model (SystemVerilog, with its parameter reader and generator as includes), its population testbench, and the Python error budget |
| signoff/ | the configurations (keyread, gm, int1), the copied limits and the pending list |
| tests/ | tests, cases/ for inputs written here, faults/ for the planted faults |
| doc/ | design, design review, crossings record, design-failure notes and plots |
