"""Merges the fingers of each transistor in Magic's flat extraction of a drawn block."""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)
FINGER_KEYS = {"ad", "pd", "as", "ps", "w", "l", "nf"}
CAPACITANCE = re.compile(r"^[0-9.]+(e[+-]?[0-9]+)?[fpnu]?$", re.I)


class MergeError(ValueError):
    pass


def statements(text):
    """Lines with their continuations joined, without blanks and comments."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MergeError("a continuation line opens the file")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"{where}: {text!r} is not a number") from None


def parameters(tokens, where):
    found = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise MergeError(f"{where}: {token!r} is not a parameter")
        found[key.lower()] = value
    return found


def mos_line(tokens):
    """Name, nets and model of a four-terminal kit transistor, or None for any other device."""
    if len(tokens) >= 6 and MOS.match(tokens[5]) and "=" not in "".join(tokens[:6]):
        return tokens[0], tokens[1:5], tokens[5]
    return None


def read_schematic(text, cell):
    """The cell's ports and its transistors as (name, d, g, s, b, model, l)."""
    ports, devices, inside = None, [], False
    for line in statements(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            ports, inside = tokens[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            found = mos_line(tokens)
            if found:
                name, nets, model = found
                size = parameters(tokens[6:], name)
                if "l" not in size:
                    raise MergeError(f"schematic {name}: no length")
                devices.append((name, *nets, model, number(size["l"], name)))
    if not ports:
        raise MergeError(f"no subcircuit {cell} with ports in the schematic")
    return ports, devices


def read_extraction(text):
    """Transistor fingers, other devices and capacitors of a flat Magic netlist."""
    fingers, others, capacitors = [], [], []
    for line in statements(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head in (".subckt", ".ends", ".end"):
            continue
        if head.startswith("c"):
            if len(tokens) != 4 or not CAPACITANCE.match(tokens[3]):
                raise MergeError(f"not a capacitor: {line}")
            capacitors.append(tokens)
        elif head.startswith("x"):
            found = mos_line(tokens)
            if not found:
                others.append(tokens)
                continue
            name, nets, model = found
            size = parameters(tokens[6:], name)
            if set(size) - FINGER_KEYS:
                raise MergeError(f"{name}: unexpected parameters {sorted(set(size) - FINGER_KEYS)}")
            if not {"w", "l"} <= set(size):
                raise MergeError(f"{name}: no width or length")
            finger = {key: number(value, name) for key, value in size.items()}
            finger.setdefault("nf", 1.0)
            for key in ("ad", "pd", "as", "ps"):
                finger.setdefault(key, 0.0)
            fingers.append((name, nets, model, finger))
        else:
            raise MergeError(f"unexpected line: {line}")
    if not fingers:
        raise MergeError("no transistor in the extraction")
    return fingers, others, capacitors


def key(nets, model, length):
    drain, gate, source, body = nets
    return model.lower(), gate, body, tuple(sorted((drain, source))), round(length, 4)


def combine(name, drain, source, group):
    """One device from fingers, its junctions summed on the drain and the source given."""
    gate, body, model = group[0][1][1], group[0][1][3], group[0][2]
    total = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0, "w": 0.0, "nf": 0.0}
    for _, nets, _, finger in group:
        turned = nets[0] != drain
        total["ad"] += finger["as" if turned else "ad"]
        total["pd"] += finger["ps" if turned else "pd"]
        total["as"] += finger["ad" if turned else "as"]
        total["ps"] += finger["pd" if turned else "ps"]
        total["w"] += finger["w"]
        total["nf"] += finger["nf"]
    size = " ".join(f"{k}={total[k]:.6g}" for k in ("ad", "pd", "as", "ps", "w"))
    return f"{name} {drain} {gate} {source} {body} {model} {size} l={group[0][3]['l']:.6g} nf={total['nf']:.6g}"


def merge(fingers, units):
    """Device lines, and the count of groups that the schematic does not hold."""
    groups = {}
    for finger in fingers:
        _, nets, model, size = finger
        groups.setdefault((key(nets, model, size["l"]), round(size["w"], 4)), []).append(finger)

    # A group that the schematic holds as several devices on the same nets (the units of a
    # matched pair) is split back into that many, so that every unit keeps its own mismatch draw
    pool = {}
    for unit in units:
        pool.setdefault(key(unit[1:5], unit[5], unit[6]), []).append(unit)

    lines, unmatched = [], 0
    for (group_key, _), group in groups.items():
        matched = pool.get(group_key, [])
        if matched and len(group) % len(matched) == 0:
            pool[group_key] = []
            share = len(group) // len(matched)
            for index, unit in enumerate(matched):
                lines.append(combine(unit[0], unit[1], unit[3], group[index * share:(index + 1) * share]))
        else:
            # dummies, and whatever a wrong layout draws: LVS judges these
            unmatched += 1
            name, nets = group[0][0], group[0][1]
            lines.append(combine(name, nets[0], nets[2], group))
    return lines, unmatched


def write(cell, ports, lines, others, capacitors):
    names = [line.split()[0].lower() for line in lines] + [tokens[0].lower() for tokens in others + capacitors]
    if len(names) != len(set(names)):
        raise MergeError("two devices with one name")
    nets = {net for line in lines for net in line.split()[1:5]}
    nets |= {net for tokens in others for net in tokens[1:] if "=" not in net}
    nets |= {net for tokens in capacitors for net in tokens[1:3]}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise MergeError(f"ports {' '.join(missing)} are not nets of the layout")
    text = [f"* {cell}, extracted by Magic (wiring capacitance), fingers merged by layout/merge.py",
            f".subckt {cell} {' '.join(ports)}"]
    text += lines
    text += [" ".join(tokens) for tokens in others]
    # Magic writes the capacitors in an order that changes from run to run, so they are
    # sorted by their nets and numbered afresh
    ordered = sorted(capacitors, key=lambda tokens: (*sorted(tokens[1:3]), tokens[3]))
    text += [f"C{index} {' '.join(tokens[1:])}" for index, tokens in enumerate(ordered)]
    text.append(f".ends {cell}")
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) != 4:
        raise MergeError("usage: merge.py EXTRACTED SCHEMATIC OUT")
    extracted, schematic, out = (Path(arg) for arg in argv[1:])
    cell = out.name.removesuffix(".spice")
    ports, units = read_schematic(schematic.read_text(), cell)
    fingers, others, capacitors = read_extraction(extracted.read_text())
    lines, unmatched = merge(fingers, units)
    out.write_text(write(cell, ports, lines, others, capacitors))
    print(f"merge: {cell}, {len(fingers)} fingers into {len(lines)} transistors "
          f"({unmatched} not in the schematic), {len(others)} other devices")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        sys.exit(1)
