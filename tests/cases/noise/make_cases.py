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

# Every block of the row and of the bridge, each with its own unequal share
group_entries = [
    ("inoise_total.m.xgm.x0.msky130_fd_pr__pfet_01v8_lvt", 3e-6),
    ("inoise_total.m.xgm.x0.msky130_fd_pr__pfet_01v8_lvt.id", 2e-6),
    ("inoise_total.m.xgm.x0.msky130_fd_pr__pfet_01v8_lvt.1overf", math.sqrt(5) * 1e-6),
    ("inoise_total.m.xgm.x5.msky130_fd_pr__nfet_01v8", 1e-6),
    ("inoise_total.m.xint.x3.msky130_fd_pr__pfet_01v8_lvt", 2e-6),
    ("inoise_total_r.xint.xrzp.x0.rbody", 1e-6),
    ("inoise_total_r.xint.xrzp.x0.rbody_thermal", 1e-6),
    ("inoise_total.m.xdac.xms0.msky130_fd_pr__nfet_01v8", 0.5e-6),
    ("inoise_total_r.xdac.xrh.rbody", 0.5e-6),
    ("inoise_total.m.xbias.xmn0.msky130_fd_pr__nfet_01v8", 1.2e-6),
    ("inoise_total_rhost", 0.9e-6),
    ("inoise_total_r.xcol.x0.r1l", 4e-6),
    ("inoise_total.m.xcol.x0.xmp.msky130_fd_pr__nfet_01v8", 1e-6),
    ("inoise_total.m.xdrive.xma.msky130_fd_pr__pfet_01v8_lvt", 0.6e-6),
    ("inoise_total_r.xdrive.xrref.rbody", 0.8e-6),
]
sources = ("inoise_total.m.xgm.x0.msky130_fd_pr__pfet_01v8_lvt.", "inoise_total_r.xint.xrzp.x0.rbody_")
group_total = math.sqrt(sum(value ** 2 for name, value in group_entries if not name.startswith(sources)))
groups = [("inoise_total", group_total)] + group_entries
(FOLDER / "groups.txt").write_text(raw(groups))
(FOLDER / "garbled_value.txt").write_text(raw(groups).replace(f"{0.9e-6:.12e}", "9.0000000000x0e-07"))
