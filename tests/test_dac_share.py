import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop_parameters  # noqa: E402
from model import harness  # noqa: E402

SPEC = importlib.util.spec_from_file_location("offset_dac_planted", ROOT / "tests" / "cases" / "offset_dac_planted" / "offset_dac_planted.py")
planted = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(planted)

CASES = ROOT / "tests" / "cases" / "dac_share"
TYPICAL = ROOT / "tests" / "cases" / "model" / "typical.params"


def parameters(**changes):
    return {**harness.read_parameters(TYPICAL), **changes}


# Quantizer counts of a run's log

def test_counts_of_a_known_log():
    assert harness.quantizer_counts(CASES / "counts.log") == (163520, 22692, 22722)


@pytest.mark.parametrize("name", ["missing.log", "garbled.log", "repeated.log", "overcounted.log"])
def test_bad_counts_are_refused(name):
    with pytest.raises(harness.HarnessError):
        harness.quantizer_counts(CASES / name)


def test_share_of_a_known_log(monkeypatch, tmp_path):
    def copy_log(folder, name, *arguments, **options):
        (Path(folder) / f"{name}.log").write_text((CASES / "counts.log").read_text())

    monkeypatch.setattr(loop_parameters, "run", copy_log)
    up, down = loop_parameters.dac_share(tmp_path, parameters(), 5)
    assert up == pytest.approx(22692 / 163520)
    assert down == pytest.approx(22722 / 163520)


def test_named_share_runs_keep_their_own_logs(monkeypatch, tmp_path):
    names = []

    def copy_log(folder, name, *arguments, **options):
        names.append(name)
        (Path(folder) / f"{name}.log").write_text((CASES / "counts.log").read_text())

    (tmp_path / "dac_share.log").write_text("counted_cycles = 10\nup_cycles = 1\ndown_cycles = 1\n")
    monkeypatch.setattr(loop_parameters, "run", copy_log)
    assert loop_parameters.dac_share(tmp_path, parameters(), 5, name="planted") == pytest.approx((22692 / 163520, 22722 / 163520))
    assert names == ["planted"]
    assert (tmp_path / "dac_share.log").read_text().startswith("counted_cycles = 10")


def test_share_without_counted_cycles_fails(monkeypatch, tmp_path):
    def empty_log(folder, name, *arguments, **options):
        (Path(folder) / f"{name}.log").write_text("counted_cycles = 0\nup_cycles = 0\ndown_cycles = 0\n")

    monkeypatch.setattr(loop_parameters, "run", empty_log)
    with pytest.raises(loop_parameters.BenchError):
        loop_parameters.dac_share(tmp_path, parameters(), 5)


def test_share_needs_noise(tmp_path):
    with pytest.raises(loop_parameters.BenchError):
        loop_parameters.dac_share(tmp_path, parameters(noise_white_v=0.0), 5)


def test_share_of_the_typical_loop(binary, tmp_path):
    # The noisy loop at zero input holds q at 0 in most cycles and at +1 and -1 alike in the rest
    up, down = loop_parameters.dac_share(tmp_path, parameters(), 5)
    assert 0.1 < up < 0.2
    assert down == pytest.approx(up, abs=0.01)


# Threshold finder

def logistic_shares(center, width=4e-6, band=18e-6):
    """Shares of ones around center, undecided within band of it."""
    def shares_at(inputs, step):
        return [None if abs(value - center) < band else 1 / (1 + math.exp(-(value - center) / width)) for value in inputs]
    return shares_at


@pytest.mark.parametrize("center", [0.2135e-3, -0.1e-3, 0.0])
def test_threshold_of_a_known_curve(center):
    # The fine grid steps 1.6 uV, and a factor of 2 or a swapped sign would miss by 100 uV or more
    assert planted.threshold(logistic_shares(center)) == pytest.approx(center, abs=2e-6)


def test_threshold_off_the_grid_fails():
    with pytest.raises(planted.BenchError):
        planted.threshold(logistic_shares(1e-3))


def test_threshold_of_a_model_offset(binary, tmp_path):
    # With 100 uV of offset in the loop the reads split at -100 uV of input
    loop = parameters(offset_v=100e-6)
    found = planted.threshold(lambda inputs, step: planted.ones_shares(tmp_path, step, loop, inputs, 31))
    assert found == pytest.approx(-100e-6, abs=10e-6)


# DAC imbalance in the model

def test_up_excess_moves_only_the_up_step(binary, tmp_path):
    # At +2 mV the loop uses +1 and 0 alone, and at -2 mV -1 and 0 alone, so an excess on the +1
    # current slows the positive conversion and leaves the negative one as it was.
    column = [(0.0, [2e-3, -2e-3] * (harness.CELLS // 2))]
    even = harness.run(tmp_path, "even", parameters(), column, 1, 1, noise=False)[0]
    excess = harness.run(tmp_path, "excess", parameters(idac_up_excess_a=3.3e-6), column, 1, 1, noise=False)[0]
    assert even.cycles[0] == even.cycles[1]
    assert excess.cycles[0] > 1.2 * even.cycles[0]
    assert excess.cycles[1] == even.cycles[1]
    assert (excess.bit(0), excess.bit(1)) == (1, 0)
