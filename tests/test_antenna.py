import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("antenna", Path(__file__).parent.parent / "layout" / "antenna.py")
antenna = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(antenna)

CASES = Path(__file__).parent / "cases" / "antenna"
RCFILE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def log(name):
    return (CASES / name).read_text()


def test_clean_log_has_no_violation():
    assert antenna.read_log(log("clean.log")) == (0, 0, [])


def test_violation_log_reports_one_net():
    violations, feedback, problems = antenna.read_log(log("violation.log"))
    assert (violations, feedback, problems) == (1, 7, [])


def test_unfinished_check_fails():
    text = log("clean.log").replace("antennacheck finished.\n", "")
    assert antenna.read_log(text)[2] == ["antennacheck did not finish"]


def test_missing_or_garbled_feedback_count_fails():
    for text in (log("clean.log").replace("antenna: feedback 0\n", ""),
                 log("clean.log").replace("antenna: feedback 0", "antenna: feedback none")):
        assert antenna.read_log(text)[2] == ["no feedback count"]


def test_cell_that_was_not_loaded_fails():
    assert "the cell was not loaded" in antenna.read_log("antennacheck finished.\nantenna: feedback 0\n")[2]


@pytest.fixture(scope="module")
def long_gate(tmp_path_factory):
    folder = tmp_path_factory.mktemp("long_gate")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), str(CASES / "long_gate.tcl")],
                   cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    gds = folder / "long_gate.gds"
    assert gds.is_file()
    return gds


def test_long_gate_fails(long_gate, tmp_path, capsys):
    assert antenna.main([str(long_gate), "long_gate", str(tmp_path), "--rcfile", str(RCFILE)]) == 1
    assert "long_gate: 1 violations" in capsys.readouterr().out


def test_cell_missing_from_gds_fails(long_gate, tmp_path, capsys):
    assert antenna.main([str(long_gate), "nocell", str(tmp_path), "--rcfile", str(RCFILE)]) == 1
    assert "cannot read the check" in capsys.readouterr().out


def test_missing_files_fail(long_gate, tmp_path):
    assert antenna.main([str(tmp_path / "none.gds"), "long_gate", str(tmp_path), "--rcfile", str(RCFILE)]) == 1
    assert antenna.main([str(long_gate), "long_gate", str(tmp_path), "--rcfile", str(tmp_path / "none")]) == 1
