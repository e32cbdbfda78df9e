import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import die_agreement  # noqa: E402

CASE = ROOT / "tests" / "cases" / "die_agreement" / "run"


def test_known_differences():
    rows = die_agreement.compare(die_agreement.offset_samples(CASE), die_agreement.die_offsets(CASE))
    assert len(rows) == 4
    by_key = {(vdd, temp, seed): difference for vdd, temp, seed, _, _, difference in rows}
    assert by_key[(1.8, 27.0, 1)] == pytest.approx(0.008, abs=1e-6)
    assert by_key[(1.62, -40.0, 2)] == pytest.approx(0.1, abs=1e-6)
    assert max(abs(value) for value in by_key.values()) == pytest.approx(0.1, abs=1e-6)


def test_the_die_minus_the_bench():
    samples = {(1.8, 27.0): {1: 10.0, 2: -5.0}}
    assert [row[-1] for row in die_agreement.compare(samples, {(1.8, 27.0): {1: 12.0, 2: -9.0}})] == [2.0, -4.0]
    assert [row[-1] for row in die_agreement.compare({(1.8, 27.0): {1: 12.0, 2: -9.0}}, {(1.8, 27.0): samples[(1.8, 27.0)]})] == [-2.0, 4.0]


def test_condition_of_a_folder():
    assert die_agreement.condition("tt_temp_-40_vdd_1.62_sample_3") == (1.62, -40.0)
    assert die_agreement.condition("tt_sample_3") == (1.8, 27.0)


def test_missing_sample_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "offset-range" / "spec" / "offset" / "tt_temp_-40_vdd_1.62_sample_2")
    with pytest.raises(die_agreement.AgreementError):
        die_agreement.compare(die_agreement.offset_samples(tmp_path / "run"), die_agreement.die_offsets(tmp_path / "run"))


def test_garbled_log_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "offset" / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("vos_mv = garbled\n")
    with pytest.raises(die_agreement.AgreementError):
        die_agreement.offset_samples(tmp_path / "run")


def test_keystats_without_die_offsets_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "keystats" / "spec" / "keystats" / "tt" / "command.log").write_text("offset_sigma_mv = 0.3\n")
    with pytest.raises(die_agreement.AgreementError):
        die_agreement.die_offsets(tmp_path / "run")
