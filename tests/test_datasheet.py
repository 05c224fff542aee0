import shutil
from pathlib import Path

import pytest

from macslew.datasheet import (DatasheetError, judge, number, read_burst, read_classa, read_model, read_values,
                               results_rows, where)

CASES = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot"]
LIBRARY = {"layout": "build/gds/{cell}.gds", "parasitics": "c"}

ROWS = {
    "slew_rise": {"name": "slew_rise", "figure": "slew.rise_vus", "min": 8, "unit": "V/us", "about": "Slew rate, rising edge"},
    "slew_fall": {"name": "slew_fall", "figure": "slew.fall_vus", "min": 8, "unit": "V/us", "about": "Slew rate, falling edge"},
    "phase_margin": {"name": "phase_margin", "figure": "ac.pm_deg", "min": 55, "unit": "deg", "about": "Phase margin"},
    "wake": {"name": "wake", "figure": "wake.wake_us", "max": 2, "unit": "us", "about": "Wake-up"},
    "noise": {"name": "noise", "figure": "noise.density_nv", "max": 20, "unit": "nV/rtHz", "about": "Noise at 1 MHz",
              "stretch": True},
    "model_settle": {"name": "model_settle", "figure": "model.settle_error_pct", "max": 15, "unit": "%",
                     "about": "Model against transistors"},
}


@pytest.mark.parametrize("name", ["values_order_a.csv", "values_order_b.csv"])
def test_worst_of_a_min_row_in_either_order(name):
    values = read_values(CASES / name)
    slew = judge(ROWS["slew_rise"], values, ["slew"])
    assert slew["worst"]["value"] == 16.44 and slew["worst"]["corner"] == "ss_cold"
    assert slew["typical"]["value"] == 26.31
    margin = judge(ROWS["phase_margin"], values, ["ac"])
    assert margin["worst"]["value"] == 64.47
    assert where(margin["worst"]["corner"], margin["worst"]["condition"]) == "sf_cold, VDD-0.2 V"
    assert margin["typical"]["value"] == 75.92
    assert not slew["missed"] and not margin["missed"]


@pytest.mark.parametrize("name", ["values_order_a.csv", "values_order_b.csv"])
def test_worst_of_a_max_row_in_either_order(name):
    wake = judge(ROWS["wake"], read_values(CASES / name), ["wake"])
    assert wake["worst"]["value"] == 0.169 and wake["worst"]["corner"] == "ss_cold"
    assert wake["typical"]["value"] == 0.116


def test_statistic_row_keeps_its_words():
    values = read_values(CASES / "values_order_a.csv")
    offset = [record for record in values if record["row"] == "offset_sigma"][0]
    assert offset["corner"] == "tt"
    assert where(offset["corner"], offset["condition"]) == "tt, sigma of 30 samples"


def test_figure_outside_its_limit_is_shown_not_met():
    values = read_values(CASES / "values_missed.csv")
    rows = [ROWS["slew_fall"], ROWS["noise"]]
    results = {row["name"]: judge(row, values, ["slew", "noise"]) for row in rows}
    assert results["slew_fall"]["missed"] and results["noise"]["missed"]
    table = "\n".join(results_rows(rows, results, LIBRARY, {}, None))
    assert "| 7.410 V/us, **not met** | ss_cold | 16.65 V/us | extracted, slew bench, spec run |" in table
    assert "21.30 nV/rtHz, **not met** | fs_hot" in table
    assert "16.24 nV/rtHz |" in table


def test_met_figure_carries_no_mark():
    values = read_values(CASES / "values_order_a.csv")
    results = {"slew_rise": judge(ROWS["slew_rise"], values, ["slew"])}
    table = "\n".join(results_rows([ROWS["slew_rise"]], results, LIBRARY, {}, None))
    assert "16.44 V/us | ss_cold" in table and "not met" not in table


def test_row_without_figure_says_why():
    values = read_values(CASES / "values_order_a.csv")
    assert judge(ROWS["model_settle"], values, ["slew", "ac"]) is None
    pending = {"macslew:spec:model_settle": "the behavioural model is not built yet"}
    table = "\n".join(results_rows([ROWS["model_settle"]], {}, LIBRARY, pending, None))
    assert "no figure: the behavioural model is not built yet" in table


def test_bench_that_ran_without_figure_fails():
    with pytest.raises(DatasheetError, match="slew_fall"):
        judge(ROWS["slew_fall"], read_values(CASES / "values_order_a.csv"), ["slew"])


def test_model_row_from_the_model_results():
    model = read_model(CASES / "model", CORNERS)
    table = "\n".join(results_rows([ROWS["model_settle"]], {}, LIBRARY, {}, model))
    assert f"| {number(model['tt']['error_pct'])} % | tt |" in table


@pytest.mark.parametrize("name, message", [
    ("values_text.csv", "not a number"),
    ("values_header.csv", "header lacks"),
    ("absent.csv", "cannot read"),
])
def test_garbled_values_fail(name, message):
    with pytest.raises(DatasheetError, match=message) as caught:
        read_values(CASES / name)
    assert name in str(caught.value)


def test_model_keeps_plain_numbers():
    model = read_model(CASES / "model", CORNERS)
    assert model["tt"]["params"] == {"iq_ua": 479.0, "cl_pf": 10.0}
    assert model["fs_hot"]["transistor_ns"]["fall"] == 153.6
    assert model["tt"]["error_pct"] == 3.195


def test_model_missing_or_garbled_fails():
    with pytest.raises(DatasheetError, match="tt.json: not JSON"):
        read_model(CASES / "model_garbled", CORNERS)
    with pytest.raises(DatasheetError, match="absent/tt.json: cannot read"):
        read_model(CASES / "absent", CORNERS)


def test_model_for_the_wrong_corner_fails(tmp_path):
    shutil.copy(CASES / "model" / "tt.json", tmp_path / "ss_cold.json")
    with pytest.raises(DatasheetError, match="holds corner 'tt', not ss_cold"):
        read_model(tmp_path, ["ss_cold"])


def test_burst_results():
    burst = read_burst(CASES / "burst.json", CORNERS)
    assert burst["corners"]["ff_hot"]["mean_supply_ua"] == 65.5
    assert burst["transistor_tt"]["worst_error_mv"] == 0.31


def test_burst_garbled_fails():
    with pytest.raises(DatasheetError, match=r"burst_text.json: corners.fs_hot.worst_error_mv"):
        read_burst(CASES / "burst_text.json", CORNERS)
    with pytest.raises(DatasheetError, match="burst.json: no corners.ff_cold"):
        read_burst(CASES / "burst.json", CORNERS + ["ff_cold"])


def test_classa_null_needs_a_note():
    classa = read_classa(CASES / "classa.json", CORNERS)
    assert classa["designs"][1]["corners"]["ss_cold"]["gain_db_min"] is None
    assert classa["designs"][0]["corners"]["tt"]["slew_fall_vus"] == 16.6
    with pytest.raises(DatasheetError, match="classa_null.json: designs\\[0\\].corners.tt.ugb_mhz is null"):
        read_classa(CASES / "classa_null.json", CORNERS)


def test_classa_missing_fails():
    with pytest.raises(DatasheetError, match="absent.json: cannot read"):
        read_classa(CASES / "absent.json", CORNERS)


def test_numbers_keep_four_figures():
    assert number(479.0) == "479.0"
    assert number(16.438) == "16.44"
    assert number(2849.8) == "2850"
    assert number(0.0731) == "0.07310"
