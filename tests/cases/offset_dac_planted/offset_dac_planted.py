"""Offset bench with a planted 1 uA excess on the DAC's +1 sink, against the whole loop in the model.

The offset deck runs with the planted sink on nominal devices. The real-number model, with the
loop and noise parameters measured here, finds its threshold input with and without the same
excess on its +1 current, and the share of cycles that the planted loop spends at +1 and at -1 at
its threshold. The deck's DAC offset, taken at that share, must be the negative of the shift.
"""

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from simulation import BenchError, figures, inline, run_deck, subcircuits  # noqa: E402
from loop_parameters import OFFSET_FIGURES, dac_share, measure, measure_noise  # noqa: E402
from model.harness import CELLS, HarnessError, run  # noqa: E402

DECK_FIGURES = OFFSET_FIGURES + ["dac_share", "planted_dac_ua", "vos_dac_mv"]
READS = 20
# An input counts once a quarter of its reads decide. Inputs with fewer lie inside the undecided
# band, where one or two decided reads would place a crossing anywhere in it.
DECIDED_READS = READS // 4
NOISE_SEED = 31
SHARE_SEED = 5
# 0.1 mV steps, wide enough for the whole excess at a share of one half
COARSE = (-0.75e-3, 0.75e-3)
COARSE_POINTS = CELLS
FINE_POINTS = 4 * CELLS


def grid(low, high, points):
    return [low + (high - low) * index / (points - 1) for index in range(points)]


def ones_shares(folder, name, parameters, inputs, seed):
    """Share of ones among the decided reads at each input, None where too few decided."""
    if not inputs or len(inputs) % CELLS:
        raise BenchError(f"{len(inputs)} inputs do not fill whole columns of {CELLS}")
    columns = [inputs[start:start + CELLS] for start in range(0, len(inputs), CELLS)]
    ones = [0] * len(inputs)
    decided = [0] * len(inputs)
    for read in run(folder, name, parameters, [(0.0, column) for column in columns], READS, seed, noise=True):
        for cell in range(CELLS):
            bit = read.bit(cell)
            if bit is not None:
                decided[read.die * CELLS + cell] += 1
                ones[read.die * CELLS + cell] += bit
    return [count / total if total >= DECIDED_READS else None for count, total in zip(ones, decided)]


def crossing(inputs, shares):
    """Input at which the share of ones first reaches one half, and the decided inputs either side."""
    points = [(value, share) for value, share in zip(inputs, shares) if share is not None]
    for (low, below), (high, above) in zip(points, points[1:]):
        if below < 0.5 <= above:
            return low + (0.5 - below) * (high - low) / (above - below), (low, high)
    raise BenchError("the share of ones does not cross one half on the grid")


def threshold(shares_at):
    """Threshold input from shares_at(inputs, step), on the coarse grid and then across its crossing."""
    inputs = grid(*COARSE, COARSE_POINTS)
    _, bracket = crossing(inputs, shares_at(inputs, "coarse"))
    inputs = grid(*bracket, FINE_POINTS)
    value, _ = crossing(inputs, shares_at(inputs, "fine"))
    return value


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    defined = subcircuits(netlist)

    deck = figures(run_deck(inline(HERE / "offset_dac_planted.sp", defined), "planted", folder, header, netlist), DECK_FIGURES)

    # Model at this corner, as the keystats bench measures it. The planted deck stands in for the
    # offset bench, since its window, DAC current and Gm leave the planted sink out, and the offset
    # that the sink moves is set to zero below.
    parameters, _ = measure(folder, header, netlist, offset=deck)
    parameters["noise_white_v"], parameters["flicker_corner_hz"] = measure_noise(folder, header, netlist)
    parameters["offset_v"] = 0.0
    share_up, share_down = dac_share(folder, parameters, SHARE_SEED)

    # thresholds without and with the excess, on the same noise
    planted = {**parameters, "idac_up_excess_a": deck["planted_dac_ua"] * 1e-6}
    nominal_input = threshold(lambda inputs, step: ones_shares(folder, f"nominal_{step}", parameters, inputs, NOISE_SEED))
    planted_input = threshold(lambda inputs, step: ones_shares(folder, f"planted_{step}", planted, inputs, NOISE_SEED))
    expected = -1e3 * (planted_input - nominal_input)

    # the planted loop's own share at its threshold
    planted_up, planted_down = dac_share(folder, planted, SHARE_SEED, vin=planted_input, name="dac_share_planted")

    # The deck's DAC term is linear in its share, so it is taken at the planted loop's own share.
    # A DAC error as large as the plant raises the share from its zero-input value.
    loop_share = (planted_up + planted_down) / 2
    if deck["dac_share"] <= 0:
        raise BenchError("the deck used no share of +1 and -1 cycles")
    at_loop_share = deck["vos_dac_mv"] * loop_share / deck["dac_share"]

    print(f"duty = {deck['duty']:.6g}")
    print(f"gm_ms = {deck['gm_ms']:.6g}")
    print(f"noise_white_nv = {parameters['noise_white_v'] * 1e9:.4g}")
    print(f"flicker_corner_hz = {parameters['flicker_corner_hz']:.4g}")
    print(f"share_up = {share_up:.4g}")
    print(f"share_down = {share_down:.4g}")
    print(f"dac_share = {deck['dac_share']:.4g}")
    print(f"planted_share_up = {planted_up:.4g}")
    print(f"planted_share_down = {planted_down:.4g}")
    print(f"threshold_uv = {nominal_input * 1e6:.4g}")
    print(f"threshold_planted_uv = {planted_input * 1e6:.4g}")
    print(f"vos_dac_mv = {deck['vos_dac_mv']:.6g}")
    print(f"vos_dac_at_loop_share_mv = {at_loop_share:.6g}")
    print(f"vos_dac_expected_mv = {expected:.6g}")
    print(f"planted_error_mv = {abs(at_loop_share - expected):.6g}")

if __name__ == "__main__":
    try:
        main()
    except (BenchError, HarnessError, KeyError, ValueError) as error:
        print(f"offset_dac_planted: {error}", file=sys.stderr)
        sys.exit(1)
