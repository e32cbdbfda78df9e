"""Runs the real-number model with keyread_ctrl on a population of columns and reads back every read."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from model.budget import LIMIT_CYCLES

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "keystats" / "Vkeystats_tb"
CELLS = 16

# Names of the parameter file, in SI units
PARAMETERS = ("period_s", "gm_s", "cint_f", "dc_gain", "idac_a", "window_s", "cs_ratio", "cff_ratio",
              "vq_up_v", "vq_dn_v", "offset_v", "noise_white_v", "flicker_corner_hz", "y1_limit_v",
              "idac_up_excess_a")

# Cycles with int_rst low, and those of them with q at +1 and at -1, over a whole run
QUANTIZER_COUNTS = ("counted_cycles", "up_cycles", "down_cycles")


class HarnessError(RuntimeError):
    pass


@dataclass
class Read:
    die: int
    read: int
    key: int
    undecided: int
    cycles: list

    def bit(self, cell):
        """1, 0, or None for an undecided cell."""
        if self.undecided >> cell & 1:
            return None
        return self.key >> cell & 1


def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise HarnessError(f"no value for {', '.join(missing)}")
    lines = []
    for name in PARAMETERS:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise HarnessError(f"{name} is not finite")
        lines.append(f"{name} {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file as the model reads it: name and value a line, '#' comments."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in PARAMETERS or fields[0] in found:
            raise HarnessError(f"{path}:{number}: not a name of the model and one value")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise HarnessError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise HarnessError(f"{path}: no value for {', '.join(missing)}")
    return found


def write_population(path, dies):
    """dies: (offset_v, [16 cell differences in V]) for each die, in order."""
    lines = []
    for index, (offset, cells) in enumerate(dies):
        if len(cells) != CELLS:
            raise HarnessError(f"die {index} has {len(cells)} cells")
        lines.append(" ".join([str(index), repr(float(offset))] + [repr(float(cell)) for cell in cells]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_output(text, dies, reads):
    """Every read of a run's output file, checked for count and form."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 + CELLS or not re.fullmatch(r"[0-9a-fA-F]{4}", fields[2]) or not re.fullmatch(r"[0-9a-fA-F]{4}", fields[3]):
            raise HarnessError(f"output line {number} does not read as die, read, key, undecided and {CELLS} counts")
        try:
            cycles = [int(field) for field in fields[4:]]
            die, read = int(fields[0]), int(fields[1])
        except ValueError:
            raise HarnessError(f"output line {number} has a count that is not an integer") from None
        if any(count < 1 or count > LIMIT_CYCLES for count in cycles):
            raise HarnessError(f"output line {number} has a cycle count outside 1 to {LIMIT_CYCLES}")
        found.append(Read(die, read, int(fields[2], 16), int(fields[3], 16), cycles))
    if len(found) != dies * reads:
        raise HarnessError(f"{len(found)} reads in the output, {dies * reads} expected")
    return found


def quantizer_counts(path):
    """counted_cycles, up_cycles and down_cycles, as the testbench prints them at the end of a run's log."""
    text = Path(path).read_text()
    found = {}
    for name in QUANTIZER_COUNTS:
        values = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(values) != 1 or not re.fullmatch(r"[0-9]+", values[0].strip()):
            raise HarnessError(f"{path}: no single line '{name} = N' with a whole number")
        found[name] = int(values[0])
    if found["up_cycles"] + found["down_cycles"] > found["counted_cycles"]:
        raise HarnessError(f"{path}: more cycles at +1 and -1 than counted cycles")
    return tuple(found[name] for name in QUANTIZER_COUNTS)


def run(folder, name, parameters, dies, reads, seed, noise, binary=BINARY):
    """All reads of all dies, from one run of the model in folder."""
    folder = Path(folder)
    if not Path(binary).is_file():
        raise HarnessError(f"{binary} is not built (make model-harness)")
    write_parameters(folder / f"{name}.params", parameters)
    write_population(folder / f"{name}.cells", dies)
    out = folder / f"{name}.reads"
    out.unlink(missing_ok=True)
    command = [str(binary), f"+params={name}.params", f"+cells={name}.cells", f"+reads={reads}", f"+seed={seed}",
               f"+noise={1 if noise else 0}", f"+out={name}.reads"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise HarnessError(f"the model exited with {done.returncode} ({name}.log)")
    if not out.is_file():
        raise HarnessError(f"the model wrote no {out.name}")
    return read_output(out.read_text(), len(dies), reads)
