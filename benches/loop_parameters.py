"""The model's loop parameters at one corner, from the offset bench, the loop bench and int2's capacitors."""

import math
import re
import sys
from pathlib import Path

from simulation import ROOT, BenchError, figures, inline, run_deck, subcircuits

sys.path.insert(0, str(ROOT))
from model.harness import CELLS, quantizer_counts, run  # noqa: E402

PERIOD = 50e-9
OFFSET_FIGURES = ["window_ns", "duty", "idac_ua", "gm_ms", "vfs_mv", "vos_mv"]
LOOP_FIGURES = ["balance_uv", "vq_mv", "dc_gain", "ramp_v_per_us", "y1_limit_v"]
NOISE_FIGURES = ["density_1mhz_nv", "density_10hz_nv"]
# The loop bench's ramp is for 1 mV past the balance
RAMP_INPUT = 1e-3
# Reads of the zero-input column that gives the DAC's share, about 160,000 cycles
SHARE_READS = 20


def capacitor_areas(netlist_text, cell):
    """(node, node, w * l) of every MIM capacitor of one subcircuit, from the netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    found = []
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("x") or "cap_mim" not in fields[3].lower():
            continue
        sizes = dict(re.findall(r"(?i)\b([wl])\s*=\s*([0-9.eE+-]+)", line))
        sizes = {key.lower(): value for key, value in sizes.items()}
        if set(sizes) != {"w", "l"}:
            raise BenchError(f"{cell}: no w and l in '{line.strip()}'")
        found.append((fields[1].lower(), fields[2].lower(), float(sizes["w"]) * float(sizes["l"])))
    return found


def int2_ratios(netlist_text):
    """Cs/Ci and Cff/Ci of int2, as ratios of capacitor area (its capacitors are equal units)."""
    total = {"ci": 0.0, "cs": 0.0, "cff": 0.0}
    for first, second, area in capacitor_areas(netlist_text, "int2"):
        pair = {first, second}
        if pair in ({"vga", "y2p"}, {"vgb", "y2n"}):
            total["ci"] += area
        elif pair in ({"slp", "srp"}, {"sln", "srn"}):
            total["cs"] += area
        elif pair in ({"y1p", "vgb"}, {"y1n", "vga"}):
            total["cff"] += area
    if not all(total.values()):
        raise BenchError(f"int2's capacitors were not all found: {total}")
    return total["cs"] / total["ci"], total["cff"] / total["ci"]


def measure(folder, header, netlist, tag="", offset=None):
    """Parameters of the model (SI units) and the bench figures behind them.

    offset holds the figures of an offset bench that has run already, in place of a run here.
    """
    defined = subcircuits(netlist)
    if offset is None:
        offset = run_deck(inline(ROOT / "benches" / "offset.sp", defined), f"offset{tag}", folder, header, netlist)
        offset = figures(offset, OFFSET_FIGURES)
    else:
        offset = {name: offset[name] for name in OFFSET_FIGURES}
    loop = figures(run_deck(inline(ROOT / "benches" / "model_blocks.sp", defined), f"loop{tag}", folder, header, netlist), LOOP_FIGURES)
    if loop["dc_gain"] <= 0:
        raise BenchError("the loop bench found no DC gain within y1's linear range")
    if loop["ramp_v_per_us"] <= 0 or offset["gm_ms"] <= 0:
        raise BenchError("int1 does not ramp up for a positive input")
    if loop["y1_limit_v"] <= 0:
        raise BenchError("y1 does not change sign across the balance")
    cs_ratio, cff_ratio = int2_ratios(Path(netlist).read_text())

    gm = offset["gm_ms"] * 1e-3
    parameters = {
        "period_s": PERIOD,
        "gm_s": gm,
        "cint_f": gm * RAMP_INPUT / (loop["ramp_v_per_us"] * 1e6),
        "dc_gain": loop["dc_gain"],
        "idac_a": offset["idac_ua"] * 1e-6,
        "idac_up_excess_a": 0.0,
        "window_s": offset["window_ns"] * 1e-9,
        "cs_ratio": cs_ratio,
        "cff_ratio": cff_ratio,
        "vq_up_v": loop["vq_mv"] * 1e-3,
        "vq_dn_v": -loop["vq_mv"] * 1e-3,
        "offset_v": offset["vos_mv"] * 1e-3,
        "noise_white_v": 0.0,
        "flicker_corner_hz": 0.0,
        "y1_limit_v": loop["y1_limit_v"],
    }
    return parameters, {**offset, **loop}


def printed(parameters):
    """The parameters as figures, in the units of the datasheet."""
    return {
        "gm_ms": parameters["gm_s"] * 1e3,
        "cint_pf": parameters["cint_f"] * 1e12,
        "dc_gain": parameters["dc_gain"],
        "idac_ua": parameters["idac_a"] * 1e6,
        "window_ns": parameters["window_s"] * 1e9,
        "vfs_mv": parameters["idac_a"] * parameters["window_s"] / (parameters["gm_s"] * parameters["period_s"]) * 1e3,
        "cs_ratio": parameters["cs_ratio"],
        "cff_ratio": parameters["cff_ratio"],
        "vq_mv": parameters["vq_up_v"] * 1e3,
        "offset_uv": parameters["offset_v"] * 1e6,
        "y1_limit_v": parameters["y1_limit_v"],
    }


def noise_parameters(density_1mhz_nv, density_10hz_nv):
    """White density (V/rtHz) and flicker corner (Hz) of density^2 = white^2 (1 + corner/f)."""
    high, low = (density_1mhz_nv * 1e-9) ** 2, (density_10hz_nv * 1e-9) ** 2
    if not high > 0 or not low > high:
        raise BenchError(f"the noise densities ({density_10hz_nv} nV at 10 Hz, {density_1mhz_nv} nV at 1 MHz) show no flicker slope")
    flicker = (low - high) / (1 / 10 - 1 / 1e6)
    white = high - flicker / 1e6
    return math.sqrt(white), flicker / white


def measure_noise(folder, header, netlist, tag=""):
    """White density and flicker corner of the model, from the noise bench at 1 MHz and 10 Hz."""
    body = inline(ROOT / "benches" / "noise.sp", subcircuits(netlist))
    noise = figures(run_deck(body, f"noise{tag}", folder, header, netlist), NOISE_FIGURES)
    return noise_parameters(noise["density_1mhz_nv"], noise["density_10hz_nv"])


def dac_share(folder, parameters, seed, vin=0.0, name="dac_share"):
    """Shares (up, down) of counted cycles at q = +1 and -1, from the noisy model on a column at vin (zero offset)."""
    if parameters["noise_white_v"] <= 0:
        raise BenchError("the DAC's share needs the input noise, and noise_white_v is not positive")
    run(folder, name, {**parameters, "offset_v": 0.0}, [(0.0, [vin] * CELLS)], SHARE_READS, seed, noise=True)
    counted, up, down = quantizer_counts(Path(folder) / f"{name}.log")
    if counted == 0:
        raise BenchError("the share run counted no cycle")
    return up / counted, down / counted
