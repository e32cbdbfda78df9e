import importlib.util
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
