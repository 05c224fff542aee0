import argparse
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = Path("build/classa")
SEARCH = RUNS / "search"
CONFIG = "benches/classa.toml"
MACSLEW_CONFIG = "signoff/macslew.toml"
LIMITS = "signoff/macslew.limits.toml"
RESULTS = RUNS / "results.json"
DOC = Path("doc/classa_comparison.rst")
PROGRAM = "python3 -m macslew.classa"

BENCHES = ("slew", "ac", "supply")
DESIGNS = (
    ("Macslew", "macslew"),
    ("class-A, equal current", "classa_equal"),
    ("class-A, least current", "classa_lean"),
)
REFERENCE_VICM = "0.9"
REFERENCE_CORNER = "tt"
FIGURES = ("iq_ua", "slew_rise_vus", "slew_fall_vus", "ugb_mhz", "pm_deg_min", "gain_db_min")
LOAD_PF = 10.0
EQUAL_TOLERANCE = 0.05

# locked rows that every design is held to, by figure
ROWS = {
    "slew_rise_vus": "slew_rise",
    "slew_fall_vus": "slew_fall",
    "ugb_mhz": "ugb",
    "pm_deg_min": "phase_margin",
    "gain_db_min": "dc_gain",
}

# bounded search for the least current, cheapest sizing first; each entry is
# (output source units, Miller capacitor side in um, nulling resistor length in um)
SEARCH_SIZINGS = (
    (10, 33, 14), (10, 36, 13),
    (11, 33, 14), (11, 36, 13),
    (12, 33, 14), (12, 36, 13),
    (13, 33, 14), (13, 36, 13),
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ClassAError(Exception):
    pass


def jobs():
    value = os.environ.get("CLASSA_JOBS", "2")
    if not value.isdigit() or int(value) < 1:
        raise ClassAError(f"CLASSA_JOBS must be a positive count, not {value!r}")
    return value


# limits

def load_toml(path):
    try:
        with open(ROOT / path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ClassAError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ClassAError(f"{path}: {error}") from None


def locked_corners(path=LIMITS):
    corners = [corner["name"] for corner in load_toml(path).get("corner", [])]
    if not corners:
        raise ClassAError(f"{path}: no corners")
    return corners


def vicm_grid(path=LIMITS, row="phase_margin"):
    for spec in load_toml(path).get("spec", []):
        if spec.get("name") == row:
            points = spec.get("at", {}).get("vicm")
            if not isinstance(points, list) or not points:
                raise ClassAError(f"{path}: row {row} has no common-mode grid")
            return [str(point) for point in points]
    raise ClassAError(f"{path}: no row {row}")


def row_limits(path=LIMITS):
    specs = {spec.get("name"): spec for spec in load_toml(path).get("spec", [])}
    limits = {}
    for key, name in ROWS.items():
        if name not in specs or "min" not in specs[name]:
            raise ClassAError(f"{path}: no lower limit for row {name}")
        limits[key] = float(specs[name]["min"])
    return limits


def vicm_volts(label, vdd):
    match = re.fullmatch(rf"vdd-({NUMBER})", label)
    return vdd - float(match.group(1)) if match else float(label)


def macslew_source(path=MACSLEW_CONFIG):
    # macslew's figures are extracted only where every block it lists has a layout
    config = load_toml(path)
    library = config.get("library", {})
    cells = {name: dict(library) for name in library.get("cells", [])}
    for entry in config.get("cell", []):
        cells.setdefault(entry.get("name"), {}).update(entry)
    if not cells:
        raise ClassAError(f"{path}: lists no cells")
    undrawn = sorted(name for name, keys in cells.items() if "layout" not in keys)
    return ("extracted" if not undrawn else "schematic"), undrawn


# bench copies

def read_cell(cell, folder="cells"):
    path = ROOT / folder / f"{cell}.spice"
    try:
        return path.read_text()
    except OSError as error:
        raise ClassAError(f"{path}: cannot read ({error.strerror})") from None


def instances(text):
    found = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("X"):
            found.append(words)
    return found


def cell_blocks(text):
    blocks = []
    for words in instances(text):
        if re.fullmatch(r"macslew_\w+", words[-1]) and words[-1] not in blocks:
            blocks.append(words[-1])
    return blocks


def derive_deck(text, cell, blocks, folder="cells"):
    lines = text.splitlines()
    includes = [index for index, line in enumerate(lines) if re.match(r"\.include\s+cells/macslew\w*\.spice\s*$", line)]
    duts = [index for index, line in enumerate(lines) if re.match(r"XDUT\s.*\smacslew\s*$", line, re.IGNORECASE)]
    if not includes:
        raise ClassAError("deck includes no macslew cell")
    if len(duts) != 1:
        raise ClassAError(f"deck has {len(duts)} XDUT lines instantiating macslew, expected 1")

    # the blocks that the cell instantiates are included as they are, ahead of it
    out = []
    for index, line in enumerate(lines):
        if index == includes[0]:
            out += [f".include cells/{block}.spice" for block in blocks]
            out.append(f".include {folder}/{cell}.spice")
        elif index in includes:
            continue
        elif index == duts[0]:
            out.append(re.sub(r"macslew\s*$", cell, line))
        else:
            out.append(line)
    return "\n".join(drop_inner_probes(out)) + "\n"


def drop_inner_probes(lines):
    # the class-A cells have none of macslew's inner nets, and ngspice voids a run
    # that names a missing net, so every probe inside XDUT goes, with what it feeds
    dropped = set()
    kept = []
    for line in lines:
        lower = line.lower()
        if lower.startswith("save ") and "xdut." in lower:
            vectors = [word for word in line.split()[1:] if "xdut." not in word.lower()]
            if vectors:
                kept.append("save " + " ".join(vectors))
            continue
        uses = {name for name in re.findall(r"\w+", lower) if name in dropped}
        if "xdut." in lower or uses:
            defined = re.match(r"\s*(?:let\s+(\w+)\s*=|meas\s+\w+\s+(\w+)\s)", lower)
            if defined:
                dropped.add(defined.group(1) or defined.group(2))
            continue
        kept.append(line)
    return kept


def write_decks(target, cells, folder="cells"):
    target.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        blocks = cell_blocks(read_cell(cell, folder))
        if not blocks:
            raise ClassAError(f"{folder}/{cell}.spice instantiates no macslew block")
        for bench in BENCHES:
            text = (ROOT / "benches" / f"{bench}.sp").read_text()
            (target / f"{bench}_{cell}.sp").write_text(derive_deck(text, cell, blocks, folder))


# search sizings

def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def unit_source(bias_text=None):
    # the output source copies the bias block's pmos density, a half unit
    # of 12/1 at 5 uA on the vbp line, so a unit of 10 uA is twice its width
    for words in instances(bias_text if bias_text is not None else read_cell("macslew_bias")):
        if words[0].upper() == "XMB11":
            sizes = dict(re.findall(rf"\b([WL])=({NUMBER})", " ".join(words)))
            return 2 * float(sizes["W"]), float(sizes["L"])
    raise ClassAError("macslew_bias has no XMB11 half-unit source on vbp")


def candidate_name(units, side, length):
    return f"classa_u{units}_c{side}_r{length:g}".replace(".", "p")


def candidate(template, name, units, side, length, unit_width):
    # output source of the given units, output nmos at the template's density per unit,
    # square Miller capacitor and nulling resistor; comments do not carry over
    devices = {words[0].upper(): words for words in instances(template)}
    for needed in ("XMP1", "XMN1", "XCC", "XRZ"):
        if needed not in devices:
            raise ClassAError(f"template has no {needed}")
    source_width = units * unit_width
    nmos = dict(re.findall(rf"\b([WL])=({NUMBER})", " ".join(devices["XMN1"])))
    source = dict(re.findall(rf"\b([WL])=({NUMBER})", " ".join(devices["XMP1"])))
    nmos_width = float(nmos["W"]) * source_width / float(source["W"])

    out = []
    for line in template.splitlines():
        body = line.split("$")[0].rstrip()
        words = body.split()
        head = words[0].upper() if words else ""
        if head.startswith(".SUBCKT") or head.startswith(".ENDS"):
            body = re.sub(r"\bclassa_\w+", name, body)
        elif head == "XMP1":
            body = " ".join(words[:6]) + f" W={source_width:g} L={source['L']} {junctions(source_width)}"
        elif head == "XMN1":
            body = " ".join(words[:6]) + f" W={nmos_width:.4g} L={nmos['L']} {junctions(nmos_width)}"
        elif head == "XCC":
            body = " ".join(words[:4]) + f" W={side:g} L={side:g}"
        elif head == "XRZ":
            body = re.sub(rf"\bL={NUMBER}", f"L={length:g}", body)
        elif body.startswith("*"):
            continue
        out.append(body)
    return "\n".join(out) + "\n"


def write_search(folder=SEARCH):
    target = ROOT / folder
    cells = target / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    template = read_cell("classa_lean")
    unit_width, _ = unit_source()
    names = []
    for units, side, length in SEARCH_SIZINGS:
        name = candidate_name(units, side, length)
        (cells / f"{name}.spice").write_text(candidate(template, name, units, side, length, unit_width))
        names.append(name)
    write_decks(target / "decks", names, str(folder / "cells"))
    config = [
        f'include = "{LIMITS}"',
        "",
        "[vars]",
        f'design = "{names[0]}"',
        "",
        "[library]",
        'cells = ["macslew_bias", "macslew_input"]',
        'schematic = "cells/{cell}.spice"',
        "",
    ]
    for name in names:
        config += ["[[cell]]", f'name = "{name}"', f'schematic = "{folder}/cells/{name}.spice"', ""]
    for bench in BENCHES:
        config += ["[[bench]]", f'name = "{bench}"', f'deck = "{folder}/decks/{bench}_$design.sp"']
        if bench == "slew":
            config.append('post = "python3 -m macslew.measure slew"')
        config.append("")
    (target / "search.toml").write_text("\n".join(config))
    return names


# runs

def run_command(cell, corner, out, config=CONFIG):
    common = ["--corner", corner, "--schematic", "--samples", "0", "-j", jobs(), "--out", str(out)]
    if cell == "macslew":
        return ["signoff", "sim", MACSLEW_CONFIG, *BENCHES, *common]
    return ["signoff", "sim", config, *BENCHES, "-D", f"design={cell}", *common]


def simulate(cell, corner, folder=RUNS, config=CONFIG):
    command = run_command(cell, corner, folder / f"{cell}_{corner}", config)
    log = ROOT / folder / f"{cell}_{corner}.log"
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    # signoff exits with 1 when a row misses its limit, which the class-A cells do
    # on power-down; a run that gave no figures is caught when the log is read
    if result.returncode not in (0, 1):
        raise ClassAError(f"{' '.join(command)} exited with {result.returncode}; see {log}")


# signoff's printed figures

def read_log(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ClassAError(f"{path}: cannot read ({error.strerror})") from None

    runs = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"(slew|ac|supply) (\w+)((?: \w+=\S+)*): (.*)$", line)
        if not match:
            continue
        bench, corner, conditions, rest = match.groups()
        at = dict(item.split("=", 1) for item in conditions.split())
        key = (bench, corner, at.get("vicm"))
        if key in runs:
            raise ClassAError(f"{path}:{number}: second record of {bench} at {corner} {conditions.strip()}")
        if re.fullmatch(rf"(\w+={NUMBER})(, \w+={NUMBER})*", rest):
            figures = {}
            for item in rest.split(", "):
                name, value = item.split("=", 1)
                figures[name] = float(value)
                if not math.isfinite(figures[name]):
                    raise ClassAError(f"{path}:{number}: {name} is not finite")
            runs[key] = {"figures": figures}
        else:
            seen = re.search(r"see (\S+run\.log)", rest)
            runs[key] = {"failure": rest, "run_log": seen.group(1) if seen else None}
    if not runs:
        raise ClassAError(f"{path}: no bench figures")
    return runs


def no_crossing_gain(run_log):
    # a loop whose gain never reaches 0 dB has no bandwidth or phase margin,
    # and signoff voids the run, but its dc gain is still a figure
    if run_log is None:
        return None
    try:
        text = (ROOT / run_log).read_text()
    except OSError:
        return None
    if not re.search(r"meas ac ugb_hz .* failed", text):
        return None
    gain = re.search(rf"^gain_db\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    return float(gain.group(1)) if gain else None


def figure(runs, key, name, where):
    run = runs.get(key)
    if run is None:
        raise ClassAError(f"no {key[0]} run at {where}")
    if "failure" in run:
        raise ClassAError(f"{key[0]} at {where}: {run['failure']}")
    if name not in run["figures"]:
        raise ClassAError(f"{key[0]} at {where} printed no {name}")
    return run["figures"][name]


def least(values):
    # the least of the figures and the point that gave it; a missing figure is the worst
    if not values:
        raise ClassAError("no figures to pick the least from")
    missing = [label for label, value in values.items() if value is None]
    if missing:
        return None, missing[0]
    label = min(values, key=values.get)
    return values[label], label


def corner_figures(runs, corner, grid, notes):
    gain, ugb, phase = {}, {}, {}
    for label in grid:
        run = runs.get(("ac", corner, label))
        where = f"{corner} vicm={label}"
        if run is not None and "failure" in run:
            held = no_crossing_gain(run["run_log"])
            if held is None:
                raise ClassAError(f"ac at {where}: {run['failure']}")
            gain[label], ugb[label], phase[label] = held, None, None
            notes.append(f"{where}: the loop gain never reaches 0 dB (DC gain {held:.1f} dB), "
                         "so the ac bench gives no bandwidth or phase margin there")
            continue
        gain[label] = figure(runs, ("ac", corner, label), "gain_db", where)
        ugb[label] = figure(runs, ("ac", corner, label), "ugb_mhz", where)
        phase[label] = figure(runs, ("ac", corner, label), "pm_deg", where)

    if REFERENCE_VICM not in ugb:
        raise ClassAError(f"the common-mode grid has no {REFERENCE_VICM} V point")
    pm_min, pm_at = least(phase)
    gain_min, gain_at = least(gain)
    return {
        "iq_ua": figure(runs, ("supply", corner, None), "iq_ua", corner),
        "slew_rise_vus": figure(runs, ("slew", corner, None), "rise_vus", corner),
        "slew_fall_vus": figure(runs, ("slew", corner, None), "fall_vus", corner),
        "ugb_mhz": ugb[REFERENCE_VICM],
        "pm_deg_min": pm_min,
        "pm_vicm": pm_at,
        "gain_db_min": gain_min,
        "gain_vicm": gain_at,
        "gain_db_by_vicm": gain,
        "pm_deg_by_vicm": phase,
    }


def figure_of_merit(figures):
    # slower edge times the load over the quiescent current: (V/us) pF / mA
    edges = (figures["slew_rise_vus"], figures["slew_fall_vus"])
    if None in edges or not figures["iq_ua"] or figures["iq_ua"] <= 0:
        raise ClassAError("a figure of merit needs both edges and a positive supply current")
    return min(edges) * LOAD_PF / (figures["iq_ua"] / 1000)


def worst(table, key, corners):
    # least value over the corners and its corner; a corner without the figure is the worst
    found = {corner: table[corner][key] for corner in corners}
    value, corner = least(found)
    return value, corner


def misses(table, corners, limits):
    missed = []
    for key, name in ROWS.items():
        short = [corner for corner in corners if table[corner][key] is None or table[corner][key] < limits[key]]
        if short:
            missed.append((name, short))
    return missed


def collect_design(cell, corners, grid, folder=RUNS):
    notes, table = [], {}
    for corner in corners:
        runs = read_log(ROOT / folder / f"{cell}_{corner}.log")
        table[corner] = corner_figures(runs, corner, grid, notes)
    return table, notes


def collect(corners, grid, folder=RUNS):
    designs = []
    for name, cell in DESIGNS:
        table, notes = collect_design(cell, corners, grid, folder)
        designs.append({
            "name": name, "cell": cell, "corners": table, "notes": notes,
            "fom": figure_of_merit(table[REFERENCE_CORNER]),
        })
    return designs


def search(corners, grid, limits, simulate_runs=True, folder=SEARCH):
    # cheapest sizing first; once one passes every row, dearer ones are not run
    names = write_search(folder) if simulate_runs else [candidate_name(*sizing) for sizing in SEARCH_SIZINGS]
    config = str(folder / "search.toml")
    tried = []
    for sizing, name in zip(SEARCH_SIZINGS, names):
        if any(entry["passes"] for entry in tried) and sizing[0] > min(entry["units"] for entry in tried if entry["passes"]):
            break
        if simulate_runs:
            for corner in corners:
                simulate(name, corner, folder, config)
        table, _ = collect_design(name, corners, grid, folder)
        missed = misses(table, corners, limits)
        tried.append({
            "cell": name, "units": sizing[0], "side_um": sizing[1], "rz_length_um": sizing[2],
            "iq_ua": table[REFERENCE_CORNER]["iq_ua"],
            "worst": {key: worst(table, key, corners) for key in ROWS},
            "missed": missed, "passes": not missed,
        })
    passing = [entry for entry in tried if entry["passes"]]
    chosen = min(passing, key=lambda entry: entry["iq_ua"]) if passing else None
    return tried, chosen


# document

def cell_sizes(text, unit_width):
    devices = {}
    for words in instances(text):
        sizes = dict(re.findall(rf"\b([WL])=({NUMBER})", " ".join(words)))
        if "W" in sizes and "L" in sizes:
            devices[words[0].upper()] = (float(sizes["W"]), float(sizes["L"]))
    missing = [name for name in ("XMP1", "XMN1", "XCC", "XRZ") if name not in devices]
    if missing:
        raise ClassAError(f"no {', '.join(missing)} with W and L")
    return {
        "units": devices["XMP1"][0] / unit_width,
        "nmos": devices["XMN1"],
        "cc": devices["XCC"],
        "rz": devices["XRZ"],
    }


def text(value, digits=1):
    return "n/a" if value is None else f"{value:.{digits}f}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + "\n     - ".join(row))
    lines.append("")
    return lines


def corner_supplies(path=LIMITS):
    return {corner["name"]: float(corner["vdd"]) for corner in load_toml(path)["corner"]}


def joined(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def findings(designs, corners, limits, chosen, overhead_ua):
    macslew, equal, lean = designs
    reference = REFERENCE_CORNER
    sentences = []

    iq_macslew, iq_equal = macslew["corners"][reference]["iq_ua"], equal["corners"][reference]["iq_ua"]
    at_equal = abs(iq_equal / iq_macslew - 1) <= EQUAL_TOLERANCE
    for design in (equal, lean):
        missed = misses(design["corners"], corners, limits)
        if missed:
            detail = joined(f"{name} at {joined(short)}" for name, short in missed)
            sentences.append(f"The {design['name']} design misses {detail}.")
        else:
            sentences.append(f"The {design['name']} design meets every locked row at the five corners.")

    slower = {}
    for design in designs:
        edges = [worst(design["corners"], key, corners) for key in ("slew_rise_vus", "slew_fall_vus")]
        slower[design["cell"]] = min(edges, key=lambda edge: -math.inf if edge[0] is None else edge[0])
    sentences.append(
        f"At its worst corner the slower edge is {text(slower['macslew'][0])} V/us ({slower['macslew'][1]}) for "
        f"Macslew at {iq_macslew:.0f} uA, {text(slower['classa_equal'][0])} V/us ({slower['classa_equal'][1]}) for "
        f"the equal-current design at {iq_equal:.0f} uA and {text(slower['classa_lean'][0])} V/us "
        f"({slower['classa_lean'][1]}) for the least-current design at {lean['corners'][reference]['iq_ua']:.0f} uA. "
        "The class-A output lifts the load and the Miller capacitor from its source alone on the rising edge, "
        "so that edge is the slower one and grows with the source current.")
    sentences.append(
        f"The figure of merit at {reference} is {macslew['fom']:.0f} (V/us) pF/mA for Macslew, {equal['fom']:.0f} "
        f"for the equal-current design and {lean['fom']:.0f} for the least-current design.")

    if not at_equal:
        sentences.append(
            f"This Macslew draws {iq_macslew:.0f} uA at {reference}, so the equal-current design "
            f"is {100 * iq_equal / iq_macslew:.0f} % of it and the two are not at equal current. "
            f"The class-A figure of merit is not a constant either, because about {overhead_ua:.0f} uA of bias "
            "block and input stage is spent before the output source carries any current, so it rises with the "
            "current. The claim can be judged only once Macslew and the equal-current design draw the same "
            "current, and this run does not judge it.")
    elif macslew["fom"] > equal["fom"]:
        sentences.append("At equal current Macslew slews faster than the class-A amplifier, so the comparison "
                         "supports the claim that the class-AB output removes the class-A slew limit without "
                         "raising the quiescent current.")
    else:
        sentences.append("At equal current the class-A amplifier slews at least as fast as Macslew, so the "
                         "comparison does not support the claim that the class-AB output removes the class-A "
                         "slew limit without raising the quiescent current.")
    if chosen is None:
        sentences.append("No sizing of the search met every row, so the least-current design is not a proven least.")
    return " ".join(sentences)


def fixed_overhead(designs, unit_width, folder="cells"):
    # supply current at no output source, from the two class-A cells' units and currents
    points = []
    for design in designs[1:]:
        units = cell_sizes(read_cell(design["cell"], folder), unit_width)["units"]
        points.append((units, design["corners"][REFERENCE_CORNER]["iq_ua"]))
    (units_a, iq_a), (units_b, iq_b) = points
    if math.isclose(units_a, units_b):
        raise ClassAError("the two class-A cells have the same output source, so the fixed current is unknown")
    per_unit = (iq_b - iq_a) / (units_b - units_a)
    return iq_a - units_a * per_unit


def render(designs, corners, grid, limits, tried, chosen, sources, date):
    supplies = corner_supplies()
    unit_width, unit_length = unit_source()
    macslew = designs[0]
    lines = [
        "Class-A comparison",
        "==================",
        "",
        f"This file is generated by ``{PROGRAM}`` from the runs it made under build/classa on {date}.",
        "Edit the script or the cells, not this file.",
        "",
        "Design",
        "------",
        "",
        "Each class-A amplifier instantiates Macslew's own bias block and input stage, unchanged, and",
        "replaces the class-AB output, its power-down block and its two Miller paths with a class-A output.",
        "The summing branches of the folded cascode are shorted (PA to NA, PG to NG), so the bottom mirror's",
        "diode is fed by the left branch alone and the right branch drives one high-impedance node. An LVT",
        "NMOS common-source output hangs on that node (NG), on a PMOS current source that copies the bias",
        f"block's {unit_width:g}/{unit_length:g} PMOS unit (10 uA). One cap_mim_m3_1 from OUT to NG with a",
        "res_high_po nulling resistor compensates the loop. IBIAS feeds the bias block's input directly, and",
        "EN is not connected, so power-down is not compared. Each cell has the seven ports of Macslew's top",
        "cell and runs in Macslew's own testbenches.",
        "",
    ]
    rows = []
    for name, cell in DESIGNS[1:]:
        sizes = cell_sizes(read_cell(cell), unit_width)
        rows.append([name, cell, f"{sizes['units']:g} units", f"{sizes['nmos'][0]:g}/{sizes['nmos'][1]:g}",
                     f"{sizes['cc'][0]:g} um x {sizes['cc'][1]:g} um", f"{sizes['rz'][0]:g} um x {sizes['rz'][1]:g} um"])
    lines += list_table(["Design", "Cell", "Output source", "Output NMOS (W/L, um)", "Cc (MIM, W x L)",
                         "Rz (res_high_po, W x L)"], rows)
    lines += [
        "The equal-current design's output source is set between two sizings of the search to the",
        "quiescent current of Macslew's second version at tt, and the script reads Macslew's own figure",
        "from its supply run and says below whether the two are within 5 % of each other. The",
        "least-current design is the cheapest sizing of the search below that meets every locked row. On",
        "the rising edge the class-A output charges the load and the Miller capacitor from its source",
        "alone, so the source current sets the slower edge.",
        "",
        "Figures",
        "-------",
        "",
        "Every figure is from ``signoff sim`` of Macslew's slew, ac and supply testbenches at the five",
        "locked corners. The class-A testbenches are copies in which only the included cells, the cell on",
        "the XDUT line and the probes of Macslew's inner nets differ. The supply current is the enabled",
        "current of the supply testbench. The bandwidth is taken at a 0.9 V common mode, and the phase",
        "margin and DC gain are the least over the whole common-mode grid of the phase-margin row. The",
        f"figure of merit is the slower edge times {LOAD_PF:g} pF over the quiescent current, at {REFERENCE_CORNER}.",
        "",
    ]
    drawn = sources["drawn"] == "extracted"
    lines += [
        "Every figure in this file is a schematic figure, Macslew's included. "
        + ("Macslew's sign-off configuration gives a layout for each of its blocks, but the comparison "
           "simulates every design from its schematic so that neither side carries extracted parasitics. "
           "Macslew's top cell keeps its estimated wire loads between blocks, which the class-A cells do not have." if drawn else
           f"Macslew's sign-off configuration gives no layout for {joined(sources['undrawn'])}, so its "
           "figures could not be extracted in any case."),
        "",
    ]
    labels = {
        "iq_ua": "Supply current (uA)",
        "slew_rise_vus": "Rising edge (V/us)",
        "slew_fall_vus": "Falling edge (V/us)",
        "ugb_mhz": "UGB at 0.9 V (MHz)",
        "pm_deg_min": "Least phase margin (deg)",
        "gain_db_min": "Least DC gain (dB)",
    }
    header = ["Figure"]
    for design in designs:
        header += [f"{design['name']}, {REFERENCE_CORNER}", f"{design['name']}, worst"]
    rows = []
    for key in FIGURES:
        row = [labels[key]]
        for design in designs:
            table = design["corners"]
            row.append(text(table[REFERENCE_CORNER][key]))
            if key == "iq_ua":
                value, corner = max((table[corner][key], corner) for corner in corners)
            else:
                value, corner = worst(table, key, corners)
            row.append(f"{text(value)} ({corner})")
        rows.append(row)
    row = ["Figure of merit ((V/us) pF/mA)"]
    for design in designs:
        row += [f"{design['fom']:.0f}", ""]
    rows.append(row)
    lines += list_table(header, rows)
    lines += [
        "The worst column gives the least value over the corners, and the corner that gave it, except for",
        "the supply current, where it gives the most. The locked limits are at least "
        f"{limits['slew_rise_vus']:g} V/us on each edge, {limits['ugb_mhz']:g} MHz, {limits['pm_deg_min']:g} deg and "
        f"{limits['gain_db_min']:g} dB.",
        "",
        "By corner",
        "~~~~~~~~~",
        "",
    ]
    rows = []
    for corner in corners:
        for design in designs:
            figures = design["corners"][corner]
            rows.append([f"{corner} ({supplies[corner]:.2f} V)", design["name"]]
                        + [text(figures[key]) for key in FIGURES]
                        + [f"{figures['pm_vicm']}, {figures['gain_vicm']}"])
    lines += list_table(["Corner", "Design", "Supply (uA)", "Rising (V/us)", "Falling (V/us)", "UGB (MHz)",
                         "Phase margin (deg)", "Gain (dB)", "Least at (phase, gain)"], rows)

    notes = [note for design in designs for note in (f"{design['name']}, {item}" for item in design["notes"])]
    if notes:
        lines += ["Figures that a testbench could not give:", ""] + [f"- {note}" for note in notes] + [""]

    lines += [
        "Least-current search",
        "--------------------",
        "",
        "The search runs the same testbenches at the five corners on sizings in order of output source",
        "current, and stops after the first current at which a sizing meets every row. The output NMOS",
        "keeps the current density of the least-current cell, and the nulling resistor is res_high_po,",
        "1.41 um wide.",
        "",
    ]
    rows = []
    for entry in tried:
        missed = "none" if entry["passes"] else "; ".join(f"{name} at {', '.join(short)}" for name, short in entry["missed"])
        rise, fall = entry["worst"]["slew_rise_vus"], entry["worst"]["slew_fall_vus"]
        phase = entry["worst"]["pm_deg_min"]
        rows.append([entry["cell"], f"{entry['units']}", f"{entry['side_um']:g}", f"{entry['rz_length_um']:g}",
                     text(entry["iq_ua"]), f"{text(rise[0])} ({rise[1]})", f"{text(fall[0])} ({fall[1]})",
                     f"{text(phase[0])} ({phase[1]})", missed])
    lines += list_table(["Sizing", "Source units", "Cc side (um)", "Rz length (um)", f"Supply at {REFERENCE_CORNER} (uA)",
                         "Worst rising (V/us)", "Worst falling (V/us)", "Least phase margin (deg)", "Rows missed"], rows)
    lean_sizes = cell_sizes(read_cell("classa_lean"), unit_width)
    if chosen is None:
        lines += ["No sizing of the search meets every row.", ""]
    else:
        same = (math.isclose(lean_sizes["units"], chosen["units"]) and lean_sizes["cc"] == (chosen["side_um"],) * 2
                and math.isclose(lean_sizes["rz"][1], chosen["rz_length_um"]))
        lines += [f"The search picks {chosen['cell']} at {chosen['iq_ua']:.1f} uA. "
                  + ("The least-current cell has its sizes." if same else
                     "The least-current cell does not have its sizes, and must be brought to them."), ""]

    overhead = fixed_overhead(designs, unit_width)
    lines += ["Findings", "--------", "", findings(designs, corners, limits, chosen, overhead), ""]
    return "\n".join(lines)


# command

def clear(targets):
    for stale in targets:
        target = ROOT / stale
        if target.is_dir():
            shutil.rmtree(target)
        elif target.exists():
            target.unlink()


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--no-sim", action="store_true", help="read the runs already under build/classa")
    args = parser.parse_args(argv)
    start = time.monotonic()

    try:
        corners = locked_corners()
        grid = vicm_grid()
        limits = row_limits()
        source, undrawn = macslew_source()
        if REFERENCE_VICM not in grid:
            raise ClassAError(f"the common-mode grid has no {REFERENCE_VICM} V point")
        if REFERENCE_CORNER not in corners:
            raise ClassAError(f"the locked corners have no {REFERENCE_CORNER}")

        if not args.no_sim:
            clear([RUNS / "decks", SEARCH, RESULTS]
                  + [RUNS / f"{cell}_{corner}" for _, cell in DESIGNS for corner in corners]
                  + [RUNS / f"{cell}_{corner}.log" for _, cell in DESIGNS for corner in corners])
            (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
            write_decks(ROOT / RUNS / "decks", [cell for _, cell in DESIGNS[1:]])
            for _, cell in DESIGNS:
                for corner in corners:
                    simulate(cell, corner)
        tried, chosen = search(corners, grid, limits, simulate_runs=not args.no_sim)
        designs = collect(corners, grid)
    except (ClassAError, OSError) as error:
        print(f"classa: {error}", file=sys.stderr)
        return 1

    today = datetime.date.today().isoformat()
    sources = {"drawn": source, "undrawn": undrawn}
    results = {
        "runs": f"{PROGRAM}, {today}",
        "source": "schematic",
        "designs": designs,
        "search": tried,
        "chosen": None if chosen is None else chosen["cell"],
    }
    (ROOT / RESULTS).write_text(json.dumps(results, indent=1) + "\n")
    (ROOT / DOC).write_text(render(designs, corners, grid, limits, tried, chosen, sources, today))
    print(f"classa: wrote {RESULTS} and {DOC} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
