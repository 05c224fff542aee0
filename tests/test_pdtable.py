import pytest

from macslew.pdtable import TableError, deck, probe_name, read_log, rows, transistors

DEVICES = [("xab", "xmp6", "sky130_fd_pr__pfet_01v8_lvt"), ("xpd", "xmn7", "sky130_fd_pr__nfet_01v8_lvt")]


def log(tmp_path, values):
    path = tmp_path / "run.log"
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def full(values):
    out = {"ivdd_na": 12.5}
    for instance, device, _ in DEVICES:
        for quantity in ("vgs", "vds", "vbs", "id"):
            out[probe_name(instance, device, quantity)] = values.get((device, quantity), 0.0)
    return out


def test_transistors_of_the_cells():
    found = transistors("cells/macslew.spice", ["macslew_classab", "macslew_comp"])
    assert ("xab", "xmp6", "sky130_fd_pr__pfet_01v8_lvt") in found
    assert ("xab", "xmn3", "sky130_fd_pr__nfet_01v8") in found
    assert all(instance == "xab" for instance, _, _ in found)


def test_unplaced_cell_fails():
    with pytest.raises(TableError):
        transistors("cells/macslew.spice", ["macslew_nothing"])


def test_deck_probes_every_quantity():
    text = deck(DEVICES)
    assert "@m.xdut.xab.xmp6.msky130_fd_pr__pfet_01v8_lvt[id]" in text
    assert 'echo "xpd_xmn7_vds = $&xpd_xmn7_vds"' in text
    assert text.count("let ") == 1 + 4 * len(DEVICES)


@pytest.mark.parametrize("order", [(1e-9, 3e-8), (3e-8, 1e-9)])
def test_rows_largest_current_first_in_either_order(tmp_path, order):
    values = full({("xmp6", "id"): -order[0], ("xmn7", "id"): order[1], ("xmn7", "vds"): 1.98})
    table = rows(DEVICES, read_log(log(tmp_path, values), DEVICES))
    assert [row[5] for row in table] == sorted([order[0] * 1e9, order[1] * 1e9], reverse=True)
    by_name = {row[0]: row for row in table}
    assert by_name["XPD.XMN7"][3] == 1.98
    assert by_name["XAB.XMP6"][1] == "pfet_01v8_lvt"


def test_missing_value_fails(tmp_path):
    values = full({})
    del values["xpd_xmn7_id"]
    with pytest.raises(TableError):
        read_log(log(tmp_path, values), DEVICES)


@pytest.mark.parametrize("bad", ["nan-ish", "nan", "inf"])
def test_garbled_value_fails(tmp_path, bad):
    values = full({})
    values["xab_xmp6_vgs"] = bad
    with pytest.raises(TableError):
        read_log(log(tmp_path, values), DEVICES)


def test_missing_log_fails(tmp_path):
    with pytest.raises(TableError):
        read_log(tmp_path / "absent.log", DEVICES)
