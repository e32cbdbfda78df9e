import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge", Path(__file__).parent.parent / "layout" / "merge.py")
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)

CASES = Path(__file__).parent / "cases" / "merge"


def run(extraction, schematic, cell, tmp_path):
    out = tmp_path / f"{cell}.spice"
    merge.main(["merge.py", str(CASES / extraction), str(CASES / schematic), str(out)])
    return out.read_text().splitlines()


def devices(lines):
    found = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            size = dict(token.split("=") for token in tokens if "=" in token)
            found[tokens[0]] = (tokens[1:5], {key: float(value) for key, value in size.items()})
    return found


def test_units_keep_their_own_devices_and_junctions(tmp_path):
    lines = run("pair.magic.spice", "pair.spice", "pair", tmp_path)
    assert lines[1] == ".subckt pair vdd vss in out tail"
    assert lines[-1] == ".ends pair"
    found = devices(lines)
    assert list(found) == ["xa1", "xa2", "xload", "X6", "X8"]

    nets, size = found["xa1"]
    assert nets == ["out", "in", "tail", "vdd"]
    assert size == {"ad": 9, "pd": 18, "as": 6, "ps": 12, "w": 10, "l": 1, "nf": 2}
    assert found["xa2"][1] == {"ad": 1.75, "pd": 3.5, "as": 1.25, "ps": 2.5, "w": 10, "l": 1, "nf": 2}

    nets, size = found["xload"]
    assert nets == ["out", "out", "vss", "vss"]
    assert size == {"ad": 0.58, "pd": 4.58, "as": 1.16, "ps": 9.16, "w": 4, "l": 2, "nf": 2}

    # dummies are not in the schematic, and merge by their nets alone
    assert found["X6"][1] == {"ad": 4, "pd": 12, "as": 8, "ps": 30, "w": 10, "l": 1, "nf": 2}
    assert found["X8"] == (["out", "vss", "sky130_fd_pr__cap_mim_m3_1", "l=10"], {"l": 10, "w": 10})
    assert [line for line in lines if line.startswith("C")] == ["C0 in tail 0.125f", "C1 out vss 2.5f", "C2 tail vdd 1.2p"]


def test_no_instance_multiplier_is_written(tmp_path):
    lines = run("pair.magic.spice", "pair.spice", "pair", tmp_path)
    for line in lines:
        assert not any(token.lower().split("=")[0] in ("m", "mult") for token in line.split())


def test_fingers_of_different_length_stay_apart(tmp_path):
    found = devices(run("lengths.magic.spice", "lengths.spice", "lengths", tmp_path))
    assert list(found) == ["xlong", "xshort"]
    assert found["xlong"][1] == {"ad": 1.16, "pd": 9.16, "as": 1.16, "ps": 9.16, "w": 4, "l": 2, "nf": 2}
    assert found["xshort"][1]["l"] == 1
    assert found["xshort"][1]["w"] == 4


def test_a_unit_on_the_wrong_net_is_left_for_lvs(tmp_path):
    found = devices(run("crossed.magic.spice", "pair.spice", "pair", tmp_path))
    # three fingers cannot make two units: they stay one device, under Magic's name
    assert found["X0"][1]["w"] == 15
    assert found["X0"][1]["nf"] == 3
    assert found["X3"][0] == ["vdd", "in", "tail", "vdd"]
    assert "xa1" not in found and "xa2" not in found


@pytest.mark.parametrize("extraction", ["garbled_width.magic.spice", "garbled_capacitor.magic.spice",
                                        "multiplied.magic.spice", "missing.magic.spice"])
def test_a_bad_extraction_fails(extraction, tmp_path):
    with pytest.raises((merge.MergeError, OSError)):
        run(extraction, "pair.spice", "pair", tmp_path)
    assert not (tmp_path / "pair.spice").exists()


def test_a_port_missing_from_the_layout_fails(tmp_path):
    with pytest.raises(merge.MergeError, match="bias"):
        run("pair.magic.spice", "pair_extra_port.spice", "pair", tmp_path)


def test_a_cell_missing_from_the_schematic_fails(tmp_path):
    with pytest.raises(merge.MergeError, match="no subcircuit"):
        run("pair.magic.spice", "lengths.spice", "pair", tmp_path)
