import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path("tests/cases/model")
SOURCES = ["rtl/keyread_ctrl.sv", "model/keyread_analog.sv", "model/keystats_tb.sv"]


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "keystats.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", "model", "-o", str(binary)] + SOURCES, cwd=ROOT, check=True)
    return binary


def run(harness, *arguments):
    return subprocess.run(["vvp", "-n", str(harness)] + list(arguments), cwd=ROOT, capture_output=True, text=True)


def read(harness, tmp_path, params="typical.params", cells="half_millivolt.cells", extra=()):
    out = tmp_path / "reads.txt"
    result = run(harness, f"+params={CASES / params}", f"+cells={CASES / cells}", f"+out={out}", *extra)
    return result, out


def test_half_millivolt_both_signs(harness, tmp_path):
    result, out = read(harness, tmp_path, extra=["+reads=1", "+noise=0"])
    assert result.returncode == 0, result.stdout + result.stderr
    fields = out.read_text().split()
    assert fields[:4] == ["0", "0", "5555", "0000"]

    # sqrt(768 * 6 mV / 0.5 mV) = 96 cycles, and a factor of 2 in VFS would move it by 40 %
    cycles = [int(field) for field in fields[4:]]
    assert len(cycles) == 16
    assert all(abs(count - 96) <= 4 for count in cycles), cycles


def test_noise_is_reproducible(harness, tmp_path):
    first, out = read(harness, tmp_path, extra=["+reads=2", "+seed=5"])
    assert first.returncode == 0, first.stdout + first.stderr
    text = out.read_text()
    second, out = read(harness, tmp_path, extra=["+reads=2", "+seed=5"])
    assert second.returncode == 0
    assert out.read_text() == text
    assert len(text.splitlines()) == 2


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    assert match, f"{name} not printed"
    return float(match.group(1))


def test_white_noise_variance(harness):
    result = run(harness, f"+params={CASES / 'typical.params'}", "+draws=200000", "+seed=3")
    assert result.returncode == 0, result.stdout + result.stderr
    variance = figure(result.stdout, "white_variance_v2")
    expected = figure(result.stdout, "white_variance_set_v2")

    # 16.12 nV/sqrt(Hz) over 25 ns: (16.12e-9)^2 / 50e-9
    assert expected == pytest.approx(16.12e-9 ** 2 / 50e-9, rel=1e-6)
    assert variance == pytest.approx(expected, rel=0.03)
    assert abs(figure(result.stdout, "white_mean_v")) < 5 * math.sqrt(expected / 200000)


@pytest.mark.parametrize("params, message", [
    ("garbled.params", "expected 'name value'"),
    ("missing.params", "'flicker_corner_hz' is missing"),
    ("unknown.params", "unknown parameter 'gain_v'"),
    ("absent.params", "cannot open"),
])
def test_bad_parameter_files_stop_the_run(harness, tmp_path, params, message):
    result, out = read(harness, tmp_path, params=params, extra=["+noise=0"])
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not out.exists()


def test_short_cells_line_stops_the_run(harness, tmp_path):
    result, out = read(harness, tmp_path, cells="short_line.cells", extra=["+noise=0"])
    assert result.returncode != 0
    assert "17 fields" in result.stdout + result.stderr
