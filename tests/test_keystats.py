import importlib.util
import math
import os
import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
SPEC = importlib.util.spec_from_file_location("keystats", ROOT / "benches" / "keystats.py")
keystats = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(keystats)

import loop_parameters  # noqa: E402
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
    events, trials = keystats.undecided_counts(reads)
    assert events.sum() == 1 and trials.sum() == 16


def test_no_decided_read_fails():
    with pytest.raises(keystats.BenchError):
        keystats.error_rate([read([0] * 16, undecided=range(16))], [[1e-3] * 16], [0.0])


def test_flips_against_the_golden_read_in_both_orders():
    golden = [read([1] * 16)]
    other = [read([0] * 4 + [1] * 12)]
    for first, second, skip in ((golden, other, False), (other, golden, False), (golden + other, golden + other, True)):
        flips, compared = keystats.flip_counts(first, second, skip_first=skip)
        assert flips.sum() == 4 and compared.sum() == 16


def test_hamming_distance_and_ones():
    reads = [read([1] * 16, die=0), read([1] * 8 + [0] * 8, die=1), read([0] * 16, die=2)]
    # pairs (0, 1), (0, 2), (1, 2) differ in 8, 16 and 8 bits
    assert keystats.hamming_distance(reads) == pytest.approx(32 / 3)
    assert keystats.ones_share(reads) == pytest.approx(50)


def test_noise_parameters_known_answer():
    white, corner = loop_parameters.noise_parameters(16.0 * (1 + 4000 / 1e6) ** 0.5, 16.0 * (1 + 4000 / 10) ** 0.5)
    assert white == pytest.approx(16e-9, rel=1e-6)
    assert corner == pytest.approx(4000, rel=1e-6)
    with pytest.raises(keystats.BenchError):
        loop_parameters.noise_parameters(16.0, 15.0)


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
    assert equal.shape == (keystats.DIES, keystats.COLUMNS, 16, 4, 3)
    ratio = [heavy_sigma / equal_sigma for heavy_sigma, equal_sigma in
             zip(keystats.element_sigmas("li1_heavy"), keystats.element_sigmas("equal"))]
    for element in range(3):
        assert heavy[3, 5, 7, 2, element] == pytest.approx(equal[3, 5, 7, 2, element] * ratio[element], rel=1e-12)
    assert (keystats.population("equal") == equal).all()
    assert (keystats.population("via_only")[..., :2] == 0).all()


def test_first_column_keeps_its_draw_for_any_count_of_columns():
    many, one = keystats.population("equal"), keystats.population("equal", columns=1)
    assert one.shape[1] == 1
    assert (many[:, 0] == one[:, 0]).all()
    assert not (many[:, 1] == many[:, 0]).any()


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
    (warm, cold), levels = keystats.cell_differences(folder, header, netlist, [[cancelling_cell()] + [nominal] * 15],
                                                     [(1.8, 27.0), (1.8, -40.0)])
    assert 15e-6 < warm[0][0] < 40e-6
    assert -48e-6 < cold[0][0] < -20e-6
    assert max(abs(value) for value in warm[0][1:] + cold[0][1:]) < 1e-9

    # the closed form turns the same cell over
    for level, simulated in zip(levels, (warm, cold)):
        assert keystats.bridge_difference(level, netlist, numpy.array(cancelling_cell())) == pytest.approx(simulated[0][0], abs=1e-7)


# Closed form of the bridge

LEVELS = {"li1_ohm": 697.2, "mcon_ohm": 651.0, "via_ohm": 648.0, "current_a": 200e-6, "resistance_ohm": 1996.2,
          "slope_a_per_ohm": 0.0}
SCHEMATIC = ROOT / "tests" / "cases" / "keystats" / "no_netlist.spice"


def one_chain(chain, li1=0.0, mcon=0.0, via=0.0):
    cell = numpy.zeros((4, 3))
    cell[chain] = (li1, mcon, via)
    return cell


def test_closed_form_known_answers():
    # Chain 1 1 % long in every element: vp sits at 0.4 V x (1 - 1.01 / 2.01) of the cell's drop
    # above its low node, where the nominal cell sits at half of it.
    drop = 200e-6 * 1996.2
    whole = keystats.bridge_difference(LEVELS, SCHEMATIC, one_chain(0, 0.01, 0.01, 0.01))
    left = 1996.2 * 2.01
    resistance = left * 2 * 1996.2 / (left + 2 * 1996.2)
    assert whole == pytest.approx(200e-6 * resistance * (1 / 2.01 - 0.5), rel=1e-9)
    assert whole == pytest.approx(-drop * 0.01 / 4, rel=0.01)
    # a longer chain 2 raises vp and a longer chain 4 raises vn, by the same amount
    assert keystats.bridge_difference(LEVELS, SCHEMATIC, one_chain(1, via=0.01)) == pytest.approx(
        -keystats.bridge_difference(LEVELS, SCHEMATIC, one_chain(3, via=0.01)), rel=1e-9)
    assert keystats.bridge_difference(LEVELS, SCHEMATIC, one_chain(1, via=0.01)) > 0


def test_closed_form_follows_the_drive_current():
    # A drive whose current falls with the cell's resistance lowers a long cell's difference
    cell = one_chain(0, 0.02, 0.02, 0.02)
    stiff = keystats.bridge_difference(LEVELS, SCHEMATIC, cell)
    soft = keystats.bridge_difference({**LEVELS, "slope_a_per_ohm": -1e-7}, SCHEMATIC, cell)
    assert abs(soft) < abs(stiff)
    assert keystats.bridge_difference(LEVELS, SCHEMATIC, numpy.zeros((2, 3, 4, 3))).shape == (2, 3)


def test_closed_form_refuses_cells_of_another_shape():
    with pytest.raises(keystats.BenchError):
        keystats.bridge_difference(LEVELS, SCHEMATIC, numpy.zeros((4, 2)))


def test_bridge_levels_from_two_currents():
    levels = keystats.bridge_levels({"li1": 0.0697, "mcon": 0.0651, "via": 0.0648}, (200e-6, 199.9e-6))
    assert levels["li1_ohm"] == pytest.approx(697)
    assert levels["resistance_ohm"] == pytest.approx(1996)
    assert levels["slope_a_per_ohm"] == pytest.approx(-0.1e-6 / (keystats.LEVEL_STEP * 1996))
    with pytest.raises(keystats.BenchError):
        keystats.bridge_levels({"li1": 0.0697, "mcon": 0.0651, "via": 0.0648}, (0.0, 199.9e-6))
    with pytest.raises(keystats.BenchError):
        keystats.bridge_levels({"li1": -0.0697, "mcon": 0.0651, "via": 0.0648}, (200e-6, 199.9e-6))


def test_closed_form_agrees_with_the_simulated_cells(kit_run):
    # 32 cells of the population at 1.8 V, 27 C and at -40 C, within 1 uV
    folder, header, netlist = kit_run
    cells = keystats.population("equal")[:2, 0]
    simulated, levels = keystats.cell_differences(folder, header, netlist, cells.tolist(), [(1.8, 27.0), (1.8, -40.0)])
    for exact, level in zip(simulated, levels):
        closed = keystats.bridge_difference(level, netlist, cells)
        assert numpy.abs(closed - numpy.array(exact)).max() < 1e-6
        assert numpy.abs(numpy.array(exact)).max() > 1e-3


# Shares with their intervals

def test_share_interval_known_answers():
    # 64 of 6,400 cells always undecided, the rest never: 1 % over 6,400 cells
    events = numpy.array([10] * 64 + [0] * 6336)
    share, low, high = keystats.share_interval(events, numpy.full(6400, 10))
    assert share == pytest.approx(1.0)
    assert 0.75 < low < 0.8 and 1.25 < high < 1.35
    # the same reads spread evenly over the cells are 64,000 independent reads, a narrower interval
    spread = numpy.array([1] * 640 + [0] * 5760)
    share, low, high = keystats.share_interval(spread, numpy.full(6400, 10))
    assert share == pytest.approx(1.0)
    assert 0.9 < low < 0.95 and 1.05 < high < 1.1


def test_share_interval_with_no_events():
    share, low, high = keystats.share_interval(numpy.zeros(6400), numpy.full(6400, 10))
    assert share == 0 and low == 0
    assert high == pytest.approx(100 * 1.96 ** 2 / (6400 + 1.96 ** 2), rel=1e-6)


@pytest.mark.parametrize("events, trials", [([1, 2], [1, 1]), ([1], [2]), ([0, -1], [2, 2]), ([1, 1], [0, 2]), ([1, 1, 1], [2, 2])])
def test_share_interval_refuses_bad_counts(events, trials):
    with pytest.raises(keystats.BenchError):
        keystats.share_interval(events, trials)


def test_flip_counts_leave_out_cells_with_nothing_to_compare():
    golden = [read([1] * 16)]
    reads = [read([0] * 2 + [1] * 14, undecided=[3]), read([1] * 16, undecided=[3])]
    flips, compared = keystats.flip_counts(golden, reads)
    assert len(flips) == 15 and compared.sum() == 30 and flips.sum() == 2


def test_die_threshold_weights_the_dac_states_by_their_share():
    # balances 0.5 mV, +15.5 mV and -13.5 mV: the DAC's two states leave 1 mV over
    assert keystats.threshold(0.5e-3, 15.5e-3, -13.5e-3, 0.4, 0.0) == pytest.approx(0.5e-3)
    assert keystats.threshold(0.5e-3, 15.5e-3, -13.5e-3, 0.4, 0.25) == pytest.approx(0.5e-3 + 0.4 * 0.25 * 1e-3)
    assert keystats.threshold(0.5e-3, 13.5e-3, -15.5e-3, 0.4, 0.25) == pytest.approx(0.5e-3 - 0.4 * 0.25 * 3e-3)


def test_offset_circuit_is_the_offset_bench_before_its_control():
    title, circuit = keystats.offset_circuit(set())
    assert "offset" in title.lower()
    bench = (ROOT / "benches" / "offset.inc").read_text()
    for line in ("xgm vdd 0 ib_gm vcmg vp_in vn vgp vgn gmcm gmcm gm", "xdac vdd 0 ib_dac dacp dacn qup qdn win dac",
                 "eservo vp_in vp_stim y1n y1p 0", "vwin win_src 0 dc {vdd}", ".option klu"):
        assert line in bench and line in circuit
    assert ".control" not in circuit.lower()
    assert "xclocks" not in circuit and "cp1 p1" not in circuit and "vclk" not in circuit
    assert circuit.index("xcol ") < circuit.index("xgm ") < circuit.index("xdac ")


def test_offset_circuit_needs_its_clock_after_the_dac(monkeypatch, tmp_path):
    moved = tmp_path / "benches"
    moved.mkdir()
    (tmp_path / "circuits").symlink_to(ROOT / "circuits")
    for path in (ROOT / "benches").glob("*.inc"):
        (moved / path.name).write_text(path.read_text())
    (moved / "offset.sp").write_text((ROOT / "benches" / "offset.sp").read_text())
    text = (moved / "offset.inc").read_text()
    clock = text[text.index("* clock generator"):text.index("* KLU")]
    (moved / "offset.inc").write_text(text.replace(clock, "").replace("* host bias", clock + "* host bias", 1))
    monkeypatch.setattr(keystats, "ROOT", tmp_path)
    with pytest.raises(keystats.BenchError):
        keystats.offset_circuit(set())
