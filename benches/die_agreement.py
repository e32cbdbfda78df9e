"""Each die's offset in the keystats bench against the offset bench's mismatch sample of the same seed.

Reads the run folders that `make die-offsets` leaves (the offset bench's samples, and the keystats
bench at 1.8 V, 27 C and at the crossings of supply and temperature), prints both columns at each
condition, and the largest difference.
"""

import argparse
import re
import sys
from pathlib import Path

from simulation import NUMBER

CONDITION = re.compile(r"temp_(-?[\d.]+)_vdd_([\d.]+)")


class AgreementError(RuntimeError):
    pass


def condition(name):
    """(vdd, temp) of a run folder's name, 1.8 V and 27 C where it names none."""
    match = CONDITION.search(name)
    return (float(match.group(2)), float(match.group(1))) if match else (1.8, 27.0)


def printed(path, pattern):
    """Every 'name = number' line of a log whose name matches pattern, as {match: value}."""
    if not path.is_file():
        raise AgreementError(f"{path} is missing")
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", path.read_text()):
        match = re.fullmatch(pattern, name)
        if match:
            found[match.group(1)] = float(value)
    return found


def offset_samples(folder):
    """{(vdd, temp): {seed: offset in uV}} of the offset bench's sample runs under folder."""
    found = {}
    for run in sorted(folder.glob("**/offset/*sample_*")):
        seed = int(re.search(r"sample_(\d+)$", run.name).group(1))
        values = printed(run / "run.log", r"(vos)_mv")
        if "vos" not in values:
            raise AgreementError(f"{run / 'run.log'} prints no vos_mv")
        found.setdefault(condition(run.name), {})[seed] = values["vos"] * 1e3
    if not found:
        raise AgreementError(f"no offset samples under {folder}")
    return found


def die_offsets(folder):
    """{(vdd, temp): {seed: offset in uV}} of the keystats runs under folder."""
    found = {}
    for run in sorted(folder.glob("**/keystats/tt*")):
        values = printed(run / "command.log", r"die(\d+)_offset_uv")
        if not values:
            raise AgreementError(f"{run / 'command.log'} prints no die offsets")
        found[condition(run.name)] = {int(seed): value for seed, value in values.items()}
    if not found:
        raise AgreementError(f"no keystats runs under {folder}")
    return found


def compare(samples, dies):
    """Rows (vdd, temp, seed, offset bench, die, difference), every die against its sample."""
    rows = []
    for key in sorted(dies):
        if key not in samples:
            raise AgreementError(f"no offset samples at {key[0]} V, {key[1]} C")
        for seed in sorted(dies[key]):
            if seed not in samples[key]:
                raise AgreementError(f"no offset sample of seed {seed} at {key[0]} V, {key[1]} C")
            bench, die = samples[key][seed], dies[key][seed]
            rows.append((*key, seed, bench, die, die - bench))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the run folder of make die-offsets")
    options = parser.parse_args()
    try:
        rows = compare(offset_samples(options.folder), die_offsets(options.folder))
    except AgreementError as error:
        print(f"die_agreement: {error}", file=sys.stderr)
        sys.exit(1)
    print("vdd_v temp_c seed offset_bench_uv die_uv difference_uv")
    for vdd, temp, seed, bench, die, difference in rows:
        print(f"{vdd:.2f} {temp:.0f} {seed} {bench:.3f} {die:.3f} {difference:.4f}")
    print(f"largest_difference_uv = {max(abs(row[-1]) for row in rows):.4g}")
    print(f"compared = {len(rows)}")


if __name__ == "__main__":
    main()
