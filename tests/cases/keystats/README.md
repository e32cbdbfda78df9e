# Key statistics cases

Inputs for the keystats bench's judges (tests/test_keystats.py). The cells files are written by
`make_cases.py`, the others by hand.

| File | Content | Expected |
|---|---|---|
| systematic.cells | one die, cells from -45 to -5 uV | every cell read positive with a 50 uV systematic offset |
| near_zero.cells | four dies, cells 18 to 40 uV either side of zero | some errors at four times the typical noise, more at eight |
| cancelling_cell.txt | one cell: chain 1's li1 5 % high and its via 5.46 % low, the other chains nominal | about +26 uV at 27 C and -32 uV at -40 C (1.8 V, tt), from the kit's temperature coefficients |
| old_cell.spice | a bridge cell with whole-chain deviations only | refused: no li1, mcon and via parameters |
| no_netlist.spice | a netlist without a bridge cell | the schematic's cell is read instead |

The cancelling cell's figures come from the kit's coefficients with its tnom of 27 C. Chain 1's li1
part is 34.86 Ohm and its via part 35.38 Ohm at 27 C, so the chain is 0.52 Ohm short of its
1996 Ohm and the cell reads +26 uV (0.0998 V for a whole chain). At -40 C li1 keeps 0.958 of its
resistance and via 0.927, which leaves the chain 0.60 Ohm long of its 1857 Ohm, and the cell reads
about -32 uV.
