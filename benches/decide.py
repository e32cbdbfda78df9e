"""Whole-circuit decision of one or two cells at the corner and input that signoff sets.

With --cells 2 the logic converts cell 0 at +4 vin, which saturates the loop and decides in a few
tens of cycles, and then cell 1 at -vin, and the figures are the second cell's. With --cycles N the run stops N cycles after the release and reports the sum of q.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 50e-9
DEVIATION_STEP = 0.01
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(error\b|error:|fatal)|simulation\(s\) aborted|timestep too small|no such vector|failed!", re.I | re.M)


class BenchError(RuntimeError):
    pass


def figures(text, wanted):
    """The last value of each wanted 'name = number' line, failing on any error line or a missing name."""
    if match := ERROR.search(text):
        line = text[match.start():].split("\n", 1)[0]
        raise BenchError(f"ngspice reported: {line.strip()}")
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?:[ \t].*)?$", text):
        found[name.lower()] = float(value)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"no value printed for {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def deviation(vin, vin_zero, vin_unit):
    """Chain deviation that applies vin, from two operating points at 0 and DEVIATION_STEP."""
    slope = (vin_unit - vin_zero) / DEVIATION_STEP
    if not math.isfinite(slope) or slope <= 0:
        raise BenchError(f"the bridge does not respond to the chain deviation (slope {slope:g} V)")
    return vin / slope


def decision(vin, t_release, t_end, flag_v, key_v, vdd):
    """Cycles from the release of int_rst to the end of the run, and whether the bit is right and flagged."""
    if t_end <= t_release:
        raise BenchError("the run ended before the integrators were released")
    cycles = round((t_end - t_release) / PERIOD)
    flagged = flag_v > vdd / 2
    bit = 1 if key_v > vdd / 2 else 0
    correct = int(flagged and bit == (1 if vin > 0 else 0))
    return cycles, correct


def inline(path, defined, seen=()):
    """A deck's text with its includes expanded, less the circuits that the netlist already defines."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if target in seen:
            raise BenchError(f"{path} includes {target} twice")
        if target.parent.name == "circuits" and target.stem in defined:
            continue
        lines.append(inline(target, defined, seen + (target,)))
    return "\n".join(lines)


def subcircuits(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def run_deck(body, name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    text = body.replace("$ROOT", str(ROOT))
    title, rest = text.split("\n", 1)
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}")
    return log


NAMES = ["t_rel", "t_end", "flag_v", "key_v", "t_rel2", "flag2_v", "key2_v", "q_sum", "cm_release_v", "gm_cm_release_v",
         "int1_cm_release_v", "vin_applied_mv", "idd_ma", "gm_cm_min_v"]


def link_logic(folder):
    """The compiled logic beside the decks, where d_cosim looks for it."""
    link = folder / "keyread_ctrl.vvp"
    target = ROOT / "build" / "cosim" / "keyread_ctrl.vvp"
    if not (link.is_symlink() and link.resolve() == target.resolve()):
        link.unlink(missing_ok=True)
        link.symlink_to(target)


def conversion(vin, folder, header, netlist, cells=1, cycles=0, tag=""):
    """Drop figures, chain deviation, the conversion's figures and its CPU seconds a cycle."""
    drop_body = (ROOT / "benches" / "decide_drop.sp").read_text()
    found = figures(run_deck(drop_body, f"drop{tag}", folder, header, netlist), ["drop_v", "cm_v", "vin_zero", "vin_unit"])
    dev = deviation(vin, found["vin_zero"], found["vin_unit"])

    link_logic(folder)
    body = (ROOT / "benches" / "decide.sp").read_text()
    body = re.sub(r"(?m)^\.param vin=.*$", f".param vin={vin!r}", body)
    body = re.sub(r"(?m)^\.param dev=.*$", f".param dev={dev!r}", body)
    if cells == 2:
        body = re.sub(r"(?m)^\.param dev=.*$", f".param dev={4 * dev!r}", body)
        body = re.sub(r"(?m)^\.param dev2=.*$", f".param dev2={-dev!r}", body)
        body = re.sub(r"(?m)^\.param cells=.*$", ".param cells=2", body)
        body = body.replace("stop when v(ctl_sel1) > 1.5", "stop when v(ctl_sel2) > 1.5")
    if cycles:
        body = re.sub(r"(?m)^\.param t_stop=.*$", f".param t_stop={{t_release + {cycles + 0.5} * 50n}}", body)
        body = body.replace("stop when v(ctl_sel1) > 1.5", "")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = figures(run_deck(body, f"decide{tag}", folder, header, netlist), NAMES)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return found, dev, result, seconds / (result["t_end"] / PERIOD)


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
    print(f"gm_headroom_mv = {1000 * (result['gm_cm_min_v'] - floor):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError) as error:
        print(f"decide: {error}", file=sys.stderr)
        sys.exit(1)
