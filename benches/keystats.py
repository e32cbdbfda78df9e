"""Key statistics in the real-number model at the supply and temperature that signoff sets.

320 cells (20 dies of 16) are drawn at 2 mV sigma with a fixed seed. Each die's readout offset is
a mismatch sample of the offset bench's circuit simulated at this condition, and the loop and
noise parameters come from the offset, loop and noise benches run here. Each die's column is read
200 times with fresh seeded noise. The golden read of every cell is its first read at 1.8 V and
27 C, from the same cells and mismatch samples simulated there.
"""

import itertools
import math
import os
import re
import sys
from pathlib import Path

import numpy

from simulation import ROOT, BenchError, figures, inline, run_deck, subcircuits
from loop_parameters import measure, printed

sys.path.insert(0, str(ROOT))
from model.harness import CELLS, HarnessError, run  # noqa: E402

DIES = 20
READS = 200
CELL_SIGMA = 2e-3
CELL_SEED = 7
MISMATCH_SEED = 11
NOISE_SEED = 101
GOLDEN = {"vdd": 1.8, "temp": 27.0}
NOISE_FIGURES = ["density_1mhz_nv", "density_10hz_nv"]


def header_variant(text, vdd=None, temp=None, mismatch_seed=None):
    """The header of a run with its supply, temperature or mismatch replaced."""
    replacements = []
    if vdd is not None:
        replacements.append((r"(?im)^\.param vdd=.*$", f".param vdd={vdd!r}"))
    if temp is not None:
        replacements.append((r"(?im)^\.temp .*$", f".temp {temp!r}"))
    if mismatch_seed is not None:
        replacements.append((r"(?im)^\.param MC_MM_SWITCH=.*$", ".param MC_MM_SWITCH=1"))
        replacements.append((r"(?im)^(\.option .*\bseed=)\d+", rf"\g<1>{mismatch_seed}"))
    for pattern, value in replacements:
        text, count = re.subn(pattern, value, text)
        if count != 1:
            raise BenchError(f"the header has {count} lines for {pattern}")
    return text


def noise_parameters(density_1mhz_nv, density_10hz_nv):
    """White density (V/rtHz) and flicker corner (Hz) of density^2 = white^2 (1 + corner/f)."""
    high, low = (density_1mhz_nv * 1e-9) ** 2, (density_10hz_nv * 1e-9) ** 2
    if not high > 0 or not low > high:
        raise BenchError(f"the noise densities ({density_10hz_nv} nV at 10 Hz, {density_1mhz_nv} nV at 1 MHz) show no flicker slope")
    flicker = (low - high) / (1 / 10 - 1 / 1e6)
    white = high - flicker / 1e6
    return math.sqrt(white), flicker / white


def die_offsets(folder, header_text, netlist, duty, tag):
    """Input offset (V) of each die, whole, from three operating points of its own mismatch sample.

    Each die is a run of its own with its own seed, because the kit's mismatch gives every device
    a model of its own, and twenty dies in one deck took gigabytes and parsed for minutes.
    """
    body = inline(ROOT / "benches" / "offset_die.inc", subcircuits(netlist))
    states = []
    for state, (up, down) in enumerate(((0, 0), (1, 0), (0, 1))):
        states.append(f"alter vqup dc = {'$&vdd_level' if up else '0'}")
        states.append(f"alter vqdn dc = {'$&vdd_level' if down else '0'}")
        states.append("op")
        states.append("let balance = v(xdie.vp_in) - v(xdie.vp)")
        states.append(f'echo "balance{state} = $&balance"')
    deck = f"""Input offset of one die, a mismatch sample of its own
vdd vdd 0 {{vdd}}
.csparam vdd_level={{vdd}}
vqup qup_src 0 dc 0
rqup qup_src qup 1k
vqdn qdn_src 0 dc 0
rqdn qdn_src qdn 1k
vwin win_src 0 dc {{vdd}}
rwin win_src win 1k
xdie vdd qup qdn win offset_die
{body}

.control
option noopiter
{chr(10).join(states)}
.endc
.end
"""
    offsets = []
    for die in range(DIES):
        header = folder / f"header{tag}_die{die}.spice"
        header.write_text(header_variant(header_text, mismatch_seed=MISMATCH_SEED + die))
        found = figures(run_deck(deck, f"die{tag}_{die}", folder, header, netlist), ["balance0", "balance1", "balance2"])
        zero, up, down = found["balance0"], found["balance1"], found["balance2"]
        offsets.append(-(zero + duty * ((up + down) / 2 - zero)))
    return offsets


def condition(folder, header_text, netlist, tag):
    """Loop and noise parameters, die offsets and the bench figures at one supply and temperature."""
    header = folder / f"header{tag}.spice"
    header.write_text(header_text)
    parameters, found = measure(folder, header, netlist, tag)
    noise_body = inline(ROOT / "benches" / "noise.sp", subcircuits(netlist))
    noise = figures(run_deck(noise_body, f"noise{tag}", folder, header, netlist), NOISE_FIGURES)
    parameters["noise_white_v"], parameters["flicker_corner_hz"] = noise_parameters(noise["density_1mhz_nv"], noise["density_10hz_nv"])

    offsets = die_offsets(folder, header_text, netlist, found["duty"], tag)
    # The dies carry the whole offset, systematic part included, so the model adds none of its own.
    parameters["offset_v"] = 0.0
    return parameters, offsets


def population(seed=CELL_SEED, dies=DIES, sigma=CELL_SIGMA):
    """Cell differences (V) of every die, drawn with a fixed seed."""
    return numpy.random.default_rng(seed).normal(0.0, sigma, size=(dies, CELLS)).tolist()


def reads_by_cell(reads):
    table = {}
    for read in reads:
        for cell in range(CELLS):
            table.setdefault((read.die, cell), []).append(read.bit(cell))
    return table


def error_rate(reads, cells, offsets):
    """Errors in % of decided reads, each judged against the sign of its cell plus its die's whole offset."""
    errors = decided = 0
    for (die, cell), bits in reads_by_cell(reads).items():
        expected = 1 if cells[die][cell] + offsets[die] > 0 else 0
        for bit in bits:
            if bit is None:
                continue
            decided += 1
            errors += bit != expected
    if not decided:
        raise BenchError("no read decided")
    return 100 * errors / decided


def undecided_share(reads):
    bits = [bit for values in reads_by_cell(reads).values() for bit in values]
    return 100 * sum(bit is None for bit in bits) / len(bits)


def ones_share(reads):
    bits = [bit for values in reads_by_cell(reads).values() for bit in values if bit is not None]
    if not bits:
        raise BenchError("no read decided")
    return 100 * sum(bits) / len(bits)


def flip_rate(golden, reads, skip_first=False):
    """Decided reads that differ from the cell's golden read, in %.

    The golden read is the cell's first read in golden. Cells whose golden read is undecided are
    left out. With skip_first the reads are the golden run itself, less the golden read.
    """
    reference = {key: bits[0] for key, bits in reads_by_cell(golden).items()}
    flips = compared = 0
    for key, bits in reads_by_cell(reads).items():
        if reference.get(key) is None:
            continue
        for bit in bits[1:] if skip_first else bits:
            if bit is None:
                continue
            compared += 1
            flips += bit != reference[key]
    if not compared:
        raise BenchError("no read to compare with a golden read")
    return 100 * flips / compared


def hamming_distance(reads):
    """Mean Hamming distance (bits) between the keys of different dies, first read of each."""
    keys = {}
    for read in reads:
        keys.setdefault(read.die, read.key)
    if len(keys) < 2:
        raise BenchError("fewer than two dies")
    pairs = list(itertools.combinations(sorted(keys), 2))
    return sum(bin(keys[first] ^ keys[second]).count("1") for first, second in pairs) / len(pairs)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    at_golden = math.isclose(vdd, GOLDEN["vdd"]) and math.isclose(temp, GOLDEN["temp"])
    cells = population()

    parameters, offsets = condition(folder, header_text, netlist, "")
    dies = list(zip(offsets, cells))
    reads = run(folder, "reads", parameters, dies, READS, NOISE_SEED, noise=True)
    if at_golden:
        golden = reads
    else:
        golden_header = header_variant(header_text, vdd=GOLDEN["vdd"], temp=GOLDEN["temp"])
        golden_parameters, golden_offsets = condition(folder, golden_header, netlist, "_golden")
        golden = run(folder, "golden", golden_parameters, list(zip(golden_offsets, cells)), READS, NOISE_SEED + 1, noise=True)

    for name, value in printed(parameters).items():
        if name != "offset_uv":
            print(f"{name} = {value:.6g}")
    print(f"noise_white_nv = {parameters['noise_white_v'] * 1e9:.4g}")
    print(f"flicker_corner_hz = {parameters['flicker_corner_hz']:.4g}")
    print(f"offset_mean_uv = {numpy.mean(offsets) * 1e6:.4g}")
    print(f"offset_sigma_mv = {numpy.std(offsets, ddof=1) * 1e3:.4g}")
    print(f"ber_pct = {error_rate(reads, cells, offsets):.4g}")
    print(f"undecided_pct = {undecided_share(reads):.4g}")
    print(f"flips_pct = {flip_rate(golden, reads, skip_first=at_golden):.4g}")
    print(f"ones_pct = {ones_share(reads):.4g}")
    print(f"hamming_bits = {hamming_distance(reads):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, HarnessError, KeyError, ValueError) as error:
        print(f"keystats: {error}", file=sys.stderr)
        sys.exit(1)
