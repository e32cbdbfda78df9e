"""Writes the column files of this folder (run from the project root)."""

import random
from pathlib import Path

FOLDER = Path(__file__).parent


def column(count, cell_sigma, offset_sigma, seed):
    draw = random.Random(seed)
    lines = ["# die offset_v c0 ... c15, in volts"]
    for die in range(count):
        values = [draw.gauss(0.0, offset_sigma)] + [draw.gauss(0.0, cell_sigma) for _ in range(16)]
        lines.append(f"{die} " + " ".join(f"{value:.6e}" for value in values))
    return "\n".join(lines) + "\n"


# Cells at 2 mV sigma, readout offsets at the 0.3 mV sigma of the mismatch run
(FOLDER / "dies20.cells").write_text(column(20, 2e-3, 0.3e-3, 1))
(FOLDER / "dies2.cells").write_text(column(2, 2e-3, 0.3e-3, 2))
