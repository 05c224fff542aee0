import math
import re
from pathlib import Path

import numpy as np
import pytest

from macslew import tables
from macslew.tables import COLUMNS, TableError

CASES = Path(__file__).parent / "cases"
GARBLED = ["table_bad_header.csv", "table_text.csv", "table_nan.csv", "table_columns.csv",
           "table_short.csv", "table_order.csv", "table_empty.csv", "table_header_only.csv"]


def sample_rows():
    rows = []
    for length in (0.5, 1.0):
        for vgs in np.arange(0.3, 1.0, 0.01):
            rows.append((length, vgs, 1e-6 * vgs, 10.0 / vgs, 1e9 / length, 40 * length, 40.0))
    return rows


# reader


def test_round_trip(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    tables.write_table(path, sample_rows(), "written by the tests")
    lines = path.read_text().splitlines()
    assert lines[0] == "# written by the tests"
    assert lines[1] == ",".join(COLUMNS)

    table = tables.read_table(path)
    assert sorted(table) == [0.5, 1.0]
    curve = table[0.5]
    assert set(curve) == set(COLUMNS)
    assert curve["vgs"][0] == pytest.approx(0.3)
    assert curve["gm_id"][0] == pytest.approx(10.0 / 0.3, rel=1e-6)
    assert curve["id_per_um"][-1] == pytest.approx(1e-6 * curve["vgs"][-1], rel=1e-6)


@pytest.mark.parametrize("name", GARBLED)
def test_garbled(name):
    with pytest.raises(TableError):
        tables.read_table(CASES / name)


def test_missing(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        tables.read_table(tmp_path / "nfet_01v8_tt.csv")


def test_non_positive_length(tmp_path):
    rows = [(0.0,) + row[1:] for row in sample_rows()]
    path = tmp_path / "zero.csv"
    tables.write_table(path, rows, "zero length")
    with pytest.raises(TableError, match="positive"):
        tables.read_table(path)


def test_table_names():
    assert tables.table_name("nfet_01v8", "tt") == "nfet_01v8_tt.csv"
    assert tables.table_name("pfet_01v8_lvt", "ss", 85) == "pfet_01v8_lvt_ss_85c.csv"
    assert tables.table_name("pfet_01v8", "ff", -40) == "pfet_01v8_ff_-40c.csv"


# deck


def test_deck(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = tables.deck("ss", 27, tables.model_library(), "op.txt")
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss" in lines
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert "set num_threads=1" in control
    assert "dc vgn 0 1.8 0.01" in control

    devices = [line for line in lines if line.startswith("xm")]
    assert len(devices) == sum(len(lengths) for _, lengths in tables.DEVICES.values())
    for line in devices:
        w = float(re.search(r" w=(\S+)", line).group(1))
        assert w == 5
        assert f"ad={w * 0.29:g} as={w * 0.29:g}" in line
        assert f"pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g}" in line
    lvt = [line for line in devices if "pfet_01v8_lvt" in line]
    assert min(float(re.search(r" l=(\S+)", line).group(1)) for line in lvt) == 0.35

    saved = " ".join(line for line in control if line.startswith("save"))
    written = next(line for line in control if line.startswith("wrdata"))
    for parameter in tables.PARAMETERS:
        name = f"@m.xm1.msky130_fd_pr__nfet_01v8[{parameter}]"
        assert name in saved
        assert name in written


def test_model_library_follows_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/somewhere")
    assert str(tables.model_library()) == "/somewhere/sky130A/libs.tech/combined/sky130.lib.spice"
    monkeypatch.delenv("PDK_ROOT")
    assert str(tables.model_library()) == "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"


# command line, with a stand-in for ngspice


def synthetic_output(path):
    vgs = np.arange(181) * 0.01
    names = ["v-sweep"]
    columns = [vgs]
    for instance, device, _, length in tables.instances():
        current = 1e-6 * np.exp(vgs)
        values = {"id": current, "gm": 0.5 * current, "gds": 0.01 * current, "cgg": np.full_like(vgs, 1e-14 * length)}
        for parameter in tables.PARAMETERS:
            names.append(tables.vector(instance, device, parameter))
            columns.append(values[parameter])
    data = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")


@pytest.fixture
def kit(tmp_path, monkeypatch):
    library = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")

    def install(script):
        fake = tools / "ngspice"
        fake.write_text("#!/bin/sh\n" + script + "\n")
        fake.chmod(0o755)

    return tmp_path, install


def test_cli_success(kit, capsys):
    root, install = kit
    synthetic_output(root / "op_source.txt")
    install(f"cp {root / 'op_source.txt'} op.txt")
    out = root / "tables"
    assert tables.main(["--out", str(out), "--corners", "tt,ss", "--jobs", "2"]) == 0

    for device in tables.DEVICES:
        for corner in ("tt", "ss"):
            path = out / f"{device}_{corner}.csv"
            assert path.read_text().startswith("# written by macslew.tables")
            table = tables.read_table(path)
            assert sorted(table) == sorted(float(length) for length in tables.DEVICES[device][1])
    curve = tables.read_table(out / "pfet_01v8_lvt_tt.csv")[0.35]
    assert curve["gm_id"] == pytest.approx(np.full(181, 0.5))
    assert curve["id_per_um"][0] == pytest.approx(1e-6 / 5)
    assert curve["gain"] == pytest.approx(np.full(181, 50.0))
    assert curve["gain_per_um"] == pytest.approx(np.full(181, 50.0 / 0.35))
    assert curve["ft_hz"][0] == pytest.approx(0.5e-6 / (2 * math.pi * 0.35e-14), rel=1e-5)


@pytest.mark.parametrize("script, message", [
    ("exit 1", "ngspice failed"),
    ("echo 'Error: unknown subckt' ; exit 0", "ngspice failed"),
    ("exit 0", "wrote no"),
    ("echo 'time v(x)' > op.txt; echo '0 1' >> op.txt; echo '1 nan' >> op.txt; echo '2 1' >> op.txt", "garbled"),
    ("printf ' v-sweep\\n 0\\n 0.01\\n 0.02\\n' > op.txt", "v-sweep"),
])
def test_cli_failed_run(kit, capsys, script, message):
    root, install = kit
    install(script)
    out = root / "tables"
    (out).mkdir()
    stale = out / "nfet_01v8_tt.csv"
    stale.write_text("old\n")
    assert tables.main(["--out", str(out), "--corners", "tt"]) != 0
    assert message in capsys.readouterr().err
    assert not stale.exists()


def test_cli_missing_ngspice(kit, capsys, monkeypatch):
    root, _ = kit
    monkeypatch.setenv("PATH", str(root / "bin"))
    assert tables.main(["--out", str(root / "tables")]) != 0
    assert "ngspice not found" in capsys.readouterr().err


def test_cli_missing_library(kit, capsys, monkeypatch):
    root, install = kit
    install("exit 0")
    monkeypatch.setenv("PDK_ROOT", str(root / "nokit"))
    assert tables.main(["--out", str(root / "tables")]) != 0
    assert "model library not found" in capsys.readouterr().err


def test_cli_unknown_corner(kit, capsys):
    root, install = kit
    install("exit 0")
    assert tables.main(["--out", str(root / "tables"), "--corners", "tt,nokit"]) != 0
    assert "unknown corner nokit" in capsys.readouterr().err
