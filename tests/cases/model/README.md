# Loop model cases

Parameter and column files for the loop model (model/keyread_analog.sv) and its population
testbench (model/keystats_tb.sv). The dies files are written by `make_cells.py`.

| File | Content | Expected |
|---|---|---|
| typical.params | the loop parameters that the model and keystats benches measured at tt in CI (VFS 6.0 mV) | read |
| garbled.params | gm_s written as "0.462 mS" | refused |
| missing.params | no flicker_corner_hz | refused |
| unknown.params | an extra name, gain_v | refused |
| half_millivolt.cells | one die, cells alternating +0.5 mV and -0.5 mV | key 5555, about 96 cycles a cell without noise |
| short_line.cells | one die with 15 cells | refused |
| dies2.cells | 2 dies, cells at 2 mV sigma, die offsets at 0.3 mV sigma | the small Verilator and Icarus comparison |
| dies20.cells | 20 dies drawn the same way | the population run of `make model-stats` |
