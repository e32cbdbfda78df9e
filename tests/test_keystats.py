import importlib.util
import math
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
SPEC = importlib.util.spec_from_file_location("keystats", ROOT / "benches" / "keystats.py")
keystats = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(keystats)

from model import harness  # noqa: E402

CASES = ROOT / "tests" / "cases" / "keystats"
TYPICAL = ROOT / "tests" / "cases" / "model" / "typical.params"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def parameters(**changes):
    return {**harness.read_parameters(TYPICAL), **changes}


def dies(name):
    rows = []
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("#"):
            continue
        fields = [float(field) for field in line.split()]
        rows.append((fields[1], fields[2:]))
    return rows


def read(bits, die=0, undecided=()):
    key = sum(1 << cell for cell, bit in enumerate(bits) if bit)
    skipped = sum(1 << cell for cell in undecided)
    return harness.Read(die, 0, key, skipped, [100] * 16)


@pytest.fixture(scope="module")
def binary():
    if not harness.BINARY.is_file():
        pytest.fail(f"{harness.BINARY} is not built (make model-harness)")
    return harness.BINARY


# Judges on reads with known answers

def test_error_rate_judges_against_cell_plus_offset():
    cells = [[1e-3, -1e-3] + [2e-3] * 14]
    reads = [read([1, 0] + [1] * 14), read([1, 1] + [1] * 14)]
    # Of 32 decided reads one is wrong without the offset, and with -1.5 mV cell 0 turns negative too
    assert keystats.error_rate(reads, cells, [0.0]) == pytest.approx(100 / 32)
    assert keystats.error_rate(reads, cells, [-1.5e-3]) == pytest.approx(100 * 3 / 32)


def test_error_rate_leaves_out_undecided_reads():
    cells = [[1e-3] * 16]
    reads = [read([0] + [1] * 15, undecided=[0])]
    assert keystats.error_rate(reads, cells, [0.0]) == 0
    assert keystats.undecided_share(reads) == pytest.approx(100 / 16)


def test_no_decided_read_fails():
    with pytest.raises(keystats.BenchError):
        keystats.error_rate([read([0] * 16, undecided=range(16))], [[1e-3] * 16], [0.0])


def test_flips_against_the_golden_read_in_both_orders():
    golden = [read([1] * 16)]
    other = [read([0] * 4 + [1] * 12)]
    assert keystats.flip_rate(golden, other) == pytest.approx(25)
    assert keystats.flip_rate(other, golden) == pytest.approx(25)
    assert keystats.flip_rate(golden + other, golden + other, skip_first=True) == pytest.approx(25)


def test_hamming_distance_and_ones():
    reads = [read([1] * 16, die=0), read([1] * 8 + [0] * 8, die=1), read([0] * 16, die=2)]
    # pairs (0, 1), (0, 2), (1, 2) differ in 8, 16 and 8 bits
    assert keystats.hamming_distance(reads) == pytest.approx(32 / 3)
    assert keystats.ones_share(reads) == pytest.approx(50)


def test_noise_parameters_known_answer():
    white, corner = keystats.noise_parameters(16.0 * (1 + 4000 / 1e6) ** 0.5, 16.0 * (1 + 4000 / 10) ** 0.5)
    assert white == pytest.approx(16e-9, rel=1e-6)
    assert corner == pytest.approx(4000, rel=1e-6)
    with pytest.raises(keystats.BenchError):
        keystats.noise_parameters(16.0, 15.0)


def test_header_variant_needs_its_lines():
    header = ".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n.param vdd=1.8\n"
    changed = keystats.header_variant(header, vdd=1.62, temp=-40, mismatch_seed=12)
    assert ".param MC_MM_SWITCH=1" in changed and "seed=12 " in changed
    assert ".temp -40" in changed and ".param vdd=1.62" in changed
    with pytest.raises(keystats.BenchError):
        keystats.header_variant(".temp 27\n", vdd=1.62)


# The model with the judges

def test_planted_systematic_offset_is_not_an_error(binary, tmp_path):
    # A 50 uV systematic offset turns cells between -45 and -5 uV positive. Judged against the cell
    # alone, every decided read would be an error.
    population = dies("systematic.cells")
    reads = harness.run(tmp_path, "systematic", parameters(offset_v=50e-6), population, 4, 1, noise=False)
    cells = [cells for _, cells in population]
    assert keystats.error_rate(reads, cells, [50e-6]) == 0
    assert keystats.error_rate(reads, cells, [0.0]) == 100


def test_noiseless_population_has_no_errors(binary, tmp_path):
    population = [(offset, cells) for offset, cells in harness_population()]
    reads = harness.run(tmp_path, "noiseless", parameters(), population, 5, 1, noise=False)
    assert keystats.error_rate(reads, [cells for _, cells in population], [offset for offset, _ in population]) == 0


def test_doubled_noise_raises_the_error_rate(binary, tmp_path):
    # At the typical 16 nV/rtHz these cells give no error in 6,400 reads, so the case starts from
    # four times that density, which gives some, and doubles it.
    population = dies("near_zero.cells")
    cells, offsets = [cells for _, cells in population], [offset for offset, _ in population]
    single = parameters()
    single["noise_white_v"] *= 4
    double = parameters(noise_white_v=2 * single["noise_white_v"])
    first = keystats.error_rate(harness.run(tmp_path, "single", single, population, 100, 1, noise=True), cells, offsets)
    second = keystats.error_rate(harness.run(tmp_path, "double", double, population, 100, 1, noise=True), cells, offsets)
    assert first > 0
    assert second > 1.5 * first


def harness_population():
    rows = []
    for line in (ROOT / "tests" / "cases" / "model" / "dies20.cells").read_text().splitlines():
        if not line.startswith("#"):
            fields = [float(field) for field in line.split()]
            rows.append((fields[1], fields[2:]))
    return rows


def test_parameter_reader_matches_the_model():
    found = harness.read_parameters(TYPICAL)
    assert found["gm_s"] == pytest.approx(0.461883e-3)
    assert set(found) == set(harness.PARAMETERS)
    for name in ("garbled.params", "missing.params", "unknown.params"):
        with pytest.raises(harness.HarnessError):
            harness.read_parameters(ROOT / "tests" / "cases" / "model" / name)


# The bridge cells' draw

def test_element_sigmas_known_answer():
    # 2 mV over two times 0.0998 V is a chain sigma of 1.002 %, of a 1996.2 Ohm chain
    li1, mcon, via = keystats.element_sigmas("equal")
    assert li1 == pytest.approx(0.01002 * math.sqrt(1 / 3) * 1996.2 / 697.2, rel=1e-3)
    assert mcon == pytest.approx(0.01002 * math.sqrt(1 / 3) * 1996.2 / 651.0, rel=1e-3)
    assert keystats.element_sigmas("via_only") == pytest.approx([0, 0, 0.01002 * 1996.2 / 648.0], rel=1e-3)


@pytest.mark.parametrize("split", sorted(keystats.SPLITS))
def test_every_split_keeps_the_chain_sigma(split):
    weights = [ohms / sum(keystats.ELEMENT_OHMS) for ohms in keystats.ELEMENT_OHMS]
    chain = math.sqrt(sum((weight * sigma) ** 2 for weight, sigma in zip(weights, keystats.element_sigmas(split))))
    assert 2 * keystats.CHAIN_SENSITIVITY_V * chain == pytest.approx(keystats.CELL_SIGMA, rel=1e-9)


def test_population_is_one_draw_scaled_by_the_split():
    equal, heavy = keystats.population("equal"), keystats.population("li1_heavy")
    assert len(equal) == keystats.DIES and len(equal[0]) == 16 and len(equal[0][0]) == 4
    ratio = [heavy_sigma / equal_sigma for heavy_sigma, equal_sigma in
             zip(keystats.element_sigmas("li1_heavy"), keystats.element_sigmas("equal"))]
    for element in range(3):
        assert heavy[3][7][2][element] == pytest.approx(equal[3][7][2][element] * ratio[element], rel=1e-12)
    assert keystats.population("equal") == equal
    assert all(chain[0] == 0 and chain[1] == 0 for die in keystats.population("via_only") for cell in die for chain in cell)


def test_sign_changes_in_both_orders():
    warm = [[1e-6, -2e-6, 3e-6, -4e-6]]
    cold = [[-1e-6, -2e-6, 3e-6, 4e-6]]
    assert keystats.sign_changes(warm, cold) == pytest.approx(50)
    assert keystats.sign_changes(cold, warm) == pytest.approx(50)
    assert keystats.sign_changes(warm, warm) == 0


def test_cell_scales_of_the_schematic():
    defaults, scales = keystats.cell_scales(ROOT / "tests" / "cases" / "keystats" / "no_netlist.spice")
    values = {**defaults, "dl1": 0.05, "dv2": -0.02}
    assert keystats.scale_value(scales["r1l"], values) == pytest.approx(1.05)
    assert keystats.scale_value(scales["r1c"], values) == pytest.approx(70)
    assert keystats.scale_value(scales["r2v"], values) == pytest.approx(144 * 0.98)
    assert len(scales) == 12


def test_cell_without_element_parameters_fails():
    with pytest.raises(keystats.BenchError):
        keystats.cell_scales(CASES / "old_cell.spice")


@pytest.mark.parametrize("expression", ["70*(1+d1", "70*(1+dq1)", "__import__('os')", "70/(d1)"])
def test_garbled_scale_fails(expression):
    with pytest.raises(keystats.BenchError):
        keystats.scale_value(expression, {"d1": 0.0})


def cancelling_cell():
    chains = [[0.0] * 3 for _ in range(4)]
    for line in (CASES / "cancelling_cell.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            fields = line.split()
            chains[int(fields[0]) - 1] = [float(field) for field in fields[1:]]
    return chains


@pytest.fixture
def kit_run(tmp_path, monkeypatch):
    if not KIT.is_file():
        pytest.fail(f"the kit's models are not at {KIT}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    # The tt section of the kit's library, its includes made absolute, parses in a fraction of the
    # time that a .lib call takes.
    section = re.search(r"(?ms)^\.lib tt\n(.*?)^\.endl tt", KIT.read_text())
    if not section:
        pytest.fail(f"{KIT} has no tt section")
    lines = [re.sub(r"^\.include (\S+)", lambda match: f".include {KIT.parent / match.group(1)}", line)
             for line in section.group(1).splitlines()]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(lines + [".option seed=1 reltol=1e-4", ".temp 27", ".param vdd=1.8"]) + "\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* the cells come from circuits/\n")
    return tmp_path, header, netlist


def test_cell_whose_li1_and_via_cancel_turns_over_when_cold(kit_run):
    folder, header, netlist = kit_run
    nominal = [[0.0] * 3 for _ in range(4)]
    warm, cold = keystats.cell_differences(folder, header, netlist, [[cancelling_cell()] + [nominal] * 15], [(1.8, 27.0), (1.8, -40.0)])
    assert 15e-6 < warm[0][0] < 40e-6
    assert -48e-6 < cold[0][0] < -20e-6
    assert max(abs(value) for value in warm[0][1:] + cold[0][1:]) < 1e-9
