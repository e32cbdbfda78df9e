"""Whole-circuit conversion of one or two cells, shared by the decide, model and keystats benches."""

import math
import re
import resource

from simulation import ROOT, BenchError, figures, run_deck

PERIOD = 50e-9
DEVIATION_STEP = 0.01


def deviation(vin, vin_zero, vin_unit):
    """Chain deviation that applies vin, from two operating points at 0 and DEVIATION_STEP."""
    slope = (vin_unit - vin_zero) / DEVIATION_STEP
    if not math.isfinite(slope) or slope <= 0:
        raise BenchError(f"the bridge does not respond to the chain deviation (slope {slope:g} V)")
    return vin / slope


def decision(vin, t_release, t_end, flag_v, key_v, vdd):
    """Cycles from the release of int_rst to the end of the run, and whether the bit is right and flagged."""
    if t_end <= t_release:
        raise BenchError("the run ended before the integrators were released")
    cycles = round((t_end - t_release) / PERIOD)
    flagged = flag_v > vdd / 2
    bit = 1 if key_v > vdd / 2 else 0
    correct = int(flagged and bit == (1 if vin > 0 else 0))
    return cycles, correct


NAMES = ["t_rel", "t_end", "flag_v", "key_v", "t_rel2", "flag2_v", "key2_v", "q_sum", "cm_release_v", "gm_cm_release_v",
         "int1_cm_release_v", "vin_applied_mv", "idd_ma", "gm_low_min_v"]


def link_logic(folder):
    """The compiled logic beside the decks, where d_cosim looks for it."""
    link = folder / "keyread_ctrl.vvp"
    target = ROOT / "build" / "cosim" / "keyread_ctrl.vvp"
    if not (link.is_symlink() and link.resolve() == target.resolve()):
        link.unlink(missing_ok=True)
        link.symlink_to(target)


def conversion(vin, folder, header, netlist, cells=1, cycles=0, tag=""):
    """Drop figures, chain deviation, the conversion's figures and its CPU seconds a cycle."""
    drop_body = (ROOT / "benches" / "decide_drop.sp").read_text()
    found = figures(run_deck(drop_body, f"drop{tag}", folder, header, netlist), ["drop_v", "cm_v", "vin_zero", "vin_unit"])
    dev = deviation(vin, found["vin_zero"], found["vin_unit"])

    link_logic(folder)
    body = (ROOT / "benches" / "decide.sp").read_text()
    body = re.sub(r"(?m)^\.param vin=.*$", f".param vin={vin!r}", body)
    body = re.sub(r"(?m)^\.param dev=.*$", f".param dev={dev!r}", body)
    if cells == 2:
        body = re.sub(r"(?m)^\.param dev=.*$", f".param dev={4 * dev!r}", body)
        body = re.sub(r"(?m)^\.param dev2=.*$", f".param dev2={-dev!r}", body)
        body = re.sub(r"(?m)^\.param cells=.*$", ".param cells=2", body)
        body = body.replace("stop when v(ctl_sel1) > 1.5", "stop when v(ctl_sel2) > 1.5")
    if cycles:
        body = re.sub(r"(?m)^\.param t_stop=.*$", f".param t_stop={{t_release + {cycles + 0.5} * 50n}}", body)
        body = body.replace("stop when v(ctl_sel1) > 1.5", "")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = figures(run_deck(body, f"decide{tag}", folder, header, netlist), NAMES)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return found, dev, result, seconds / (result["t_end"] / PERIOD)
