"""Prints the fixed chain deviations of column cells 1 to 15 (1 % sigma, seed 2024) for circuits/column.spice.

Cell 1 takes the column's parameters e1 to e4 instead, so its draw is skipped.
"""

import random

SIGMA = 0.01
SEED = 2024

generator = random.Random(SEED)
for cell in range(1, 16):
    deviations = [generator.gauss(0, SIGMA) for _ in range(4)]
    if cell == 1:
        continue
    values = " ".join(f"d{chain}={value:+.4f}" for chain, value in enumerate(deviations, 1))
    print(f"x{cell} top bot outp outn sel{cell} vss bridge_cell {values}")
