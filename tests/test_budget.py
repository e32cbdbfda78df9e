import math
from pathlib import Path

import pytest

from model import budget
from model.budget import BudgetError, Loop

CASES = Path(__file__).parent / "cases" / "budget"


# Decision arithmetic
@pytest.mark.parametrize("vin, cycles", [(0.25e-3, 136), (0.5e-3, 96), (2e-3, 48), (-2e-3, 48)])
def test_ideal_cycles_at_six_millivolts(vin, cycles):
    assert budget.ideal_cycles(vin, 6e-3) == cycles


def test_ideal_cycles_follow_the_full_scale():
    assert budget.ideal_cycles(0.25e-3, 12e-3) == 192
    assert budget.ideal_cycles(0.25e-3, 3e-3) == 96


def test_smallest_deciding_input():
    vin = budget.smallest_deciding_input(6e-3)
    assert vin == pytest.approx(17.6e-6, abs=0.05e-6)
    assert budget.ideal_cycles(vin * 1.0001, 6e-3) == 511
    assert budget.ideal_cycles(vin * 0.99, 6e-3) is None


def test_zero_full_scale_fails():
    with pytest.raises(BudgetError):
        budget.ideal_cycles(1e-3, 0)


# Loop
@pytest.mark.parametrize("vin, bit", [(0.25e-3, 1), (-0.25e-3, 0), (2e-3, 1), (-2e-3, 0)])
def test_loop_sign_and_cycles(vin, bit):
    cycles, decided, _, _ = Loop().convert(vin / 6e-3)
    assert decided == bit
    assert abs(cycles - budget.ideal_cycles(vin, 6e-3)) <= 2


def test_loop_undecided_at_zero():
    cycles, decided, _, _ = Loop().convert(0.0)
    assert (cycles, decided) == (511, None)


def test_loop_offset_sequence_moves_the_decision():
    plain = Loop().convert(0.5e-3 / 6e-3)[0]
    helped = Loop().convert(0.5e-3 / 6e-3, offsets=[0.5e-3 / 6e-3] * 511)[0]
    assert helped < plain


def test_loop_with_swapped_feed_in_fails():
    # A Cff path of the wrong sign makes the loop unstable (design review R2)
    assert budget.loop_score(Loop(ratio_ff=-0.5), budget.loop_inputs()) is None


def test_chosen_loop():
    loop = budget.choose_loop()
    assert (loop.ratio_sample, loop.ratio_ff, loop.threshold_v) == (0.5, 0.5, 0.04)


# Allocations
def test_root_sum_square():
    assert budget.root_sum_square([3.0, 4.0]) == 5.0
    assert budget.root_sum_square([12.0, 3.0]) == pytest.approx(12.369, abs=1e-3)


def test_allocations_fit_the_limits():
    rows = budget.budget({})
    assert [round(row[1], 3) for row in rows] == [12.369, 6.0, 7.3, 0.301, 0.97]
    assert all(row[1] <= row[3] for row in rows if row[3] is not None)


# Figures from a signoff run
def test_read_figures_takes_the_worst_corner():
    figures = budget.read_figures(CASES / "values.csv")
    assert figures == {"input_noise": 16.9623, "bridge_chain_noise": 9.1, "bridge_switch_noise": 6.2, "offset_sigma": 0.31375,
                       "supply_current": 0.700282, "quarter_mv_cycles": 162.0}
    measured = [row[2] for row in budget.budget(figures)]
    assert measured == [16.9623, 9.1, 6.2, 0.31375, 0.700282]


def test_read_figures_in_either_order():
    forward = budget.read_figures(CASES / "values.csv")
    backward = budget.read_figures(CASES / "values_reversed.csv")
    assert forward == backward


@pytest.mark.parametrize("name", ["garbled_number.csv", "three_columns.csv", "not_finite.csv", "no_header.csv"])
def test_garbled_figures_fail(name):
    with pytest.raises(BudgetError):
        budget.read_figures(CASES / name)


def test_missing_figures_fail():
    with pytest.raises(BudgetError):
        budget.read_figures(CASES / "absent.csv")


def test_main_with_missing_file_fails():
    with pytest.raises(BudgetError):
        budget.main([str(CASES / "absent.csv")])


# Measured shares of the blocks (make budget-shares)
SHARES = CASES / "shares"


def test_noise_shares_take_the_worst_corner():
    noise = budget.read_noise_shares(SHARES / "typical" / "noise")
    assert noise == {"gm": 15.5, "int1": 0.31, "dac": 0.02, "other": 0.006, "chains": 6.5, "switches": 7.1}


def test_offset_shares():
    offsets = budget.read_offset_shares(SHARES / "typical" / "offset")
    assert offsets.samples == 4
    assert offsets.sigma["gm"] == pytest.approx(0.3 * math.sqrt(4 / 3), rel=1e-6)
    assert offsets.sigma["int1"] == pytest.approx(0.04 * math.sqrt(4 / 3), rel=1e-6)
    assert offsets.sigma["dac"] == pytest.approx(0.02 * math.sqrt(4 / 3), rel=1e-6)
    assert offsets.sigma["front"] == pytest.approx(0.02, rel=1e-6)
    assert offsets.sigma["all"] == pytest.approx(0.362813, rel=1e-5)
    assert offsets.worst_residual == pytest.approx(0.00015, rel=1e-3)
    assert offsets.root_sum_square() == pytest.approx(math.sqrt(0.12 + 0.04 ** 2 * 4 / 3 + 0.02 ** 2 * 4 / 3 + 0.0004), rel=1e-6)
    assert offsets.expected_spread() == pytest.approx(1 / math.sqrt(6))


def test_share_margins():
    noise = budget.read_noise_shares(SHARES / "typical" / "noise")
    offsets = budget.read_offset_shares(SHARES / "typical" / "offset")
    rows, totals = budget.shares_budget(noise, offsets)
    margins = {item: (allocation, margin) for item, allocation, _, margin in rows}
    assert margins["noise, Gm (uV rms)"] == pytest.approx((12.0, -3.5))
    assert margins["noise, int1 (uV rms)"] == pytest.approx((3.0, 2.69))
    assert margins["noise, DAC idle (uV rms)"] == pytest.approx((3.0, 2.98))
    assert margins["noise, rest of the row (uV rms)"] == (None, None)
    assert margins["noise, bridge chains (uV rms)"] == pytest.approx((6.0, -0.5))
    assert margins["noise, bridge switches (uV rms)"] == pytest.approx((7.3, 0.2))
    assert margins["offset sigma, Gm (mV)"] == pytest.approx((0.28, 0.28 - 0.34641016), rel=1e-6)
    assert margins["offset sigma, int1 (mV)"] == pytest.approx((0.05, 0.05 - 0.04618802), rel=1e-6)
    assert margins["offset sigma, DAC (mV)"] == pytest.approx((0.10, 0.10 - 0.02309401), rel=1e-6)
    assert margins["offset sigma, front (mV)"] == (None, None)
    (_, noise_limit, noise_total, noise_margin), (_, offset_limit, offset_total, offset_margin) = totals
    assert (noise_limit, offset_limit) == (25.0, 0.4)
    assert noise_total == pytest.approx(math.sqrt(15.5 ** 2 + 0.31 ** 2 + 0.02 ** 2 + 0.006 ** 2))
    assert noise_margin == pytest.approx(25.0 - noise_total)
    assert offset_total == pytest.approx(offsets.root_sum_square())
    assert offset_margin == pytest.approx(0.4 - offset_total)


def test_main_prints_the_shares(capsys):
    assert budget.main(["--shares", str(SHARES / "typical")]) == 0
    printed = capsys.readouterr().out
    assert "noise, Gm (uV rms): allocation 12, measured 15.5, margin -3.5" in printed
    assert "offset sigma, Gm (mV): allocation 0.28, measured 0.3464, margin -0.06641" in printed
    assert "offset sigma, front (mV): no allocation, measured 0.02" in printed
    assert "root-sum-square of the blocks / all at once = 0.967, within" in printed
    assert "worst residual of the single-block sum 0.15 uV" in printed


@pytest.mark.parametrize("case, message", [
    ("garbled_noise", "vn_gm_uv = '14x' is not a number"),
    ("zero_noise", "vn_dac_uv is not positive"),
    ("missing_offset", "no value printed for offset_dac_mv"),
    ("garbled_offset", "offset_gm_mv = '-0.3.01' is not a number"),
    ("no_spread", "carry no mismatch"),
    ("one_sample", "1 mismatch samples"),
    ("noise_only", "0 mismatch samples"),
    ("absent", "no noise run"),
])
def test_garbled_shares_fail(case, message, capsys):
    with pytest.raises(BudgetError, match=message):
        budget.main(["--shares", str(SHARES / case)])
    assert capsys.readouterr().out == ""
