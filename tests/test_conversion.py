import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import conversion  # noqa: E402
import simulation  # noqa: E402

CASES = Path(__file__).parent / "cases" / "decide"
NAMES = ["t_rel", "t_end", "flag_v", "key_v", "idd_ma"]


def test_figures_from_a_log():
    found = simulation.figures((CASES / "run.log").read_text(), NAMES)
    assert found == {"t_rel": 7.262e-07, "t_end": 3.1264e-06, "flag_v": 1.79, "key_v": 1.795, "idd_ma": 1.12}


@pytest.mark.parametrize("name", ["garbled.log", "missing.log", "error.log"])
def test_bad_logs_fail(name):
    with pytest.raises(simulation.BenchError):
        simulation.figures((CASES / name).read_text(), NAMES)


def test_decision_counts_cycles_from_release():
    assert conversion.decision(2e-3, 7.262e-07, 3.1264e-06, 1.79, 1.795, 1.8) == (48, 1)


def test_decision_with_the_wrong_bit():
    assert conversion.decision(-2e-3, 7.262e-07, 3.1264e-06, 1.79, 1.795, 1.8) == (48, 0)
    assert conversion.decision(-2e-3, 7.262e-07, 3.1264e-06, 1.79, 0.01, 1.8) == (48, 1)


def test_decision_without_a_flag_is_never_correct():
    assert conversion.decision(2e-3, 7.262e-07, 4.8262e-06, 0.0, 1.795, 1.8) == (82, 0)


def test_decision_after_the_end_fails():
    with pytest.raises(simulation.BenchError):
        conversion.decision(2e-3, 3e-6, 1e-6, 1.79, 1.795, 1.8)


def test_deviation_from_the_drop():
    # 0.4 V across the chains: 1 % deviation gives 4 mV, so 2 mV needs 0.5 %
    assert conversion.deviation(2e-3, 0.0, 4e-3) == pytest.approx(0.005)
    assert conversion.deviation(-0.25e-3, 1e-5, 2e-3 + 1e-5) == pytest.approx(-0.00125)


def test_deviation_with_a_dead_bridge_fails():
    with pytest.raises(simulation.BenchError):
        conversion.deviation(2e-3, 1e-3, 1e-3)
    with pytest.raises(simulation.BenchError):
        conversion.deviation(2e-3, 1e-3, -1e-3)


INLINE = CASES / "inline"


def test_inline_drops_circuits_the_netlist_defines():
    text = simulation.inline(INLINE / "benches" / "deck.sp", {"listed"})
    assert ".subckt parent" in text
    assert ".subckt listed" not in text
    assert "rpart a b 1k" in text
    assert ".include" not in text


def test_inline_keeps_circuits_the_netlist_lacks():
    text = simulation.inline(INLINE / "benches" / "deck.sp", set())
    assert ".subckt listed" in text and ".subckt parent" in text


def test_inline_refuses_a_loop():
    with pytest.raises(simulation.BenchError):
        simulation.inline(INLINE / "benches" / "loop.inc", set())


def test_inline_fails_on_a_missing_file(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nothing.inc\n")
    with pytest.raises(FileNotFoundError):
        simulation.inline(deck, set())
