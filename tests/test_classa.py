from pathlib import Path

import pytest

from macslew import classa
from macslew.classa import ClassAError

CASES = Path(__file__).parent / "cases" / "classa"
GRID = ["0.2", "0.9", "vdd-0.2"]
BLOCKS = ["macslew_bias", "macslew_input"]


def test_grid_and_limits_are_those_of_the_lock():
    grid = classa.vicm_grid()
    assert len(grid) == 17
    assert grid[0] == "0.2" and grid[-1] == "vdd-0.2" and "0.9" in grid
    assert classa.row_limits() == {"slew_rise_vus": 8, "slew_fall_vus": 8, "ugb_mhz": 8,
                                   "pm_deg_min": 55, "gain_db_min": 66}


def test_common_mode_in_volts():
    assert classa.vicm_volts("vdd-0.2", 1.62) == pytest.approx(1.42)
    assert classa.vicm_volts("0.9", 1.98) == pytest.approx(0.9)


# deck copies

def test_deck_copy():
    copy = classa.derive_deck((CASES / "bench.sp").read_text(), "classa_lean", BLOCKS)
    assert copy == (CASES / "bench_classa_lean.sp").read_text()


def test_cells_name_the_blocks_they_reuse():
    for cell in ("classa_equal", "classa_lean"):
        assert classa.cell_blocks(classa.read_cell(cell)) == BLOCKS


def test_copies_of_the_real_benches_keep_their_figures():
    for bench in classa.BENCHES:
        copy = classa.derive_deck(Path(f"benches/{bench}.sp").read_text(), "classa_equal", BLOCKS)
        assert "xdut." not in copy.lower()
        assert "macslew_classab" not in copy and "macslew_pd" not in copy
        assert copy.index(".include cells/macslew_input.spice") < copy.index(".include cells/classa_equal.spice")
    ac = classa.derive_deck(Path("benches/ac.sp").read_text(), "classa_equal", BLOCKS)
    assert 'echo "pm_deg = $&pm_deg"' in ac
    supply = classa.derive_deck(Path("benches/supply.sp").read_text(), "classa_equal", BLOCKS)
    assert 'echo "iq_ua = $&iq_ua"' in supply and "ibias_switch_mv" not in supply


@pytest.mark.parametrize("damage", ["no_dut", "two_duts", "no_include"])
def test_deck_that_cannot_be_copied_fails(damage):
    text = (CASES / "bench.sp").read_text()
    dut = "XDUT vdd vss inp out out en ib macslew\n"
    if damage == "no_dut":
        text = text.replace(dut, "")
    elif damage == "two_duts":
        text = text.replace(dut, dut + dut)
    else:
        text = text.replace(".include cells/macslew.spice\n", "").replace(".include cells/macslew_bias.spice\n", "")
    with pytest.raises(ClassAError):
        classa.derive_deck(text, "classa_lean", BLOCKS)


def test_cell_without_blocks_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bare.spice").write_text(".subckt bare A B\nR1 A B 1k\n.ends bare\n")
    with pytest.raises(ClassAError):
        classa.write_decks(tmp_path / "decks", ["bare"], str(tmp_path / "cells"))


# search sizings

def test_candidate_sizes():
    text = classa.candidate(classa.read_cell("classa_lean"), "classa_u10_c30_r16", 10, 30, 16, 24.0)
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    assert lines[".subckt"].split()[1] == "classa_u10_c30_r16"
    assert lines[".ends"] == ".ends classa_u10_c30_r16"
    assert "sky130_fd_pr__pfet_01v8 W=240 L=1 ad=69.6 as=69.6 pd=480.6 ps=480.6" in lines["XMP1"]
    assert "sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5" in lines["XMN1"]
    assert lines["XCC"] == "XCC CC OUT sky130_fd_pr__cap_mim_m3_1 W=30 L=30"
    assert lines["XRZ"].endswith("W=1.41 L=16")
    assert "$" not in text


def test_candidate_without_capacitor_fails():
    template = "\n".join(line for line in classa.read_cell("classa_lean").splitlines() if not line.startswith("XCC"))
    with pytest.raises(ClassAError):
        classa.candidate(template, "classa_u10_c30_r16", 10, 30, 16, 24.0)


def test_unit_source_of_the_bias_block():
    assert classa.unit_source() == (24.0, 1.0)
    with pytest.raises(ClassAError):
        classa.unit_source(".subckt macslew_bias A\n.ends\n")


def test_candidate_names():
    assert classa.candidate_name(11, 36, 13) == "classa_u11_c36_r13"
    assert classa.candidate_name(11, 36, 12.5) == "classa_u11_c36_r12p5"


# signoff's printed figures

def test_log_figures_and_voided_run():
    runs = classa.read_log(CASES / "classa_lean_fs_hot.log")
    assert runs[("slew", "fs_hot", None)]["figures"]["fall_vus"] == 8.1661
    assert runs[("ac", "fs_hot", "vdd-0.2")]["figures"]["ugb_mhz"] == 7.0
    assert runs[("ac", "fs_hot", "0.2")]["run_log"] == "tests/cases/classa/no_crossing/run.log"


def test_corner_figures_over_the_whole_grid():
    notes = []
    figures = classa.corner_figures(classa.read_log(CASES / "classa_lean_fs_hot.log"), "fs_hot", GRID, notes)
    assert figures["iq_ua"] == 107.36
    assert (figures["slew_rise_vus"], figures["slew_fall_vus"]) == (20.565, 8.1661)
    assert figures["ugb_mhz"] == 8.4152
    # the voided point has no phase margin, so it is the worst; its gain is the least
    assert (figures["pm_deg_min"], figures["pm_vicm"]) == (None, "0.2")
    assert figures["gain_db_min"] == pytest.approx(-54.04626)
    assert figures["gain_vicm"] == "0.2"
    assert len(notes) == 1 and "fs_hot vicm=0.2" in notes[0]


def test_least_phase_margin_inside_the_grid():
    figures = classa.corner_figures(classa.read_log(CASES / "render" / "macslew_tt.log"), "tt", GRID, [])
    assert (figures["pm_deg_min"], figures["pm_vicm"]) == (76.544, "vdd-0.2")
    assert (figures["gain_db_min"], figures["gain_vicm"]) == (81.438, "0.2")


@pytest.mark.parametrize("values", [{"a": 3.0, "b": 1.0, "c": 2.0}, {"c": 2.0, "b": 1.0, "a": 3.0}])
def test_least_in_either_order(values):
    assert classa.least(values) == (1.0, "b")


@pytest.mark.parametrize("order", [("tt", "fs_hot"), ("fs_hot", "tt")])
def test_worst_corner_in_either_order(order):
    table = {"tt": {"slew_rise_vus": 9.5}, "fs_hot": {"slew_rise_vus": 7.25}}
    assert classa.worst(table, "slew_rise_vus", list(order)) == (7.25, "fs_hot")


def test_figure_of_merit_takes_the_slower_edge():
    # 8.1661 V/us x 10 pF / 0.10736 mA
    figures = {"slew_rise_vus": 20.565, "slew_fall_vus": 8.1661, "iq_ua": 107.36}
    assert classa.figure_of_merit(figures) == pytest.approx(760.63, abs=0.01)
    swapped = dict(figures, slew_rise_vus=8.1661, slew_fall_vus=20.565)
    assert classa.figure_of_merit(swapped) == pytest.approx(760.63, abs=0.01)


@pytest.mark.parametrize("damage", [{"slew_fall_vus": None}, {"iq_ua": 0.0}])
def test_figure_of_merit_without_its_inputs_fails(damage):
    figures = dict({"slew_rise_vus": 20.565, "slew_fall_vus": 8.1661, "iq_ua": 107.36}, **damage)
    with pytest.raises(ClassAError):
        classa.figure_of_merit(figures)


def test_misses_name_rows_and_corners():
    limits = {"slew_rise_vus": 8, "slew_fall_vus": 8, "ugb_mhz": 8, "pm_deg_min": 55, "gain_db_min": 66}
    good = {"slew_rise_vus": 9.0, "slew_fall_vus": 30.0, "ugb_mhz": 40.0, "pm_deg_min": 60.0, "gain_db_min": 80.0}
    table = {"tt": good, "ss_cold": dict(good, slew_rise_vus=7.9, pm_deg_min=None)}
    assert classa.misses(table, ["tt", "ss_cold"], limits) == [("slew_rise", ["ss_cold"]), ("phase_margin", ["ss_cold"])]
    assert classa.misses({"tt": good}, ["tt"], limits) == []


def test_missing_grid_point_fails():
    runs = classa.read_log(CASES / "classa_lean_fs_hot.log")
    with pytest.raises(ClassAError):
        classa.corner_figures(runs, "fs_hot", GRID + ["0.5"], [])


def test_garbled_figure_fails():
    runs = classa.read_log(CASES / "classa_lean_garbled.log")
    with pytest.raises(ClassAError):
        classa.corner_figures(runs, "fs_hot", ["0.9"], [])


def test_repeated_record_fails():
    with pytest.raises(ClassAError):
        classa.read_log(CASES / "classa_lean_twice.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ClassAError):
        classa.read_log(tmp_path / "nothing.log")
    (tmp_path / "empty.log").write_text("Not a sign-off.\n")
    with pytest.raises(ClassAError):
        classa.read_log(tmp_path / "empty.log")


# configuration keys

def test_macslew_source_from_its_configuration(tmp_path):
    assert classa.macslew_source() == ("schematic", ["macslew_bias", "macslew_boost", "macslew_classab",
                                                    "macslew_comp", "macslew_input", "macslew_pd"])
    config = tmp_path / "partly.toml"
    config.write_text('[library]\ncells = ["macslew_bias"]\nlayout = "build/gds/{cell}.gds"\n\n'
                      '[[cell]]\nname = "macslew_boost"\nschematic = "cells/macslew_boost.spice"\n')
    assert classa.macslew_source(config) == ("schematic", ["macslew_boost"])
    (tmp_path / "broken.toml").write_text("[library\n")
    with pytest.raises(ClassAError):
        classa.macslew_source(tmp_path / "broken.toml")


# document

def test_document_is_generated_from_the_runs():
    designs = classa.collect(["tt"], GRID, folder=CASES / "render")
    assert [design["cell"] for design in designs] == ["macslew", "classa_equal", "classa_lean"]
    limits = classa.row_limits()
    text = classa.render(designs, ["tt"], GRID, limits, [], None, {"drawn": "extracted", "undrawn": []}, "test run")
    assert "generated by ``python3 -m macslew.classa``" in text
    assert "Every figure in this file is a schematic figure" in text
    assert f"{designs[0]['fom']:.0f}" in text
    assert "No sizing of the search meets every row." in text
    assert "61 % of it and the two are not at equal current" in text


def test_fixed_current_from_the_two_cells():
    # cells of 9 and 11 units at 295.64 and 315.7 uA: 10.03 uA a unit, 205.37 uA with none
    designs = classa.collect(["tt"], GRID, folder=CASES / "render")
    assert classa.fixed_overhead(designs, 24.0, CASES / "cells_9_11") == pytest.approx(205.37, abs=0.01)
    assert designs[1]["fom"] == pytest.approx(7.268 * 10 / 0.29564, abs=0.01)
