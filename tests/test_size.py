import math
from pathlib import Path

import numpy as np
import pytest

from macslew import size as sizing
from macslew.size import SizingError
from macslew.tables import write_table

CASES = Path(__file__).parent / "cases"

# square-law device, per um of width: id = 0.5 * K / L * (vgs - vt)^2
K = 300e-6
THRESHOLDS = {0.5: 0.45, 1.0: 0.50}
CGG_PER_UM2 = 8e-15


def square_law(length, vt, vgs):
    overdrive = vgs - vt
    current = 0.5 * K / length * overdrive ** 2
    gm = K / length * overdrive
    return current, gm


def rows_for(length, vt, weak=True):
    rows = []
    if weak:
        # a weak-inversion side whose gm/ID rises with vgs, so gm/ID 14 also
        # appears there and must not be picked
        for vgs in np.arange(0.0, vt - 0.005, 0.01):
            rows.append((length, vgs, 1e-12 * math.exp(10 * vgs), 5 + 80 * vgs / vt, 1e3, 10.0, 10.0 / length))
    for vgs in np.arange(vt + 0.02, 1.8 + 1e-9, 0.01):
        current, gm = square_law(length, vt, vgs)
        gain = 0.3 * length / (vgs - vt) * 100
        rows.append((length, vgs, current, gm / current, gm / (2 * math.pi * CGG_PER_UM2 * length), gain, gain / length))
    return rows


@pytest.fixture
def table_path(tmp_path):
    rows = []
    for length, vt in THRESHOLDS.items():
        rows += rows_for(length, vt)
    path = tmp_path / "nfet_01v8_tt.csv"
    write_table(path, rows, "square-law device for the tests")
    return path


def expected(length, gmid, current):
    overdrive = 2 / gmid
    density = 0.5 * K / length * overdrive ** 2
    return current / density, THRESHOLDS[length] + overdrive


@pytest.mark.parametrize("gmid", [4, 10, 14, 20])
@pytest.mark.parametrize("length", [0.5, 1.0])
def test_exact_length(table_path, gmid, length):
    table = sizing.load_table(table_path)
    width, vgs = sizing.size(table, gmid, length, 20e-6)
    width_expected, vgs_expected = expected(length, gmid, 20e-6)
    assert width == pytest.approx(width_expected, rel=0.01)
    assert vgs == pytest.approx(vgs_expected, rel=0.01)


def test_width_scales_with_current(table_path):
    table = sizing.load_table(table_path)
    small, _ = sizing.size(table, 14, 0.5, 10e-6)
    large, _ = sizing.size(table, 14, 0.5, 40e-6)
    assert large / small == pytest.approx(4, rel=1e-9)


def test_interpolated_length(table_path):
    table = sizing.load_table(table_path)
    width, vgs = sizing.size(table, 14, 0.75, 20e-6)
    overdrive = 2 / 14
    density = (0.5 * K / 0.5 * overdrive ** 2 + 0.5 * K / 1.0 * overdrive ** 2) / 2
    assert width == pytest.approx(20e-6 / density, rel=0.01)
    assert vgs == pytest.approx((THRESHOLDS[0.5] + THRESHOLDS[1.0]) / 2 + overdrive, rel=0.01)


def test_operating_point(table_path):
    point = sizing.operating_point(sizing.load_table(table_path), 12, 0.5)
    overdrive = 2 / 12
    current, gm = square_law(0.5, THRESHOLDS[0.5], THRESHOLDS[0.5] + overdrive)
    assert point["id_per_um"] == pytest.approx(current, rel=0.01)
    assert point["ft_hz"] == pytest.approx(gm / (2 * math.pi * CGG_PER_UM2 * 0.5), rel=0.01)
    assert point["gain"] == pytest.approx(0.3 * 0.5 / overdrive * 100, rel=0.01)


def write_curve(path, vgs, gm_id):
    rows = [(1.0, v, 1e-9 * (1 + v), g, 1e9, 50, 50) for v, g in zip(vgs, gm_id)]
    write_table(path, rows, "hand-made gm/ID curve")
    return sizing.load_table(path)


def test_shallow_wiggle_is_crossed(tmp_path):
    # pfet_01v8 shows bumps of well under 2% in moderate inversion
    vgs = np.round(np.arange(0.0, 1.8001, 0.01), 2)
    gm_id = 30 - 15 * vgs
    gm_id[vgs == 1.0] += 0.25
    table = write_curve(tmp_path / "wiggle.csv", vgs, gm_id)
    _, found = sizing.size(table, 25, 1.0, 1e-6)
    assert found == pytest.approx(1 / 3, rel=1e-3)


def test_deep_dip_ends_branch(tmp_path):
    # gm/ID that falls and rises again towards low vgs (leakage) is not used there
    vgs = np.round(np.arange(0.0, 1.8001, 0.01), 2)
    gm_id = np.where(vgs >= 0.6, 30 - 15 * vgs, np.where(vgs >= 0.4, 21 - 20 * (0.6 - vgs), 17 + 25 * (0.4 - vgs)))
    table = write_curve(tmp_path / "dip.csv", vgs, gm_id)
    with pytest.raises(SizingError, match="above the largest"):
        sizing.size(table, 22, 1.0, 1e-6)
    _, found = sizing.size(table, 18, 1.0, 1e-6)
    assert found == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("gmid, length, current, message", [
    (120, 0.5, 20e-6, "above the largest"),
    (1.0, 0.5, 20e-6, "below the smallest"),
    (14, 0.3, 20e-6, "outside the table"),
    (14, 1.5, 20e-6, "outside the table"),
    (-3, 0.5, 20e-6, "positive"),
    (14, 0.5, 0.0, "positive"),
])
def test_outside_table(table_path, gmid, length, current, message):
    table = sizing.load_table(table_path)
    with pytest.raises(SizingError, match=message):
        sizing.size(table, gmid, length, current)


@pytest.mark.parametrize("name", ["table_bad_header.csv", "table_text.csv", "table_nan.csv", "table_columns.csv",
                                  "table_short.csv", "table_empty.csv"])
def test_garbled_table(name):
    with pytest.raises(SizingError):
        sizing.load_table(CASES / name)


def test_missing_table(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        sizing.load_table(tmp_path / "nfet_01v8_tt.csv")


@pytest.mark.parametrize("dev, name", [
    ("nfet", "nfet_01v8"), ("nfet_lvt", "nfet_01v8_lvt"), ("pfet", "pfet_01v8"), ("pfet_lvt", "pfet_01v8_lvt"),
    ("nfet_01v8", "nfet_01v8"), ("PFET_01V8_LVT", "pfet_01v8_lvt"), ("sky130_fd_pr__nfet_01v8", "nfet_01v8"),
])
def test_device_names(dev, name):
    assert sizing.device_name(dev) == name


def test_unknown_device():
    with pytest.raises(SizingError, match="unknown device"):
        sizing.device_name("nokit_nfet")


# command line


def test_cli(table_path, capsys):
    argv = ["--dev", "nfet", "--gmid", "14", "--l", "0.5", "--id", "20e-6", "--tables", str(table_path.parent)]
    assert sizing.main(argv) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    width_expected, vgs_expected = expected(0.5, 14, 20e-6)
    assert float(printed["W"].removesuffix(" um")) == pytest.approx(width_expected, rel=0.01)
    assert float(printed["Vgs"].removesuffix(" V")) == pytest.approx(vgs_expected, rel=0.01)
    assert "id density" in printed


@pytest.mark.parametrize("argv, message", [
    (["--dev", "nfet", "--gmid", "14", "--l", "0.5", "--id", "20e-6", "--corner", "ss"], "cannot read"),
    (["--dev", "nokit", "--gmid", "14", "--l", "0.5", "--id", "20e-6"], "unknown device"),
    (["--dev", "nfet", "--gmid", "150", "--l", "0.5", "--id", "20e-6"], "above the largest"),
    (["--dev", "nfet", "--gmid", "14", "--l", "8", "--id", "20e-6"], "outside the table"),
])
def test_cli_errors(table_path, capsys, argv, message):
    assert sizing.main(argv + ["--tables", str(table_path.parent)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
