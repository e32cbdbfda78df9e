#!/usr/bin/env python3
"""Runs keyread_ctrl through the stock flow in build/flow and prints its figures."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
WORK = ROOT / "build" / "flow"
DESIGN = "keyread_ctrl"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# One corner a session, parasitics from the flow's own extraction
STA_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

report_checks -path_delay min_max -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
    if {{[$net isSpecial] || [$net getSigType] ni {{SIGNAL CLOCK RESET SCAN}}}} continue
    set pins [expr {{[llength [$net getITerms]] + [llength [$net getBTerms]]}}]
    if {{$pins >= 2 && [$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "unrouted nets $unrouted"
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def find(pattern, text, what, last=False, flags=re.MULTILINE):
    found = re.findall(pattern, text, flags)
    if not found:
        fail(f"cannot read {what}")
    return found[-1] if last else found[0]


def metric(metrics, key):
    if key not in metrics:
        fail(f"metric {key} is missing")
    return float(metrics[key])


def run(command, log, env=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=WORK, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = read(log).splitlines()[-20:]
        fail(f"{command[0]} failed with status {status}, last lines of {log.relative_to(ROOT)}:\n" + "\n".join(tail))


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = os.environ.get("PDK_ROOT")
    if not (flow_home / "Makefile").is_file():
        fail(f"no flow in {flow_home}")
    if not pdk_root:
        fail("PDK_ROOT is not set")

    # Fresh run folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    logs = WORK / "logs" / "sky130hd" / DESIGN / "base"
    reports = WORK / "reports" / "sky130hd" / DESIGN / "base"
    results = WORK / "results" / "sky130hd" / DESIGN / "base"

    # The flow runs the same way from a shell or from the project's Makefile.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["FLOW_HOME"] = str(flow_home)
    start = time.monotonic()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={WORK}", "finish"], WORK / "flow.log", env)
    flow_seconds = time.monotonic() - start

    # Routing, antennas
    route = json.loads(read(logs / "5_2_route.json"))
    drc_report = read(reports / "5_route_drc.rpt")
    drc = max(len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE)),
              int(metric(route, "detailedroute__route__drc_errors")))
    route_log = read(logs / "5_2_route.log")
    antenna_nets = int(find(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log, "the antenna check", last=True))
    antenna_pins = int(find(r"\[INFO ANT-0001\] Found (\d+) pin violations", route_log, "the antenna check", last=True))
    antennas = max(antenna_nets, int(metric(route, "detailedroute__antenna__violating__nets")))

    # Timing at each corner
    liberty_dir = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    setup, hold, unrouted = {}, {}, None
    for corner, liberty in LIBERTY.items():
        script = WORK / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(liberty=liberty_dir / liberty, results=results,
                                            sdc=FLOW_DIR / f"{DESIGN}.sdc"))
        log = WORK / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-threads", "2", "-exit", str(script)], log)
        text = read(log)
        if re.search(r"^\[ERROR", text, re.MULTILINE):
            fail(f"errors in {log.relative_to(ROOT)}")
        setup[corner] = float(find(r"^worst slack max (-?[\d.]+)$", text, f"the setup slack at {corner}"))
        hold[corner] = float(find(r"^worst slack min (-?[\d.]+)$", text, f"the hold slack at {corner}"))
        unrouted = int(find(r"^unrouted nets (\d+)$", text, "the unrouted nets"))

    # Power at the typical corner, area and cells
    final = read(reports / "6_finish.rpt")
    power_section = find(r"^Corner: typical\n(.*?)^Total\s+([^\n]*)", final, "the typical power", last=True,
                         flags=re.MULTILINE | re.DOTALL)[1]
    power_w = float(power_section.split()[3])
    finish = json.loads(read(logs / "6_report.json"))
    cells = int(metric(finish, "finish__design__instance__count__stdcell"))
    area = metric(finish, "finish__design__core__area")

    for corner in LIBERTY:
        print(f"{corner} corner: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")
    print(f"routing: {drc} DRC, {antennas} antenna nets ({antenna_pins} pins), {unrouted} unrouted nets")
    print(f"flow wall time {flow_seconds:.0f} s")
    print(f"violations = {drc + antennas + unrouted}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"power_uw = {power_w * 1e6:.1f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")


if __name__ == "__main__":
    main()
