"""Magic's antenna check on one drawn block: python3 layout/antenna.py GDS CELL OUT --rcfile MAGICRC"""
import argparse
import pathlib
import re
import subprocess
import sys

MAGIC_SCRIPT = """\
drc off
gds read {gds}
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
    puts "antenna: no cell {cell} in the GDS"
    quit -noprompt
}}
load {cell}
puts "antenna: loaded {cell}"
select top cell
extract do local
extract no all
extract all
antennacheck debug
antennacheck
puts "antenna: feedback [feedback count]"
quit -noprompt
"""


def read_log(text):
    """Reported violations, feedback areas and problems from a Magic log.

    Any problem means that the check did not run. Magic marks each violating
    net with several feedback areas and reports it once in debug mode.
    """
    problems = []
    if not re.search(r"^antenna: loaded \S+$", text, re.M):
        problems.append("the cell was not loaded")
    if not re.search(r"^antennacheck finished\.$", text, re.M):
        problems.append("antennacheck did not finish")
    counts = re.findall(r"^antenna: feedback (.*)$", text, re.M)
    if len(counts) != 1 or not counts[0].strip().isdigit():
        problems.append("no feedback count")
        feedback = 0
    else:
        feedback = int(counts[0])
    reported = len(re.findall(r"^Antenna violation detected", text, re.M))
    return reported, feedback, problems


def device_count(folder):
    return sum(line.startswith("device ") for ext in folder.glob("*.ext")
               for line in ext.read_text(errors="replace").splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--rcfile", required=True)
    args = parser.parse_args(argv)

    gds = pathlib.Path(args.gds).resolve()
    rcfile = pathlib.Path(args.rcfile)
    out = pathlib.Path(args.out)
    for path in (gds, rcfile):
        if not path.is_file():
            print(f"antenna {args.cell}: cannot run, {path} is missing")
            return 1

    # A fresh folder, so that no .ext or .mag of an older run is read back
    out.mkdir(parents=True, exist_ok=True)
    for old in list(out.glob("*.ext")) + list(out.glob("*.mag")):
        old.unlink()
    script = out / "antenna.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=args.cell))
    log = out / "antenna.log"
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile.resolve()), script.name],
            cwd=out, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, errors="replace")
    except OSError as error:
        print(f"antenna {args.cell}: cannot run magic ({error})")
        return 1
    log.write_text(result.stdout)

    violations, feedback, problems = read_log(result.stdout)
    devices = device_count(out)
    if result.returncode != 0:
        problems.append(f"magic exited with {result.returncode}")
    if devices == 0:
        problems.append("no device was extracted")
    if problems:
        print(f"antenna {args.cell}: cannot read the check ({'; '.join(problems)}), see {log}")
        return 1
    if violations or feedback:
        for line in result.stdout.splitlines():
            if line.startswith(("Cell:", "Antenna violation", "Effective antenna ratio", "Gate rect", "Antenna rect")):
                print(f"  {line}")
        print(f"antenna {args.cell}: {violations} violations, {feedback} feedback areas, see {log}")
        return 1
    print(f"antenna {args.cell}: no violations ({devices} device records extracted)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
