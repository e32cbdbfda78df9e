import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("noise_split", Path(__file__).parent.parent / "benches" / "noise_split.py")
noise_split = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise_split)

CASES = Path(__file__).parent / "cases" / "noise"


def shares(name):
    return noise_split.read_raw((CASES / name).read_text())


def test_bridge_is_split_from_the_row():
    core, chains, switches, drive, total = noise_split.split(shares("shares.txt"))
    assert core == pytest.approx(math.sqrt(13) * 1e-6, rel=1e-6)
    assert chains == pytest.approx(4e-6, rel=1e-6)
    assert switches == pytest.approx(1e-6, rel=1e-6)
    assert drive == 0
    assert total == pytest.approx(math.sqrt(30) * 1e-6, rel=1e-6)


def test_shares_that_do_not_add_up_fail():
    with pytest.raises(noise_split.SplitError):
        noise_split.split(shares("unbalanced.txt"))


def test_garbled_file_fails():
    with pytest.raises(noise_split.SplitError):
        shares("garbled.txt")


def test_missing_total_fails():
    values = shares("shares.txt")
    del values["inoise_total"]
    with pytest.raises(noise_split.SplitError):
        noise_split.split(values)


# Blocks of the row
def test_row_is_split_into_blocks():
    found = noise_split.groups(shares("groups.txt"))
    assert found["gm"] == pytest.approx(math.sqrt(10) * 1e-6, rel=1e-6)
    assert found["int1"] == pytest.approx(math.sqrt(5) * 1e-6, rel=1e-6)
    assert found["dac"] == pytest.approx(math.sqrt(0.5) * 1e-6, rel=1e-6)
    assert found["other"] == pytest.approx(1.5e-6, rel=1e-6)


def test_blocks_add_up_to_the_row():
    values = shares("groups.txt")
    core, chains, switches, drive, total = noise_split.split(values)
    assert core == pytest.approx(math.sqrt(17.75) * 1e-6, rel=1e-6)
    assert (chains, switches, drive) == pytest.approx((4e-6, 1e-6, 1e-6), rel=1e-6)
    assert total == pytest.approx(math.sqrt(35.75) * 1e-6, rel=1e-6)
    squares = sum(value ** 2 for value in noise_split.groups(values).values())
    assert math.sqrt(squares) == pytest.approx(core, rel=1e-6)


def test_row_without_a_dac_fails():
    with pytest.raises(noise_split.SplitError, match="dac"):
        noise_split.groups(shares("shares.txt"))


def test_garbled_share_fails():
    with pytest.raises(noise_split.SplitError):
        shares("garbled_value.txt")
