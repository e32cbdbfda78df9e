"""Splits the integrated input noise that benches/noise.sp writes into the row's blocks and the bridge."""

import math
import os
import re
import sys
from pathlib import Path

# Devices of the column and its drive, which the row leaves out: the chains (resistors of the
# column), the select switches (transistors of the column) and the drive
CHAINS = re.compile(r"^inoise_total(?:_r|\.r)\.xcol\.", re.I)
SWITCHES = re.compile(r"^inoise_total\.m\.xcol\.", re.I)
DRIVE = re.compile(r"^inoise_total(?:\.m|_r|\.r)?\.xdrive\.", re.I)
# Blocks of the row: the Gm cell, int1 and the DAC. The rest of the row (bias, references, host)
# is whatever matches neither these nor the bridge.
BLOCKS = {name: re.compile(rf"^inoise_total(?:[._][a-z])?\.{instance}\.", re.I)
          for name, instance in (("gm", "xgm"), ("int1", "xint"), ("dac", "xdac"))}
TOTAL = "inoise_total"
# The device shares must add up to the total within this fraction (of the squares)
CLOSURE = 0.01


class SplitError(ValueError):
    pass


def read_raw(text):
    """Names and values of a one-point ASCII raw file."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise SplitError(f"not an ASCII raw file: {error}") from None
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1]).lower() for line in lines[start:start + count]]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) < count + 1:
        raise SplitError(f"{len(numbers)} numbers for {count} variables")
    try:
        values = [float(number) for number in numbers[1:count + 1]]
    except ValueError as error:
        raise SplitError(f"a share is not a number: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise SplitError("a share is not finite")
    return dict(zip(names, values))


def device_shares(shares):
    """Each device's share, without the entries of its separate sources."""
    if TOTAL not in shares:
        raise SplitError("no inoise_total in the file")
    # One entry per device: a name that extends another by .x or _x is one of its sources
    entries = sorted(name for name in shares if name.startswith(TOTAL) and name != TOTAL)
    devices = {name: shares[name] for name in entries
               if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in entries)}
    if not devices:
        raise SplitError("no device shares in the file")
    return devices


def split(shares):
    """Input noise in volts rms: the row (all but the bridge), the chains, the switches, the drive, and the total."""
    devices = device_shares(shares)
    total = shares[TOTAL] ** 2
    summed = sum(value ** 2 for value in devices.values())
    if abs(summed - total) > CLOSURE * total:
        raise SplitError(f"the device shares add up to {math.sqrt(summed):g} V, not the total {math.sqrt(total):g} V")
    parts = [sum(value ** 2 for name, value in devices.items() if pattern.match(name)) for pattern in (CHAINS, SWITCHES, DRIVE)]
    rest = total - sum(parts)
    if rest < 0:
        raise SplitError("the bridge's share exceeds the total")
    return (math.sqrt(rest), *(math.sqrt(part) for part in parts), math.sqrt(total))


def groups(shares):
    """Input noise in volts rms of the Gm cell, int1, the DAC and the rest of the row, from the device shares."""
    devices = device_shares(shares)
    bridge = (CHAINS, SWITCHES, DRIVE)
    row = {name: value for name, value in devices.items() if not any(pattern.match(name) for pattern in bridge)}
    found = {}
    for block, pattern in BLOCKS.items():
        members = [value for name, value in row.items() if pattern.match(name)]
        if not members:
            raise SplitError(f"no device of {block} in the file")
        found[block] = math.sqrt(sum(value ** 2 for value in members))
    found["other"] = math.sqrt(sum(value ** 2 for name, value in row.items()
                                   if not any(pattern.match(name) for pattern in BLOCKS.values())))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    shares = read_raw((folder / "noise_shares.raw").read_text())
    core, chains, switches, drive, total = split(shares)
    print(f"vn_uv = {core * 1e6:.6g}")
    print(f"vn_chains_uv = {chains * 1e6:.6g}")
    print(f"vn_switches_uv = {switches * 1e6:.6g}")
    print(f"vn_drive_uv = {drive * 1e6:.6g}")
    print(f"vn_total_uv = {total * 1e6:.6g}")
    for block, value in groups(shares).items():
        print(f"vn_{block}_uv = {value * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, SplitError) as error:
        print(f"noise_split: {error}", file=sys.stderr)
        sys.exit(1)
