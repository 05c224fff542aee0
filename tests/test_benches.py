import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def body(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, re.M | re.S)
    assert match, name
    lines = [line.split(" $ ")[0].strip() for line in match.group(0).splitlines()]
    return [line for line in lines[1:-1] if line and not line.startswith("*")]


def test_held_copy_in_the_boost_ac_bench_is_the_top_cell():
    # the copy differs only in the boost's own input, brought out as BINP
    top = body((ROOT / "cells" / "macslew.spice").read_text(), "macslew")
    held = body((ROOT / "benches" / "acboost.sp").read_text(), "macslew_held")
    expected = [line.replace(" ENB INP INN ", " ENB BINP INN ") if line.startswith("XBST ") else line for line in top]
    assert held == expected
    assert any(" BINP " in line for line in held)
