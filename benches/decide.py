"""Whole-circuit decision of one or two cells at the corner and input that signoff sets.

With --cells 2 the logic converts cell 0 at +4 vin, which saturates the loop and decides in a few
tens of cycles, and then cell 1 at -vin, and the figures are the second cell's. With --cycles N the run stops N cycles after the release and reports the sum of q.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from conversion import NAMES, conversion, decision
from simulation import ROOT, BenchError, figures, inline, run_deck, subcircuits


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", type=int, choices=[1, 2], default=1)
    parser.add_argument("--cycles", type=int, default=0, help="stop this many cycles after the release")
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vin, vdd = float(os.environ["SIGNOFF_VIN"]), float(os.environ["SIGNOFF_VDD"])

    found, dev, result, cpu_per_cycle = conversion(vin, folder, header, netlist, options.cells, options.cycles)
    print(f"drop_v = {found['drop_v']:.6g}")
    print(f"bridge_cm_v = {found['cm_v']:.6g}")
    print(f"deviation_pct = {dev * 100:.6g}")
    for name in NAMES[8:]:
        print(f"{name} = {result[name]:.6g}")
    print(f"cpu_per_cycle_s = {cpu_per_cycle:.3g}")
    if options.cycles:
        print(f"signed_q_sum = {math.copysign(1, vin) * result['q_sum']:.6g}")
        return
    if options.cells == 2:
        cycles, correct = decision(-vin, result["t_rel2"], result["t_end"], result["flag2_v"], result["key2_v"], vdd)
    else:
        cycles, correct = decision(vin, result["t_rel"], result["t_end"], result["flag_v"], result["key_v"], vdd)
    print(f"cycles = {cycles}")
    print(f"correct = {correct}")
    if options.cells == 2:
        return

    # Gm floor at the same corner: the lowest output level its NMOS cascodes hold
    floor_body = inline(ROOT / "benches" / "gm_alone.sp", subcircuits(netlist))
    floor = figures(run_deck(floor_body, "gm_floor", folder, header, netlist), ["floor_v"])["floor_v"]
    print(f"gm_floor_v = {floor:.6g}")
    print(f"gm_headroom_mv = {1000 * (result['gm_low_min_v'] - floor):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError) as error:
        print(f"decide: {error}", file=sys.stderr)
        sys.exit(1)
