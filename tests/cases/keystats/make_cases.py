"""Writes the column files of this folder (run from the project root)."""

import random
from pathlib import Path

FOLDER = Path(__file__).parent


def write(name, dies):
    lines = ["# die offset_v c0 ... c15, in volts"]
    for index, (offset, cells) in enumerate(dies):
        lines.append(f"{index} {offset:.6e} " + " ".join(f"{value:.6e}" for value in cells))
    (FOLDER / name).write_text("\n".join(lines) + "\n")


# Cells from -45 to -5 uV, which a 50 uV systematic offset turns positive
write("systematic.cells", [(0.0, [-45e-6 + 40e-6 * index / 15 for index in range(16)])])

# Cells from 18 to 40 uV either side of zero, just above the smallest input that decides, where
# input noise sets the error rate
draw = random.Random(3)
write("near_zero.cells", [(0.0, [draw.choice((-1, 1)) * draw.uniform(18e-6, 40e-6) for _ in range(16)]) for _ in range(4)])
