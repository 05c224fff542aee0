import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "cells" / "macslew_boost.py"


def load():
    spec = importlib.util.spec_from_file_location("macslew_boost_netlist", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_the_script_output():
    assert load().main(["--check"]) == 0


def test_every_mos_has_junction_geometry_and_a_reason():
    for line in load().netlist().splitlines():
        if line.startswith("XM"):
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")), line
            assert " $ " in line, line


def test_pg_and_ng_get_the_same_mirror():
    text = load().netlist()
    for gate, polarity in (("BN", "nfet"), ("BP", "pfet")):
        pg = re.findall(rf"^XM\w+ PG {gate} \S+ \S+ sky130_fd_pr__{polarity}_01v8 (W=\S+ L=\S+)", text, re.M)
        ng = re.findall(rf"^XM\w+ NG {gate} \S+ \S+ sky130_fd_pr__{polarity}_01v8 (W=\S+ L=\S+)", text, re.M)
        assert pg and sorted(pg) == sorted(ng)


def test_a_bank_repeats_equal_units():
    lines = load().bank("XMX", "D", "G", "S", "B", "nfet_01v8", 0.5, 0.25, 3, "note")
    assert [line.split()[0] for line in lines] == ["XMXA", "XMXB", "XMXC"]
    assert len({line.split(" $ ")[0].split(" ", 1)[1] for line in lines}) == 1
