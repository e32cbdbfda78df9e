"""Error budget and behavioural loop of the key readout."""

import argparse
import csv
import itertools
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

THRESHOLD = 384
LIMIT_CYCLES = 511
PERIOD = 50e-9

# Allocations
# Noise in uV rms (1 Hz to 1 MHz, input-referred), offset sigma in mV, current in uA at tt.
NOISE_UV = {"gm": 12.0, "int1": 3.0, "dac": 3.0}
# The bridge's own noise, which is not in the noise row but flips bits: the four chains, and the two
# output switches (about 1.6 kOhm each, sqrt(2 x 4kTR x 1 MHz) = 7.3 uV)
BRIDGE_NOISE_UV = {"chains": 6.0, "switches": 7.3}
OFFSET_MV = {"gm": 0.28, "int1": 0.05, "dac": 0.10}
CURRENT_UA = {"bridge": 230.0, "bias": 70.0, "gm": 120.0, "int1": 250.0, "dac": 20.0, "int2_quantizer": 200.0, "clocks": 80.0}

# Limits of the specification
NOISE_LIMIT_UV = 25.0
OFFSET_LIMIT_MV = 0.4
CURRENT_LIMIT_MA = 1.6


class BudgetError(ValueError):
    pass


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def ideal_cycles(vin, vfs, threshold=THRESHOLD, limit=LIMIT_CYCLES):
    """Smallest n with n(n+1)/2 |vin|/VFS >= threshold, or None when that is past the limit."""
    if vfs <= 0:
        raise BudgetError("VFS must be positive")
    if vin == 0:
        return None
    ratio = abs(vin) / vfs
    cycles = math.ceil((math.sqrt(1 + 8 * threshold / ratio) - 1) / 2)
    while cycles * (cycles + 1) / 2 * ratio < threshold:
        cycles += 1
    while cycles > 1 and (cycles - 1) * cycles / 2 * ratio >= threshold:
        cycles -= 1
    return cycles if cycles <= limit else None


def smallest_deciding_input(vfs, threshold=THRESHOLD, limit=LIMIT_CYCLES):
    return 2 * threshold * vfs / (limit * (limit + 1))


@dataclass
class Loop:
    """Second-order loop, one step a clock cycle, in volts.

    y1 grows by step (u - q) each cycle, where u = vin / VFS and step is the y1 change for a
    full-scale DAC charge. int2 adds ratio_sample * y1 in phi2 (sampled path), and the quantizer
    sees y2 = state2 + ratio_ff * y1 (Cff path) against +-threshold_v.
    """

    step: float = 0.15
    ratio_sample: float = 0.5
    ratio_ff: float = 0.5
    threshold_v: float = 0.04

    def quantize(self, y2):
        if y2 > self.threshold_v:
            return 1
        if y2 < -self.threshold_v:
            return -1
        return 0

    def convert(self, u, offsets=(), limit=LIMIT_CYCLES):
        """Cycles, bit (1, 0 or None for undecided) and the peaks of |y1| and |y2|."""
        y1 = state2 = 0.0
        first_sum = second_sum = 0
        peak1 = peak2 = 0.0
        for cycle in range(1, limit + 1):
            y2 = state2 + self.ratio_ff * y1
            q = self.quantize(y2)
            first_sum += q
            second_sum += first_sum
            extra = offsets[cycle - 1] if cycle <= len(offsets) else 0.0
            y1 += self.step * (u + extra - q)
            state2 += self.ratio_sample * y1
            peak1, peak2 = max(peak1, abs(y1)), max(peak2, abs(y2))
            if second_sum >= THRESHOLD:
                return cycle, 1, peak1, peak2
            if second_sum <= -THRESHOLD:
                return cycle, 0, peak1, peak2
        return limit, None, peak1, peak2


def loop_inputs(count=40, largest=0.8):
    """Inputs as a share of VFS, log-spaced from the 0.25 mV point at 8.5 mV VFS up to largest."""
    smallest = 0.25e-3 / 8.5e-3
    return [smallest * (largest / smallest) ** (index / (count - 1)) for index in range(count)]


def loop_score(loop, inputs):
    """Worst excess of cycles over the ideal, or None when any input decides wrongly or late."""
    worst = 0
    for u, sign in itertools.product(inputs, (1, -1)):
        cycles, bit, peak1, peak2 = loop.convert(sign * u)
        ideal = ideal_cycles(u, 1.0)
        if bit != (1 if sign > 0 else 0) or peak2 > 0.3 or peak1 > 0.3:
            return None
        worst = max(worst, cycles - ideal)
    return worst


def choose_loop(steps=(0.15,), samples=(0.25, 0.5, 1.0), feeds=(0.25, 0.5, 1.0), thresholds=(0.02, 0.04, 0.08)):
    """The coefficients with the fewest excess cycles.

    Ties go to the largest quantizer threshold, since comparator offset and kickback then matter
    least, and then to the smallest y2 swing.
    """
    inputs = loop_inputs()
    best = None
    for step, sample, feed, threshold in itertools.product(steps, samples, feeds, thresholds):
        loop = Loop(step, sample, feed, threshold)
        score = loop_score(loop, inputs)
        if score is None:
            continue
        swing = max(loop.convert(u)[3] for u in inputs)
        key = (score, -threshold, round(swing, 3))
        if best is None or key < best[0]:
            best = (key, loop)
    if best is None:
        raise BudgetError("no coefficients in the grid decide every input")
    return best[1]


def read_figures(path):
    """The worst (largest) value of each row in a table of row,where,value,unit,netlist lines.

    That is the form of spec/values.csv in a signoff run folder. Every row that the budget reads
    has an upper limit, so the largest value over the corners is the worst.
    """
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file of figures")
    figures = {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise BudgetError(f"{path}: the first line is not row,where,value,unit,netlist")
        for number, line in enumerate(reader, 2):
            if len(line) != 5:
                raise BudgetError(f"{path}:{number}: expected row,where,value,unit,netlist")
            row, text = line[0].strip(), line[2].strip()
            try:
                value = float(text)
            except ValueError:
                raise BudgetError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise BudgetError(f"{path}:{number}: {row} is not finite")
            figures[row] = max(value, figures.get(row, value))
    return figures


def budget(figures):
    """Rows of (item, allocation, measured or None, limit or None) for noise, offset and current."""
    return [
        ("noise, Gm and int1 (uV rms)", root_sum_square([NOISE_UV["gm"], NOISE_UV["int1"]]), figures.get("input_noise"), NOISE_LIMIT_UV),
        ("noise, bridge chains (uV rms)", BRIDGE_NOISE_UV["chains"], figures.get("bridge_chain_noise"), None),
        ("noise, bridge switches (uV rms)", BRIDGE_NOISE_UV["switches"], figures.get("bridge_switch_noise"), None),
        ("offset sigma, Gm, int1 and DAC (mV)", root_sum_square(OFFSET_MV.values()), figures.get("offset_sigma"), OFFSET_LIMIT_MV),
        ("supply current (mA)", sum(CURRENT_UA.values()) / 1000, figures.get("supply_current"), CURRENT_LIMIT_MA),
    ]


def read_printed(path, names):
    """The last value that a log prints as 'name = number' for each of names."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BudgetError(f"{path}: no value printed for {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BudgetError(f"{path}: {name} = {found[name]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise BudgetError(f"{path}: {name} is not finite")
    return values


NOISE_SHARES = {"gm": "vn_gm_uv", "int1": "vn_int1_uv", "dac": "vn_dac_uv", "other": "vn_other_uv",
                "chains": "vn_chains_uv", "switches": "vn_switches_uv"}
OFFSET_SHARES = {"gm": "offset_gm_mv", "int1": "offset_int1_mv", "dac": "offset_dac_mv", "front": "offset_front_mv",
                 "all": "offset_all_mv"}


def read_noise_shares(folder):
    """The worst (largest) noise of each block over the corners of a noise run in folder, in uV rms."""
    logs = sorted((Path(folder) / "spec" / "noise").glob("*/post.log"))
    if not logs:
        raise BudgetError(f"{folder}: no noise run (spec/noise/CORNER/post.log)")
    worst = {}
    for log in logs:
        values = read_printed(log, NOISE_SHARES.values())
        for block, name in NOISE_SHARES.items():
            # A block that no device matched would read as zero noise, so it is refused.
            if values[name] <= 0:
                raise BudgetError(f"{log}: {name} is not positive")
            worst[block] = max(values[name], worst.get(block, values[name]))
    return worst


@dataclass
class OffsetShares:
    """Offset sigma (mV) of each block's mismatch alone and of all at once, over the samples of one corner."""

    sigma: dict
    samples: int
    worst_residual: float

    def root_sum_square(self):
        return root_sum_square(self.sigma[block] for block in OFFSET_SHARES if block != "all")

    def expected_spread(self):
        """Relative standard error of a sigma estimated from this many samples."""
        return 1 / math.sqrt(2 * (self.samples - 1))


def read_offset_shares(folder):
    """Offset shares from the mismatch samples of an offset_shares run in folder.

    Each single-block offset carries the nominal offset once, so the all-at-once offset less the
    sum of the four is a constant while the blocks add linearly. The residual of a sample is its
    departure from the mean of that difference.
    """
    logs = sorted((Path(folder) / "spec" / "offset_shares").glob("*_sample_*/run.log"))
    if len(logs) < 2:
        raise BudgetError(f"{folder}: {len(logs)} mismatch samples of offset_shares, at least 2 are needed")
    corners = {log.parent.name.split("_sample_")[0] for log in logs}
    if len(corners) != 1:
        raise BudgetError(f"{folder}: offset_shares samples at {len(corners)} corners, expected one")

    samples = [read_printed(log, OFFSET_SHARES.values()) for log in logs]
    sigma = {}
    for block, name in OFFSET_SHARES.items():
        sigma[block] = statistics.stdev(sample[name] for sample in samples)
        if sigma[block] <= 0:
            raise BudgetError(f"{folder}: {name} is the same in every sample, so the samples carry no mismatch")
    blocks = [name for block, name in OFFSET_SHARES.items() if block != "all"]
    differences = [sample["offset_all_mv"] - sum(sample[name] for name in blocks) for sample in samples]
    mean = statistics.fmean(differences)
    return OffsetShares(sigma, len(samples), max(abs(value - mean) for value in differences))


def shares_budget(noise, offsets):
    """Rows of (item, allocation, measured, margin) for each block, and (item, limit, root-sum-square, margin) for the totals.

    An item without an allocation has None in its place and no margin.
    """
    rows = []
    # The noise bench holds the DAC idle, so its figure leaves out the noise of the DAC current in the window.
    for block, label in (("gm", "Gm"), ("int1", "int1"), ("dac", "DAC idle"), ("other", "rest of the row")):
        allocation = NOISE_UV.get(block)
        margin = None if allocation is None else allocation - noise[block]
        rows.append((f"noise, {label} (uV rms)", allocation, noise[block], margin))
    for block in ("chains", "switches"):
        allocation = BRIDGE_NOISE_UV[block]
        rows.append((f"noise, bridge {block} (uV rms)", allocation, noise[block], allocation - noise[block]))
    for block, label in (("gm", "Gm"), ("int1", "int1"), ("dac", "DAC"), ("front", "front")):
        allocation = OFFSET_MV.get(block)
        margin = None if allocation is None else allocation - offsets.sigma[block]
        rows.append((f"offset sigma, {label} (mV)", allocation, offsets.sigma[block], margin))

    row_noise = root_sum_square(noise[block] for block in ("gm", "int1", "dac", "other"))
    totals = [
        ("noise of the row, Gm, int1, DAC and the rest (uV rms)", NOISE_LIMIT_UV, row_noise, NOISE_LIMIT_UV - row_noise),
        ("offset sigma, Gm, int1, DAC and front (mV)", OFFSET_LIMIT_MV, offsets.root_sum_square(),
         OFFSET_LIMIT_MV - offsets.root_sum_square()),
    ]
    return rows, totals


def print_shares(noise, offsets):
    rows, totals = shares_budget(noise, offsets)
    for item, allocation, measured, margin in rows:
        if allocation is None:
            print(f"{item}: no allocation, measured {measured:.4g}")
        else:
            print(f"{item}: allocation {allocation:g}, measured {measured:.4g}, margin {margin:.4g}")
    for item, limit, total, margin in totals:
        print(f"{item}: limit {limit:g}, root-sum-square {total:.4g}, margin {margin:.4g}")

    ratio = offsets.root_sum_square() / offsets.sigma["all"]
    spread = offsets.expected_spread()
    verdict = "within" if abs(ratio - 1) <= 2 * spread else "outside"
    print(f"offset sigma, all blocks at once (mV): {offsets.sigma['all']:.4g} over {offsets.samples} samples, "
          f"root-sum-square of the blocks / all at once = {ratio:.3f}, {verdict} twice the {spread:.1%} standard error of a sigma")
    print(f"offset, worst residual of the single-block sum {offsets.worst_residual * 1000:.3g} uV")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", nargs="?", help="spec/values.csv of a signoff run")
    parser.add_argument("--shares", help="folder of the noise and offset_shares runs (make budget-shares)")
    arguments = parser.parse_args(argv)
    figures = read_figures(arguments.figures) if arguments.figures else {}
    if arguments.shares:
        shares = Path(arguments.shares)
        noise, offsets = read_noise_shares(shares / "noise"), read_offset_shares(shares / "offset")

    loop = choose_loop()
    print(f"loop: step = {loop.step:g} V, Cs/Ci = {loop.ratio_sample:g}, Cff/Ci = {loop.ratio_ff:g}, Vq = {loop.threshold_v * 1000:g} mV")
    for vin in (0.25e-3, 0.5e-3, 2e-3):
        cycles = loop.convert(vin / 6e-3)[0]
        print(f"cycles at {vin * 1000:g} mV, VFS 6 mV: loop {cycles}, ideal {ideal_cycles(vin, 6e-3)}")
    print(f"smallest deciding input at VFS 6 mV: {smallest_deciding_input(6e-3) * 1e6:.1f} uV")

    for item, allocation, measured, limit in budget(figures):
        shown = "not measured" if measured is None else f"{measured:.4g}"
        bound = "none in the specification" if limit is None else f"{limit:g}"
        print(f"{item}: allocation {allocation:.3g}, measured {shown}, limit {bound}")

    if arguments.shares:
        print_shares(noise, offsets)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(2)
