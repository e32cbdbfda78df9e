"""ngspice decks of the benches: includes, runs and printed figures."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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
