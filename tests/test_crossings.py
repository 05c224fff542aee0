import pytest

from macslew.crossings import CrossingError, crossings, misses, read_values, render, worst, write_config

LIMITS = {"phase_margin": (55, None), "bias_missing_current": (None, 5)}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_crossings_cover_every_combination_once():
    corners = crossings()
    assert len(corners) == 32
    assert len({c["name"] for c in corners}) == 32
    assert {(c["process"], c["vdd"], c["temp"], c["res"]) for c in corners} == {
        (p, v, t, r) for p in ["ss", "sf", "fs", "ff"] for v in [1.62, 1.98] for t in [-40, 85] for r in ["low", "high"]
    }
    assert all(c["res"] == c["cap"] for c in corners)


def test_worst_takes_least_of_a_min_row_in_either_order(tmp_path):
    rows = "row,where,value,unit,netlist\n"
    first = rows + "phase_margin,ss_162_cold_low vicm=0.2,70.5,deg,schematic\nphase_margin,ss_162_cold_low vicm=0.6,58.25,deg,schematic\n"
    second = rows + "phase_margin,ss_162_cold_low vicm=0.6,58.25,deg,schematic\nphase_margin,ss_162_cold_low vicm=0.2,70.5,deg,schematic\n"
    for text in (first, second):
        table = worst(read_values(write(tmp_path, text)), LIMITS)
        assert table[("ss_162_cold_low", "phase_margin")] == (58.25, "vicm=0.6")


def test_worst_takes_greatest_of_a_max_row_in_either_order(tmp_path):
    rows = "row,where,value,unit,netlist\n"
    for pair in (("0.2", "3.5"), ("3.5", "0.2")):
        text = rows + "".join(f"bias_missing_current,ff_198_cold_low,{v},uA,schematic\n" for v in pair)
        table = worst(read_values(write(tmp_path, text)), LIMITS)
        assert table[("ff_198_cold_low", "bias_missing_current")] == (3.5, "")


def test_corners_are_kept_apart(tmp_path):
    text = ("row,where,value,unit,netlist\n"
            "phase_margin,sf_162_cold_low vicm=0.6,50,deg,schematic\n"
            "phase_margin,ff_198_hot_low vicm=0.6,80,deg,schematic\n")
    table = worst(read_values(write(tmp_path, text)), LIMITS)
    assert table[("sf_162_cold_low", "phase_margin")][0] == 50
    assert table[("ff_198_hot_low", "phase_margin")][0] == 80


def test_misses_both_ways():
    assert misses(54.9, (55, None))
    assert not misses(55.1, (55, None))
    assert misses(5.2, (None, 5))
    assert not misses(0.7, (None, 5))


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit,netlist\n",
    "row,value\nphase_margin,60\n",
    "row,where,value,unit,netlist\nphase_margin,ss_162_cold_low,sixty,deg,schematic\n",
    "row,where,value,unit,netlist\nphase_margin,,60,deg,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(CrossingError):
        read_values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(CrossingError):
        read_values(tmp_path / "absent.csv")


def test_row_without_limit_fails(tmp_path):
    text = "row,where,value,unit,netlist\nnoise,ss_162_cold_low,12,nV/rtHz,schematic\n"
    with pytest.raises(CrossingError):
        worst(read_values(write(tmp_path, text)), LIMITS)


def test_render_marks_a_miss_and_fails_on_a_gap():
    corners = [c for c in crossings() if c["name"] in ("sf_162_cold_low", "ff_198_hot_low")]
    limits = {row: (55, None) for row in ["ugb", "phase_margin", "dc_gain", "slew_rise", "slew_fall"]}
    limits.update({"bias_missing_current": (None, 5), "bias_late_start": (None, 10)})
    table = {(c["name"], row): (60.0 if limits[row][0] else 1.0, "") for c in corners for row in limits}
    table[("sf_162_cold_low", "phase_margin")] = (50.0, "vicm=0.6")
    text, missed = render(corners, table, limits, "a test")
    assert missed == ["phase_margin 50 at sf_162_cold_low vicm=0.6"]
    assert "50 (vicm=0.6) missed" in text
    del table[("ff_198_hot_low", "slew_fall")]
    with pytest.raises(CrossingError):
        render(corners, table, limits, "a test")


def test_config_includes_base_and_lists_corners(tmp_path):
    path = tmp_path / "c.toml"
    write_config(path, "signoff/macslew.toml", crossings()[:2])
    text = path.read_text()
    assert text.startswith('include = "signoff/macslew.toml"')
    assert text.count("[[corner]]") == 2


def test_other_rows_give_both_ends_of_a_band_and_mark_misses(tmp_path):
    from macslew.crossings import others
    text = ("row,where,value,unit,netlist\n"
            "ugb_band,fs_198_cold_high vicm=0.9,26.1,MHz,schematic\n"
            "ugb_band,fs_162_hot_high vicm=0.9,13.2,MHz,schematic\n"
            "overshoot,tt_180_hot_low,12,mV,schematic\n"
            "phase_margin,sf_162_cold_low vicm=0.6,58,deg,schematic\n")
    limits = {"ugb_band": (10, 20), "overshoot": (None, 50), "phase_margin": (55, None)}
    lines, missed = others(read_values(write(tmp_path, text)), limits)
    assert missed == ["ugb_band"]
    assert lines == ["- overshoot (at most 50): 12 at tt_180_hot_low",
                     "- ugb_band (at least 10 and at most 20): 13.2 at fs_162_hot_high vicm=0.9, "
                     "26.1 at fs_198_cold_high vicm=0.9 missed"]
