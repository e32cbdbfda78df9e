"""Datasheet curves from a signoff run of signoff/keyread.toml and the 300-sample mismatch run.

Run from the project root as `make plots` once `.ci/run` (or `make check`) and `make mismatch`
have left their folders in build/.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.harness import CELLS, run  # noqa: E402

OUT = ROOT / "doc" / "plots"
OFFSETS_CSV = OUT / "offset_samples.csv"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("tt", "ss", "ff")


class PlotError(RuntimeError):
    pass


def printed(path):
    """Every 'name = number' line of a bench's log, the last value of each name."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return {name: float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", path.read_text())}


def figure(width=4.8, height=3.2):
    fig, axes = plt.subplots(figsize=(width, height), dpi=110)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)
    print(f"wrote doc/plots/{name}")


def model_parameters(log):
    """The model's parameter file from the model bench's printed figures at one corner."""
    found = printed(log)
    return {
        "period_s": 50e-9,
        "gm_s": found["gm_ms"] * 1e-3,
        "cint_f": found["cint_pf"] * 1e-12,
        "dc_gain": found["dc_gain"],
        "idac_a": found["idac_ua"] * 1e-6,
        "window_s": found["window_ns"] * 1e-9,
        "cs_ratio": found["cs_ratio"],
        "cff_ratio": found["cff_ratio"],
        "vq_up_v": found["vq_mv"] * 1e-3,
        "vq_dn_v": -found["vq_mv"] * 1e-3,
        "offset_v": found["offset_uv"] * 1e-6,
        "noise_white_v": 0.0,
        "flicker_corner_hz": 0.0,
    }


def cycles_against_input(spec, scratch):
    """Model lines (noiseless, each corner's parameters from the model bench) and the transistor conversions."""
    magnitudes = [20e-6 * (10e-3 / 20e-6) ** (index / 47) for index in range(48)]
    colours = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
    markers = {"tt": "o", "ss": "s", "ff": "^"}
    fig, axes = figure()
    for corner in CORNERS:
        parameters = model_parameters(spec / "model" / corner / "command.log")
        dies = [(0.0, [magnitude] * CELLS) for magnitude in magnitudes]
        reads = run(scratch, f"sweep_{corner}", parameters, dies, reads=1, seed=1, noise=False)
        line = [(magnitude * 1e3, read.cycles[0]) for magnitude, read in zip(magnitudes, reads) if read.bit(0) is not None]
        axes.plot(*zip(*line), "-", color=colours[corner], linewidth=1, label=f"model, {corner}")

    for folder in sorted((spec / "decide").glob("*_vin_*")) + sorted((spec / "model").glob("*")):
        corner = folder.name.split("_")[0]
        found = printed(folder / "command.log")
        if folder.parent.name == "decide":
            points = [(abs(float(folder.name.split("_vin_")[1])) * 1e3, found["cycles"])]
        else:
            points = [(0.5, found["circuit_cycles_pos"]), (0.5, found["circuit_cycles_neg"])]
        for point in points:
            axes.plot(*point, markers[corner], color=colours[corner], fillstyle="none")
    for corner in CORNERS:
        axes.plot([], [], markers[corner], color=colours[corner], fillstyle="none", label=f"transistors, {corner}, both signs")
    axes.set_xscale("log")
    axes.set_xlabel("vin (mV)")
    axes.set_ylabel("cycles to a decision")
    axes.legend(fontsize=6)
    save(fig, "cycles_vs_input.png")


def read_density(path):
    """Frequency and input noise density of an ASCII raw file with one vector over frequency."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError) as error:
        raise PlotError(f"{path}: not an ASCII raw file ({error})") from None
    numbers = [float(text.split(",")[0]) for text in values if not re.fullmatch(r"\d+", text)]
    if len(numbers) != 2 * count:
        raise PlotError(f"{path}: {len(numbers)} numbers for {count} points")
    return numbers[0::2], numbers[1::2]


def noise_density(spec):
    fig, axes = figure()
    for corner in CORNERS:
        frequency, density = read_density(spec / "noise" / corner / "noise_density.raw")
        axes.loglog(frequency, [value * 1e9 for value in density], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.legend(fontsize=7)
    save(fig, "noise_density.png")


def offset_samples(mismatch):
    """Offsets of the 300-sample run, from its folders when present, else from the committed CSV."""
    folders = sorted(mismatch.glob("spec/offset/tt_sample_*")) if mismatch else []
    if folders:
        rows = sorted((int(folder.name.rsplit("_", 1)[1]), printed(folder / "run.log")["vos_mv"]) for folder in folders)
        with OFFSETS_CSV.open("w", newline="") as stream:
            stream.write("# generated by doc/plots/plots.py from the offset bench's 300-sample run (make mismatch), tt, extracted core\n")
            writer = csv.writer(stream)
            writer.writerow(["sample", "vos_mv"])
            writer.writerows(rows)
        print(f"wrote doc/plots/{OFFSETS_CSV.name}")
    if not OFFSETS_CSV.is_file():
        raise PlotError(f"no mismatch run in {mismatch} and no {OFFSETS_CSV}")
    lines = [line for line in OFFSETS_CSV.read_text().splitlines() if not line.startswith("#")]
    return [float(row["vos_mv"]) for row in csv.DictReader(lines)]


def offset_histogram(mismatch):
    offsets = offset_samples(mismatch)
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
    fig, axes = figure()
    axes.hist(offsets, bins=30, color="tab:blue", alpha=0.8)
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(offsets)} samples, sigma {sigma:.3f} mV", fontsize=9)
    save(fig, "offset_histogram.png")


def key_statistics(spec):
    runs = sorted((spec / "keystats").glob("tt*"))
    if not runs:
        raise PlotError(f"no keystats runs in {spec}")
    labels, values = [], {"ber_pct": [], "flips_pct": [], "undecided_pct": []}
    for folder in runs:
        found = printed(folder / "command.log")
        match = re.search(r"temp_(-?\d+)_vdd_([\d.]+)", folder.name)
        labels.append(f"{match.group(2)} V\n{match.group(1)} C" if match else "1.8 V\n27 C")
        for name in values:
            values[name].append(found[name])
    fig, axes = figure(5.6, 3.2)
    width = 0.27
    for index, (name, label) in enumerate((("ber_pct", "bit errors"), ("flips_pct", "flips"), ("undecided_pct", "undecided"))):
        positions = [position + (index - 1) * width for position in range(len(labels))]
        axes.bar(positions, values[name], width, label=label)
        for position, value in zip(positions, values[name]):
            axes.text(position, value, f"{value:.2g}", ha="center", va="bottom", fontsize=6)
    axes.set_xticks(range(len(labels)))
    axes.set_xticklabels(labels, fontsize=7)
    axes.set_ylabel("% of reads (model)")
    axes.legend(fontsize=7)
    save(fig, "key_statistics.png")


def supply_current(spec):
    fig, axes = figure()
    for position, corner in enumerate(CORNERS):
        currents = [printed(folder / "command.log")["idd_ma"] for folder in sorted((spec / "decide").glob(f"{corner}_vin_*"))]
        if not currents:
            raise PlotError(f"no decide run at {corner}")
        axes.bar(position, max(currents), 0.5, color="tab:blue")
        axes.text(position, max(currents), f"{max(currents):.3f}", ha="center", va="bottom", fontsize=8)
    axes.axhline(1.6, color="tab:red", linestyle="--", label="limit 1.6 mA")
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels(CORNERS)
    axes.set_ylabel("supply current (mA)")
    axes.set_ylim(0, 1.8)
    axes.legend(fontsize=7)
    save(fig, "supply_current.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/keyread", help="a signoff run folder of signoff/keyread.toml")
    parser.add_argument("--mismatch", default="build/mismatch", help="the folder of make mismatch")
    options = parser.parse_args()
    spec = ROOT / options.run / "spec"
    scratch = ROOT / "build" / "plots"
    scratch.mkdir(parents=True, exist_ok=True)
    mismatch = ROOT / options.mismatch
    cycles_against_input(spec, scratch)
    noise_density(spec)
    offset_histogram(mismatch if mismatch.is_dir() else None)
    key_statistics(spec)
    supply_current(spec)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, KeyError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
