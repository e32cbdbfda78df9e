"""Key statistics in the real-number model at the supply and temperature that signoff sets.

320 cells (20 dies of 16) are drawn with a fixed seed as li1, mcon and via deviations of every
chain, 2 mV sigma in all, and each cell's difference is simulated at this condition with the cell
selected under a column's front (host bias, bias mirrors, references and bridge drive). Each die's readout offset is a mismatch sample of the offset bench's
circuit simulated here, and the loop and noise parameters come from the offset, loop and noise
benches run here. Each die's column is read 200 times with fresh seeded noise. The golden read of
every cell is its first read at 1.8 V and 27 C, from the same cells and mismatch samples simulated
there.
"""

import argparse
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
GOLDEN = (1.8, 27.0)
NOISE_FIGURES = ["density_1mhz_nv", "density_10hz_nv"]

# Chain elements, as bridge_cell's deviation parameters (dl1 is chain 1's li1)
CHAINS = 4
ELEMENTS = ("dl", "dm", "dv")
# li1, mcon and via of one chain at 27 C, tt: sw_rl1 over 10.6 by 0.17 um, 70 x 9.3 and 144 x 4.5 Ohm
ELEMENT_OHMS = (697.2, 651.0, 648.0)
# Bridge difference for a unit deviation of one whole chain, from chain 1 at +-1 %, 1.8 V, 27 C, tt
CHAIN_SENSITIVITY_V = 0.0998
# A started bridge drive holds 0.40 V across the cell within 15 %
LOWEST_DROP_V = 0.3
# Share of a chain's variance that li1, mcon and via carry
SPLITS = {"equal": (1 / 3, 1 / 3, 1 / 3), "via_only": (0.0, 0.0, 1.0), "li1_heavy": (2 / 3, 1 / 6, 1 / 6)}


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


def element_sigmas(split):
    """Sigma of each element's deviation, so that a cell's difference has CELL_SIGMA at 1.8 V, 27 C."""
    chain_sigma = CELL_SIGMA / (2 * CHAIN_SENSITIVITY_V)
    total = sum(ELEMENT_OHMS)
    return [chain_sigma * math.sqrt(share) * total / ohms for share, ohms in zip(SPLITS[split], ELEMENT_OHMS)]


def population(split="equal", seed=CELL_SEED, dies=DIES):
    """Deviations of every element, indexed [die][cell][chain][element], drawn with a fixed seed.

    Every split scales the same normal draw, so the splits differ only in their shares.
    """
    draw = numpy.random.default_rng(seed).standard_normal((dies, CELLS, CHAINS, len(ELEMENTS)))
    return (draw * numpy.array(element_sigmas(split))).tolist()


def cell_scales(netlist):
    """bridge_cell's parameter defaults and the scale expression of each of its resistors.

    The cell comes from the netlist where signoff put it there, and from its schematic otherwise.
    """
    for path in (Path(netlist), ROOT / "circuits" / "bridge_cell.spice"):
        match = re.search(r"(?ims)^\.subckt\s+bridge_cell\s(.*?)^\.ends", path.read_text())
        if match:
            break
    else:
        raise BenchError("no bridge_cell subcircuit in the netlist or the circuits")
    first, *lines = match.group(0).splitlines()
    defaults = {name.lower(): float(value) for name, value in re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", first)}
    scales = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("r"):
            continue
        found = re.search(r"\bscale\s*=\s*\{([^}]*)\}", line, re.I)
        if not found:
            raise BenchError(f"bridge_cell: no scale expression in '{line.strip()}'")
        scales[fields[0].lower()] = found.group(1)
    missing = [f"{name}{chain}" for chain in range(1, CHAINS + 1) for name in ELEMENTS if f"{name}{chain}" not in defaults]
    if missing or not scales:
        raise BenchError(f"bridge_cell has no parameter {', '.join(missing)}" if missing else "bridge_cell has no resistor")
    return defaults, scales


def scale_value(expression, values):
    """One of bridge_cell's scale expressions at the given parameter values."""
    if not re.fullmatch(r"[\w\s.+\-*/()]+", expression):
        raise BenchError(f"bridge_cell: cannot evaluate the scale '{expression}'")
    try:
        return float(eval(expression, {"__builtins__": {}}, values))
    except (NameError, SyntaxError, ZeroDivisionError) as error:
        raise BenchError(f"bridge_cell: scale '{expression}': {error}") from None


def operating_point(log):
    """Every node voltage printed by 'print all' after an op, less the device-internal nodes."""
    found = {}
    for name, value in re.findall(r"(?m)^([\w.]+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", log):
        found[name.lower()] = float(value)
    if not found:
        raise BenchError("the operating point printed no node")
    return found


def cell_differences(folder, header, netlist, deviations, conditions):
    """Difference (V) of every cell at each (vdd, temp), indexed [condition][die][cell].

    One cell at a time sits selected under a column's front, and its resistors are altered in
    place from one cell to the next with the scales that bridge_cell's own expressions give. The
    other 15 cells of a column carry no current, so they are left out, as in the die decks. Each
    op starts from the nominal cell's node voltages, which a first run finds, and takes about 8
    Newton iterations instead of some 240 of gmin stepping.
    """
    defaults, scales = cell_scales(netlist)
    body = inline(ROOT / "benches" / "column_front.inc", subcircuits(netlist))
    circuit = f"""vdd vdd 0 {{vdd}}
vsel sel_drv 0 {{vdd}}
rsel sel_drv sel 200
xfront vdd top bot column_front
xcell top bot outp outn sel 0 bridge_cell
{body}
"""
    first_vdd, first_temp = conditions[0]
    setting = f"alter vdd dc = {first_vdd!r}\nalter vsel dc = {first_vdd!r}\noption temp = {first_temp!r}"
    nominal = run_deck(f"Nominal bridge cell under the column's front\n{circuit}\n.control\n{setting}\nop\nprint all\n.endc\n.end\n",
                    "cells_start", folder, header, netlist)
    sources = {"vdd", "sel", "sel_drv"}
    start = [f".nodeset v({name})={value!r}" for name, value in operating_point(nominal).items()
             if name not in sources and "#" not in name]

    control = []
    for index, (vdd, temp) in enumerate(conditions):
        control += [f"alter vdd dc = {vdd!r}", f"alter vsel dc = {vdd!r}", f"option temp = {temp!r}"]
        for die, cells in enumerate(deviations):
            for cell, chains in enumerate(cells):
                if len(chains) != CHAINS or any(len(elements) != len(ELEMENTS) for elements in chains):
                    raise BenchError(f"die {die}, cell {cell}: not {CHAINS} chains of {len(ELEMENTS)} deviations")
                values = dict(defaults)
                values.update({f"{name}{chain}": value for chain, elements in enumerate(chains, 1)
                               for name, value in zip(ELEMENTS, elements)})
                control += [f"alter @r.xcell.{name}[scale] = {scale_value(expression, values)!r}" for name, expression in scales.items()]
                control += ["op", "let difference = v(outp) - v(outn)", "let drop = v(top) - v(bot)",
                            f'echo "cell{index}_{die}_{cell} = $&difference"', f'echo "drop{index}_{die}_{cell} = $&drop"',
                            "destroy all"]
    newline = "\n"
    deck = f"""Bridge cell differences of every die, each cell under the column's front
{circuit}
{newline.join(start)}

.control
{newline.join(control)}
.endc
.end
"""
    names = [f"{kind}{index}_{die}_{cell}" for kind in ("cell", "drop") for index in range(len(conditions))
             for die in range(len(deviations)) for cell in range(CELLS)]
    found = figures(run_deck(deck, "cells", folder, header, netlist), names)
    lowest = min(value for name, value in found.items() if name.startswith("drop"))
    if lowest < LOWEST_DROP_V:
        raise BenchError(f"a cell had {lowest:.3g} V across it, so the bridge drive did not start")
    return [[[found[f"cell{index}_{die}_{cell}"] for cell in range(CELLS)] for die in range(len(deviations))]
            for index in range(len(conditions))]


def die_offsets(folder, header_text, netlist, conditions, duties):
    """Input offset (V) of each die at each (vdd, temp), whole, indexed [condition][die].

    Each die is a run of its own with its own seed, because the kit's mismatch gives every device
    a model of its own, and twenty dies in one deck took gigabytes and parsed for minutes. The run
    takes every condition in turn, which saves a parse of about a second a die and condition.
    """
    body = inline(ROOT / "benches" / "offset_die.inc", subcircuits(netlist))
    states = []
    for index, (vdd, temp) in enumerate(conditions):
        states += [f"alter vdd dc = {vdd!r}", f"alter vwin dc = {vdd!r}", f"alter v.xdie.vsel dc = {vdd!r}", f"option temp = {temp!r}"]
        for state, (up, down) in enumerate(((0, 0), (1, 0), (0, 1))):
            states.append(f"alter vqup dc = {vdd * up!r}")
            states.append(f"alter vqdn dc = {vdd * down!r}")
            states.append("op")
            states.append("let balance = v(xdie.vp_in) - v(xdie.vp)")
            states.append(f'echo "balance{index}_{state} = $&balance"')
    deck = f"""Input offset of one die, a mismatch sample of its own
vdd vdd 0 {{vdd}}
vqup qup_src 0 dc 0
rqup qup_src qup 1k
vqdn qdn_src 0 dc 0
rqdn qdn_src qdn 1k
vwin win_src 0 dc {{vdd}}
rwin win_src win 1k
xdie vdd qup qdn win offset_die
{body}

* KLU steps gmin at a little over half the CPU of the default solver, with the same balances
.option klu

.control
option noopiter
{chr(10).join(states)}
.endc
.end
"""
    offsets = [[] for _ in conditions]
    names = [f"balance{index}_{state}" for index in range(len(conditions)) for state in range(3)]
    for die in range(DIES):
        header = folder / f"header_die{die}.spice"
        header.write_text(header_variant(header_text, mismatch_seed=MISMATCH_SEED + die))
        found = figures(run_deck(deck, f"die{die}", folder, header, netlist), names)
        for index, duty in enumerate(duties):
            zero, up, down = (found[f"balance{index}_{state}"] for state in range(3))
            offsets[index].append(-(zero + duty * ((up + down) / 2 - zero)))
    return offsets


def loop_and_noise(folder, header_text, netlist, tag):
    """Loop and noise parameters of the model at one supply and temperature, and the window duty."""
    header = folder / f"header{tag}.spice"
    header.write_text(header_text)
    parameters, found = measure(folder, header, netlist, tag)
    noise_body = inline(ROOT / "benches" / "noise.sp", subcircuits(netlist))
    noise = figures(run_deck(noise_body, f"noise{tag}", folder, header, netlist), NOISE_FIGURES)
    parameters["noise_white_v"], parameters["flicker_corner_hz"] = noise_parameters(noise["density_1mhz_nv"], noise["density_10hz_nv"])
    # The dies carry the whole offset, systematic part included, so the model adds none of its own.
    parameters["offset_v"] = 0.0
    return parameters, found["duty"]


def sign_changes(cells, reference):
    """Cells whose difference has the other sign than in reference, in %."""
    pairs = [(value, other) for die, row in zip(cells, reference) for value, other in zip(die, row)]
    return 100 * sum((value > 0) != (other > 0) for value, other in pairs) / len(pairs)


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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--split", choices=sorted(SPLITS), default="equal", help="share of a chain's spread in li1, mcon and via")
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    header_text = header.read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    at_golden = math.isclose(vdd, GOLDEN[0]) and math.isclose(temp, GOLDEN[1])

    # this condition first, then the golden one
    conditions = [(vdd, temp)] if at_golden else [(vdd, temp), GOLDEN]
    headers = [header_text] if at_golden else [header_text, header_variant(header_text, vdd=GOLDEN[0], temp=GOLDEN[1])]
    measured = [loop_and_noise(folder, text, netlist, tag) for text, tag in zip(headers, ("", "_golden"))]
    offsets = die_offsets(folder, header_text, netlist, conditions, [duty for _, duty in measured])
    cells = cell_differences(folder, header, netlist, population(options.split), conditions)

    parameters = measured[0][0]
    reads = run(folder, "reads", parameters, list(zip(offsets[0], cells[0])), READS, NOISE_SEED, noise=True)
    if at_golden:
        golden = reads
    else:
        # Only the golden read itself is compared, and a read's noise depends on the seed, the die
        # and the read alone, so one read gives the same golden read as the first of 200.
        golden = run(folder, "golden", measured[1][0], list(zip(offsets[1], cells[1])), 1, NOISE_SEED + 1, noise=True)

    differences = numpy.array(cells[0])
    for name, value in printed(parameters).items():
        if name != "offset_uv":
            print(f"{name} = {value:.6g}")
    print(f"noise_white_nv = {parameters['noise_white_v'] * 1e9:.4g}")
    print(f"flicker_corner_hz = {parameters['flicker_corner_hz']:.4g}")
    print(f"offset_mean_uv = {numpy.mean(offsets[0]) * 1e6:.4g}")
    print(f"offset_sigma_mv = {numpy.std(offsets[0], ddof=1) * 1e3:.4g}")
    print(f"cell_sigma_mv = {numpy.std(differences, ddof=1) * 1e3:.4g}")
    print(f"cells_positive_pct = {100 * numpy.mean(differences > 0):.4g}")
    print(f"cell_sign_changes_pct = {sign_changes(cells[0], cells[-1]):.4g}")
    inputs = [[[cell + offset for cell in die] for die, offset in zip(cells[index], offsets[index])] for index in (0, -1)]
    print(f"input_sign_changes_pct = {sign_changes(*inputs):.4g}")
    print(f"ber_pct = {error_rate(reads, cells[0], offsets[0]):.4g}")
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
