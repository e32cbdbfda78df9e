import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("int2_loop", Path(__file__).parent.parent / "benches" / "int2_loop.py")
int2_loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(int2_loop)

FREQUENCY = np.logspace(3, 10, 2801)


def integrator_with_pole(gain, corner, pole):
    return gain / (1j * FREQUENCY / corner) / (1 + 1j * FREQUENCY / pole)


def test_margin_of_a_known_loop():
    # |T| = 1 where the pole sits when gain * corner / pole = sqrt(2), so the margin is 45 degrees
    pole = 50e6
    loop = integrator_with_pole(np.sqrt(2), pole, pole)
    ugf, margin = int2_loop.margin(FREQUENCY, loop)
    assert ugf == pytest.approx(pole, rel=0.005)
    assert margin == pytest.approx(45.0, abs=0.2)


def test_margin_of_a_single_pole_loop():
    loop = 1000 / (1 + 1j * FREQUENCY / 1e4)
    ugf, margin = int2_loop.margin(FREQUENCY, loop)
    assert ugf == pytest.approx(1e7, rel=0.005)
    assert margin == pytest.approx(90.06, abs=0.1)


def test_margin_of_an_inverted_loop_is_negative():
    pole = 50e6
    ugf, margin = int2_loop.margin(FREQUENCY, -integrator_with_pole(np.sqrt(2), pole, pole))
    assert margin < 0


def test_margin_without_a_crossing_is_nan():
    ugf, margin = int2_loop.margin(FREQUENCY, np.full(FREQUENCY.shape, 10.0 + 0j))
    assert np.isnan(ugf) and np.isnan(margin)


def test_common_mode_ratio_of_a_known_two_port():
    # z = inverse of [[y11, y12], [y21, y22]]; the ratio is -y12 y21 / (y11 y22)
    y = np.array([[2.0, -0.5], [-3.0, 1.5]])
    z = np.linalg.inv(y)
    c = {"cmc": np.array([z[0, 0]]), "y2c": np.array([z[1, 0]])}
    d = {"cmc": np.array([z[0, 1]]), "y2c": np.array([z[1, 1]])}
    assert int2_loop.common_mode_ratio(c, d)[0] == pytest.approx(-(-0.5 * -3.0) / (2.0 * 1.5))


def test_missing_data_fails(tmp_path):
    with pytest.raises(OSError):
        int2_loop.load("phi1", "ida", folder=tmp_path)
