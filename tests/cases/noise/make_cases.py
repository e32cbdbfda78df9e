"""Writes the noise-share cases of this folder (run from the project root)."""

import math
from pathlib import Path

FOLDER = Path(__file__).parent


def raw(entries):
    lines = ["Title: noise shares case", "Date: none", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(entries)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(entries)]
    lines += ["Values:", f" 0\t{entries[0][1]:.12e}"]
    lines += [f"\t{value:.12e}" for _, value in entries[1:]]
    return "\n".join(lines) + "\n"


gm, int1, chain, switch = 3e-6, 2e-6, 4e-6, 1e-6
total = math.sqrt(gm ** 2 + int1 ** 2 + chain ** 2 + switch ** 2)
pair = "inoise_total.m.xgm.xip1.msky130_fd_pr__pfet_01v8_lvt"
entries = [
    ("onoise_total.m.xgm.xip1.msky130_fd_pr__pfet_01v8_lvt.rd", 0.0),
    ("inoise_total", total),
    (pair, gm),
    (pair + ".1overf", math.sqrt(5) * 1e-6),
    (pair + ".id", 2e-6),
    ("inoise_total.m.xint.xia1.msky130_fd_pr__pfet_01v8_lvt", int1),
    ("inoise_total.m.xint.xia1.msky130_fd_pr__pfet_01v8_lvt.id", int1),
    ("inoise_total.m.xcol.x0.xmp.msky130_fd_pr__nfet_01v8", switch),
    ("inoise_total.m.xcol.x0.xmp.msky130_fd_pr__nfet_01v8.id", switch),
    ("inoise_total_r.xcol.x0.r1l", chain),
    ("inoise_total_r.xcol.x0.r1l_thermal", chain),
]
(FOLDER / "shares.txt").write_text(raw(entries))
(FOLDER / "unbalanced.txt").write_text(raw([entries[0], ("inoise_total", 2 * total)] + entries[2:]))
(FOLDER / "garbled.txt").write_text(raw(entries).replace("No. Variables: 11", "No. Variables: eleven"))
