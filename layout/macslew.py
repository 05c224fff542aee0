import sys
from pathlib import Path

import gdstk

import assembly
import bias
import classab
import comp
import input_stage
import pd

OUT = Path(__file__).resolve().parents[1] / "build" / "gds"

BLOCKS = [
    comp.build,
    bias.build,
    input_stage.build,
    pd.build,
    classab.build,
]


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    cells = []
    for build in BLOCKS:
        cell = build()
        cells.append(cell)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(OUT / f"{cell.name}.gds")
        print(f"wrote {OUT / cell.name}.gds")
    assembly.write(cells)


if __name__ == "__main__":
    main()
    if "--wires" in sys.argv[1:]:
        assembly.wire_loads()
