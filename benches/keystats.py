"""Key statistics in the real-number model at the supply and temperature that signoff sets.

20 dies of 20 columns of 16 cells are drawn with a fixed seed as li1, mcon and via deviations of
every chain, 2 mV sigma in all. The first column of each die, 320 cells, is simulated at this
condition with each cell selected under a column's front (host bias, bias mirrors, references and
bridge drive), and every cell comes from a closed form of the bridge whose parts are simulated
alongside. Each die's readout offset is the offset bench's mismatch sample of the same seed
simulated here, and the loop and noise parameters come from the offset, loop and noise benches run
here. The first columns are read 200 times each for the bit error rate, and every column 10 times
for the undecided share and the flips, with fresh seeded noise. The golden read of every cell is
its first read at 1.8 V and 27 C, from the same cells and mismatch samples simulated there.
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
from loop_parameters import dac_share, measure, measure_noise, printed

sys.path.insert(0, str(ROOT))
from model.harness import CELLS, HarnessError, run  # noqa: E402

DIES = 20
READS = 200
# The stretch figures read 20 columns of 16 cells a die, each POPULATION_READS times
COLUMNS = 20
POPULATION_READS = 10
CELL_SIGMA = 2e-3
CELL_SEED = 7
# The offset bench's mismatch samples 1 to 20, which signoff runs with seeds 1 to 20
MISMATCH_SEED = 1
NOISE_SEED = 101
SHARE_SEED = 5
GOLDEN = (1.8, 27.0)

# Chain elements, as bridge_cell's deviation parameters (dl1 is chain 1's li1)
CHAINS = 4
ELEMENTS = ("dl", "dm", "dv")
# li1, mcon and via of one chain at 27 C, tt: sw_rl1 over 10.6 by 0.17 um, 70 x 9.3 and 144 x 4.5 Ohm
ELEMENT_OHMS = (697.2, 651.0, 648.0)
# Bridge difference for a unit deviation of one whole chain, from chain 1 at +-1 %, 1.8 V, 27 C, tt
CHAIN_SENSITIVITY_V = 0.0998
# Each resistor of the nominal cell a step longer, for the drive's current against the cell's resistance
LEVEL_STEP = 0.04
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


def element_sigmas(split):
    """Sigma of each element's deviation, so that a cell's difference has CELL_SIGMA at 1.8 V, 27 C."""
    chain_sigma = CELL_SIGMA / (2 * CHAIN_SENSITIVITY_V)
    total = sum(ELEMENT_OHMS)
    return [chain_sigma * math.sqrt(share) * total / ohms for share, ohms in zip(SPLITS[split], ELEMENT_OHMS)]


def population(split="equal", seed=CELL_SEED, dies=DIES, columns=COLUMNS):
    """Deviations of every element, indexed [die][column][cell][chain][element], with fixed seeds.

    Column 0 of every die holds the 320 cells of the bit error rate, and its draw is the same for
    any count of columns. Every split scales the same normal draw, so the splits differ only in
    their shares.
    """
    shape = (dies, CELLS, CHAINS, len(ELEMENTS))
    first = numpy.random.default_rng(seed).standard_normal(shape)
    others = numpy.random.default_rng((seed, 1)).standard_normal((columns - 1,) + shape)
    draw = numpy.concatenate([first[numpy.newaxis], others]).swapaxes(0, 1)
    return draw * numpy.array(element_sigmas(split))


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
    """Difference (V) of every cell at each (vdd, temp), and the bridge's levels at each.

    Returns the differences indexed [condition][die][cell], and for each condition the levels that
    the closed form of bridge_difference takes. One cell at a time sits selected under a column's
    front, and its resistors are altered in place from one cell to the next with the scales that
    bridge_cell's own expressions give. The other 15 cells of a column carry no current, so they
    are left out, as in the die decks. Each op starts from the nominal cell's node voltages, which
    a first run finds, and takes about 8 Newton iterations instead of some 240 of gmin stepping.
    """
    defaults, scales = cell_scales(netlist)
    body = inline(ROOT / "benches" / "column_front.inc", subcircuits(netlist))
    circuit = f"""vdd vdd 0 {{vdd}}
vsel sel_drv 0 {{vdd}}
rsel sel_drv sel 200
xfront vdd top bot column_front
vmeter top cell_top 0
xcell cell_top bot outp outn sel 0 bridge_cell
{body}
"""
    first_vdd, first_temp = conditions[0]
    setting = f"alter vdd dc = {first_vdd!r}\nalter vsel dc = {first_vdd!r}\noption temp = {first_temp!r}"
    nominal = run_deck(f"Nominal bridge cell under the column's front\n{circuit}\n.control\n{setting}\nop\nprint all\n.endc\n.end\n",
                    "cells_start", folder, header, netlist)
    sources = {"vdd", "sel", "sel_drv"}
    start = [f".nodeset v({name})={value!r}" for name, value in operating_point(nominal).items()
             if name not in sources and "#" not in name]

    nominal_scales = {name: scale_value(expression, defaults) for name, expression in scales.items()}
    control = []
    for index, (vdd, temp) in enumerate(conditions):
        control += [f"alter vdd dc = {vdd!r}", f"alter vsel dc = {vdd!r}", f"option temp = {temp!r}"]

        # drive current with the nominal cell and with every resistor a step longer
        # print keeps every digit of the small change in current, where echo keeps six.
        for step, factor in enumerate((1.0, 1.0 + LEVEL_STEP)):
            control += [f"alter @r.xcell.{name}[scale] = {value * factor!r}" for name, value in nominal_scales.items()]
            control += ["op", f"let current{index}_{step} = i(vmeter)", f"print current{index}_{step}"]
            if step == 0:
                control += [f"let li1{index} = v(cell_top) - v(xcell.c1a)", f"let mcon{index} = v(xcell.c1a) - v(xcell.c1b)",
                            f"let via{index} = v(xcell.c1b) - v(xcell.vp)", f"print li1{index} mcon{index} via{index}"]
            control.append("destroy all")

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
    names += [f"current{index}_{step}" for index in range(len(conditions)) for step in (0, 1)]
    names += [f"{kind}{index}" for kind in ("li1", "mcon", "via") for index in range(len(conditions))]
    found = figures(run_deck(deck, "cells", folder, header, netlist), names)
    lowest = min(value for name, value in found.items() if name.startswith("drop"))
    if lowest < LOWEST_DROP_V:
        raise BenchError(f"a cell had {lowest:.3g} V across it, so the bridge drive did not start")
    differences = [[[found[f"cell{index}_{die}_{cell}"] for cell in range(CELLS)] for die in range(len(deviations))]
                   for index in range(len(conditions))]
    levels = [bridge_levels({name: found[f"{name}{index}"] for name in ("li1", "mcon", "via")},
                            [found[f"current{index}_{step}"] for step in (0, 1)])
              for index in range(len(conditions))]
    return differences, levels


def bridge_levels(drops, currents):
    """Element resistances and the drive's current against the cell's resistance.

    drops holds the nominal chain 1's li1, mcon and via drops (V), with half the cell current
    through them, and currents the cell current with the nominal cell and with every resistor
    LEVEL_STEP longer. The drive holds nearly a constant current, and the closed form takes it as a
    straight line in the cell's resistance.
    """
    current, current_long = currents
    if not current > 0 or not current_long > 0:
        raise BenchError(f"the bridge carries {current:.4g} A and {current_long:.4g} A in its two level runs")
    levels = {f"{name}_ohm": 2 * drop / current for name, drop in drops.items()}
    if any(value <= 0 for value in levels.values()):
        raise BenchError(f"an element of the nominal cell reads no resistance: {levels}")
    resistance = sum(levels.values())
    levels.update(current_a=current, resistance_ohm=resistance, slope_a_per_ohm=(current_long - current) / (LEVEL_STEP * resistance))
    return levels


def scale_array(expression, values):
    """One of bridge_cell's scale expressions over arrays of parameter values."""
    if not re.fullmatch(r"[\w\s.+\-*/()]+", expression):
        raise BenchError(f"bridge_cell: cannot evaluate the scale '{expression}'")
    try:
        return numpy.asarray(eval(expression, {"__builtins__": {}}, values), dtype=float)
    except (NameError, SyntaxError, ZeroDivisionError) as error:
        raise BenchError(f"bridge_cell: scale '{expression}': {error}") from None


def bridge_difference(levels, netlist, deviations):
    """Closed form of the cell difference (V) for an array of cells [..., chain, element].

    Each resistor is its nominal element's resistance times its scale over the nominal scale. The
    drive's current for the cell's resistance sets the drop from the cell's top to its low node, and
    each midpoint divides it.
    """
    defaults, scales = cell_scales(netlist)
    deviations = numpy.asarray(deviations, dtype=float)
    if deviations.shape[-2:] != (CHAINS, len(ELEMENTS)):
        raise BenchError(f"cells of shape {deviations.shape[-2:]}, not {CHAINS} chains of {len(ELEMENTS)} elements")
    values = {name: numpy.full(deviations.shape[:-2], value) for name, value in defaults.items()}
    values.update({f"{name}{chain + 1}": deviations[..., chain, element] for chain in range(CHAINS) for element, name in enumerate(ELEMENTS)})
    elements = {"l": levels["li1_ohm"], "c": levels["mcon_ohm"], "v": levels["via_ohm"]}
    chains = [0.0] * CHAINS
    for name, expression in scales.items():
        match = re.fullmatch(r"r([1-4])([lcv])", name)
        if not match:
            raise BenchError(f"bridge_cell: resistor {name} is not one of a chain's li1, mcon or via")
        ratio = scale_array(expression, values) / scale_value(expression, defaults)
        chains[int(match.group(1)) - 1] = chains[int(match.group(1)) - 1] + elements[match.group(2)] * ratio
    left, right = chains[0] + chains[1], chains[2] + chains[3]
    resistance = left * right / (left + right)
    current = levels["current_a"] + levels["slope_a_per_ohm"] * (resistance - levels["resistance_ohm"])
    return current * resistance * (chains[1] / left - chains[3] / right)


def offset_circuit(defined):
    """The offset bench's circuit, everything of benches/offset.sp before its control block, less its clock generator.

    The kit draws mismatch device by device in the order of the netlist, so a die takes the same
    draw as the offset bench's sample of the same seed only in exactly this circuit. The clock
    generator and its loads come after the DAC, so leaving them out keeps every other device's
    draw. They only time the window, and they took 60 % of a die's run.
    """
    bench = inline(ROOT / "benches" / "offset.sp", defined)
    parts = re.split(r"(?im)^\.control\b", bench, maxsplit=1)
    if len(parts) != 2:
        raise BenchError("the offset bench has no control block")
    title, circuit = parts[0].split("\n", 1)
    clock = re.search(r"(?ms)^\* clock generator\b.*?(?=^\* KLU\b)", circuit)
    if not clock or "xclocks" not in clock.group(0) or "xdac" in clock.group(0) or "xdac" not in circuit[:clock.start()]:
        raise BenchError("the offset bench's clock generator is not one block after its DAC")
    return title, circuit[:clock.start()] + circuit[clock.end():]


def die_offsets(folder, header_text, netlist, conditions, duties, shares):
    """Input offset (V) of each die at each (vdd, temp), whole, indexed [condition][die].

    Each die is a run of its own with the offset bench's circuit and the seed of the offset
    bench's sample of the same number, and takes its balances from the servo operating point that
    the offset bench brackets. The run takes every condition in turn, which saves a parse a die
    and condition. shares holds (up, down), the share of cycles the loop spends at +1 and at -1 at
    its threshold, at each condition, as counted in a noisy run of the model.
    """
    title, circuit = offset_circuit(subcircuits(netlist))
    states = []
    for index, (vdd, temp) in enumerate(conditions):
        states += [f"alter vdd dc = {vdd!r}", f"alter vsel dc = {vdd!r}", f"alter vwin dc = {vdd!r}", f"option temp = {temp!r}"]
        for state, (up, down) in enumerate(((0, 0), (1, 0), (0, 1))):
            states += [f"alter vqup dc = {vdd * up!r}", f"alter vqdn dc = {vdd * down!r}", "alter @eservo[gain] = 1", "op",
                       "let balance = v(vp_in) - v(vp_stim)", f'echo "balance{index}_{state} = $&balance"']
    newline = "\n"
    deck = f"""{title} (one die)
{circuit}
.control
* Most ops meet a railed y1 on the way, where a plain Newton start fails and ngspice then steps
* gmin anyway.
option noopiter
{newline.join(states)}
.endc
.end
"""
    offsets = [[] for _ in conditions]
    names = [f"balance{index}_{state}" for index in range(len(conditions)) for state in range(3)]
    for die in range(DIES):
        header = folder / f"header_die{die}.spice"
        header.write_text(header_variant(header_text, mismatch_seed=MISMATCH_SEED + die))
        found = figures(run_deck(deck, f"die{die}", folder, header, netlist), names)
        for index, (duty, (up_share, down_share)) in enumerate(zip(duties, shares)):
            zero, up, down = (found[f"balance{index}_{state}"] for state in range(3))
            # The loop's mean q is zero at its threshold, so +1 and -1 take one share, the mean of
            # the two counted ones. Their small difference would otherwise weight a whole DAC step.
            offsets[index].append(-threshold(zero, up, down, duty, (up_share + down_share) / 2))
    return offsets


def threshold(zero, up, down, duty, share):
    """Input at the loop's threshold from the balances with the DAC dumping, at +1 and at -1.

    The DAC is on for the window's share of a cycle, at +1 in the given share of the cycles at the
    threshold and at -1 in as many.
    """
    return zero + duty * share * ((up - zero) + (down - zero))


def loop_and_noise(folder, header_text, netlist, tag):
    """Loop and noise parameters of the model at one supply and temperature, and the window duty."""
    header = folder / f"header{tag}.spice"
    header.write_text(header_text)
    parameters, found = measure(folder, header, netlist, tag)
    parameters["noise_white_v"], parameters["flicker_corner_hz"] = measure_noise(folder, header, netlist, tag)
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


def undecided_counts(reads):
    """Undecided reads and all reads of every cell, as two arrays in one cell order."""
    table = reads_by_cell(reads)
    return (numpy.array([sum(bit is None for bit in bits) for bits in table.values()]),
            numpy.array([len(bits) for bits in table.values()]))


def ones_share(reads):
    bits = [bit for values in reads_by_cell(reads).values() for bit in values if bit is not None]
    if not bits:
        raise BenchError("no read decided")
    return 100 * sum(bits) / len(bits)


def flip_counts(golden, reads, skip_first=False):
    """Flipped and compared reads of every cell whose golden read and some other read decided.

    The golden read is the cell's first read in golden. With skip_first the reads are the golden
    run itself, less the golden read.
    """
    reference = {key: bits[0] for key, bits in reads_by_cell(golden).items()}
    flips, compared = [], []
    for key, bits in reads_by_cell(reads).items():
        if reference.get(key) is None:
            continue
        decided = [bit for bit in (bits[1:] if skip_first else bits) if bit is not None]
        if decided:
            flips.append(sum(bit != reference[key] for bit in decided))
            compared.append(len(decided))
    if not sum(compared):
        raise BenchError("no read to compare with a golden read")
    return numpy.array(flips), numpy.array(compared)


def share_interval(events, trials, z=1.96):
    """A share of reads in % with its 95 % interval, taking the cells as the sampled units.

    Reads of one cell are not independent, since most of a cell's reads go one way, so the share's
    variance comes from the spread of the cells' own counts (a ratio estimate), and the Wilson
    interval is taken on the count of reads that gives that variance. That count lies between the
    number of cells and the number of reads.
    """
    events, trials = numpy.asarray(events, dtype=float), numpy.asarray(trials, dtype=float)
    if events.shape != trials.shape or events.ndim != 1 or len(events) < 2:
        raise BenchError("a share's interval needs the counts of two or more cells")
    if (trials <= 0).any() or (events < 0).any() or (events > trials).any():
        raise BenchError("a cell's count of events lies outside 0 to its count of reads")
    share = events.sum() / trials.sum()
    cells = len(events)
    variance = ((events - share * trials) ** 2).sum() / (cells * (cells - 1)) / trials.mean() ** 2
    count = cells if variance == 0 else min(max(share * (1 - share) / variance, cells), trials.sum())
    centre = (share + z * z / (2 * count)) / (1 + z * z / count)
    half = z * math.sqrt(share * (1 - share) / count + z * z / (4 * count * count)) / (1 + z * z / count)
    low = 0.0 if share == 0 else max(centre - half, 0.0)
    return 100 * share, 100 * low, 100 * min(centre + half, 1.0)


def hamming_distance(reads):
    """Mean Hamming distance (bits) between the keys of different dies, first read of each."""
    keys = {}
    for read in reads:
        keys.setdefault(read.die, read.key)
    if len(keys) < 2:
        raise BenchError("fewer than two dies")
    pairs = list(itertools.combinations(sorted(keys), 2))
    return sum(bin(keys[first] ^ keys[second]).count("1") for first, second in pairs) / len(pairs)


def column_rows(offsets, cells):
    """The model's rows of one condition: each column of each die with its die's offset."""
    return [(offset, list(column)) for offset, die in zip(offsets, cells) for column in die]


def split_figures(split, folder, header, netlist, measured, offsets, conditions, at_golden):
    """Figures of one split of the chains' spread, with every die's offset as given."""
    deviations = population(split)

    # the 320 cells of the bit error rate simulated, every cell from the closed form
    simulated, levels = cell_differences(folder, header, netlist, deviations[:, 0].tolist(), conditions)
    cells = [bridge_difference(level, netlist, deviations) for level in levels]
    closed_form_error = max(numpy.abs(closed[:, 0] - numpy.array(exact)).max() for closed, exact in zip(cells, simulated))

    parameters = measured[0][0]
    reads = run(folder, f"reads_{split}", parameters, list(zip(offsets[0], simulated[0])), READS, NOISE_SEED, noise=True)
    stretch = run(folder, f"population_{split}", parameters, column_rows(offsets[0], cells[0]), POPULATION_READS, NOISE_SEED + 2, noise=True)
    if at_golden:
        golden = stretch
    else:
        # Only the golden read itself is compared, and a read's noise depends on the seed, the die
        # and the read alone, so one read gives the same golden read as the first of many.
        golden = run(folder, f"golden_{split}", measured[1][0], column_rows(offsets[1], cells[1]), 1, NOISE_SEED + 1, noise=True)

    found = {
        "closed_form_error_uv": closed_form_error * 1e6,
        "cells": cells[0].size,
        "cell_sigma_mv": numpy.std(cells[0], ddof=1) * 1e3,
        "cells_positive_pct": 100 * numpy.mean(cells[0] > 0),
        "ber_cells_positive_pct": 100 * numpy.mean(numpy.array(simulated[0]) > 0),
        "cell_sign_changes_pct": sign_changes(cells[0].reshape(DIES, -1), cells[-1].reshape(DIES, -1)),
    }
    inputs = [cells[index] + numpy.array(offsets[index])[:, numpy.newaxis, numpy.newaxis] for index in (0, -1)]
    found["input_sign_changes_pct"] = sign_changes(inputs[0].reshape(DIES, -1), inputs[-1].reshape(DIES, -1))
    found["ber_pct"] = error_rate(reads, simulated[0], offsets[0])
    found["ones_pct"] = ones_share(reads)
    found["hamming_bits"] = hamming_distance(reads)
    for name, (events, trials) in (("undecided", undecided_counts(stretch)),
                                   ("flips", flip_counts(golden, stretch, skip_first=at_golden))):
        share, low, high = share_interval(events, trials)
        found.update({f"{name}_pct": share, f"{name}_low_pct": low, f"{name}_high_pct": high, f"{name}_cells": len(events)})
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--split", default="equal",
                        help=f"share of a chain's spread in li1, mcon and via: one or more of {', '.join(sorted(SPLITS))}, "
                        "comma-separated; the figures of every split after the first carry its name in front")
    options = parser.parse_args()
    splits = options.split.split(",")
    unknown = [split for split in splits if split not in SPLITS]
    if unknown or len(set(splits)) != len(splits):
        parser.error(f"--split {options.split}: each of {', '.join(sorted(SPLITS))} at most once")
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
    shares = [dac_share(folder, parameters, SHARE_SEED, name=f"dac_share{tag}") for (parameters, _), tag in zip(measured, ("", "_golden"))]
    offsets = die_offsets(folder, header_text, netlist, conditions, [duty for _, duty in measured], shares)

    parameters = measured[0][0]
    for name, value in printed(parameters).items():
        if name != "offset_uv":
            print(f"{name} = {value:.6g}")
    print(f"noise_white_nv = {parameters['noise_white_v'] * 1e9:.4g}")
    print(f"flicker_corner_hz = {parameters['flicker_corner_hz']:.4g}")
    print(f"dac_up_share = {shares[0][0]:.4g}")
    print(f"dac_down_share = {shares[0][1]:.4g}")
    print(f"offset_mean_uv = {numpy.mean(offsets[0]) * 1e6:.4g}")
    print(f"offset_sigma_mv = {numpy.std(offsets[0], ddof=1) * 1e3:.4g}")
    for die, offset in enumerate(offsets[0]):
        print(f"die{die + MISMATCH_SEED}_offset_uv = {offset * 1e6:.6g}")

    for index, split in enumerate(splits):
        prefix = f"{split}_" if index else ""
        for name, value in split_figures(split, folder, header, netlist, measured, offsets, conditions, at_golden).items():
            print(f"{prefix}{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, HarnessError, KeyError, ValueError) as error:
        print(f"keystats: {error}", file=sys.stderr)
        sys.exit(1)
