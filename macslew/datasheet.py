import argparse
import datetime
import io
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

from macslew.values import read_records

CONFIG = "signoff/macslew.toml"
EXTRA = "benches/datasheet.toml"
LAYOUT_CONFIG = "signoff/macslew_layout.toml"
LAYOUT_REPORT = "build/signoff/macslew_layout/report.json"
PENDING = "signoff/pending"
BUILD = Path("build/datasheet")
DOC = Path("doc/datasheet.md")
PROGRAM = "python3 -m macslew.datasheet"

BENCHES = ["slew", "ac", "wake", "supply", "follow", "offset", "noise", "nobias"]
CELLS = ["macslew_bias", "macslew_input", "macslew_classab", "macslew_comp", "macslew_pd"]
BLOCK_NAMES = {"macslew_bias": "bias", "macslew_input": "input", "macslew_classab": "class AB",
               "macslew_comp": "compensation", "macslew_pd": "power-down"}
SUPPLIES = ["1.62", "1.98"]
TEMPERATURES = ["-40", "85"]
LOADS = ["20p", "47p"]
OFFSET_SAMPLES = 300

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
BOX_LINE = re.compile(r"macslew\.gds:\s*([0-9.]+)\s*x\s*([0-9.]+)\s*um,\s*([0-9.]+)\s*um2")


class DatasheetError(Exception):
    pass


# runs

def sim(config, benches, out, *options):
    return ["signoff", "sim", config, *benches, "--out", str(BUILD / out), "-j", "2", *options]


def commands(benches):
    return [
        ("layout", ["python3", "layout/macslew.py"]),
        ("blocks", ["signoff", "run", LAYOUT_CONFIG]),
        ("spec", sim(CONFIG, benches, "spec")),
        ("offset300", sim(CONFIG, ["offset"], "offset300", "--corner", "tt", "--samples", str(OFFSET_SAMPLES))),
        ("load", sim(CONFIG, ["ac"], "load", "--samples", "0", "--at", "cload=" + ",".join(LOADS))),
        ("supply_tran", sim(CONFIG, ["slew", "supply"], "supply_tran", "--corner", "tt", "--at", "vdd=" + ",".join(SUPPLIES))),
        ("supply_ac", sim(CONFIG, ["ac"], "supply_ac", "--corner", "tt", "--samples", "0",
                          "--at", "vdd=" + ",".join(SUPPLIES), "--at", "vicm=0.9,vdd-0.2")),
        ("temp_tran", sim(CONFIG, ["slew", "supply"], "temp_tran", "--corner", "tt", "--at", "temp=" + ",".join(TEMPERATURES))),
        ("temp_ac", sim(CONFIG, ["ac"], "temp_ac", "--corner", "tt", "--samples", "0",
                        "--at", "temp=" + ",".join(TEMPERATURES), "--at", "vicm=0.9,vdd-0.2")),
        ("extra", sim(EXTRA, ["ds_noise", "ds_powerdown", "ds_wake"], "extra")),
    ]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise DatasheetError(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True)
    if status.returncode != 0:
        raise DatasheetError(f"git status failed: {status.stderr.strip()}")
    return head.stdout.strip() + ("+changes" if status.stdout.strip() else "")


def tolerated(command):
    # signoff sim exits 1 when a figure misses its row, which the load run does on purpose,
    # so only a higher code stops it; missing figures are caught when the values are read
    return 1 if command[:2] == ["signoff", "sim"] else 0


def run_all(benches, only=None):
    if only is None and BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True, exist_ok=True)
    record_path = BUILD / "runs.json"
    records = json.loads(record_path.read_text()) if only and record_path.exists() else {}

    for name, command in commands(benches):
        if only and name not in only:
            continue
        revision = commit()
        started = datetime.datetime.now(datetime.timezone.utc)
        clock = time.monotonic()
        with open(BUILD / f"{name}.log", "w") as log:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
        seconds = time.monotonic() - clock
        records[name] = {"command": " ".join(command), "date": started.strftime("%Y-%m-%d"),
                         "commit": revision, "seconds": round(seconds, 1), "exit": result.returncode}
        record_path.write_text(json.dumps(records, indent=1) + "\n")
        print(f"{name}: exit {result.returncode}, {seconds:.0f} s", flush=True)
        if result.returncode > tolerated(command):
            raise DatasheetError(f"{' '.join(command)} exited {result.returncode}, see {BUILD / (name + '.log')}")
    return records


# inputs from the other parts

def _load_json(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None


def _number(value, path, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: {where} is {value!r}, not a finite number")
    return float(value)


def _field(data, key, kind, path, where=""):
    if not isinstance(data, dict) or key not in data:
        raise DatasheetError(f"{path}: no {where}{key}")
    value = data[key]
    if not isinstance(value, kind):
        raise DatasheetError(f"{path}: {where}{key} is not a {kind.__name__ if isinstance(kind, type) else 'value of the expected kind'}")
    return value


def read_model(folder, corners):
    models = {}
    for corner in corners:
        path = Path(folder) / f"{corner}.json"
        data = _load_json(path)
        if _field(data, "corner", str, path) != corner:
            raise DatasheetError(f"{path}: holds corner {data['corner']!r}, not {corner}")
        run = _field(data, "run", str, path)
        params = _field(data, "params", dict, path)
        settle = _field(data, "settle", dict, path)
        times = {}
        for side in ("model_ns", "transistor_ns"):
            edges = _field(settle, side, dict, path, "settle.")
            times[side] = {edge: _number(edges.get(edge), path, f"settle.{side}.{edge}") for edge in ("rise", "fall")}
        plain = {key: float(value) for key, value in params.items()
                 if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)}
        models[corner] = {"run": run, "params": plain, "model_ns": times["model_ns"],
                          "transistor_ns": times["transistor_ns"],
                          "error_pct": _number(settle.get("error_pct"), path, "settle.error_pct"), "path": str(path)}
    return models


def _burst_case(data, path, where):
    errors = _field(data, "errors_mv", list, path, where)
    if not errors:
        raise DatasheetError(f"{path}: {where}errors_mv is empty")
    case = {"errors_mv": [_number(value, path, f"{where}errors_mv[{k}]") for k, value in enumerate(errors)],
            "worst_error_mv": _number(data.get("worst_error_mv"), path, f"{where}worst_error_mv"),
            "mean_supply_ua": _number(data.get("mean_supply_ua"), path, f"{where}mean_supply_ua")}
    if "wake_excursion_mv" in data:
        wake = _field(data, "wake_excursion_mv", list, path, where)
        case["wake_excursion_mv"] = [_number(value, path, f"{where}wake_excursion_mv[{k}]") for k, value in enumerate(wake)]
    return case


def read_burst(path, corners):
    data = _load_json(path)
    found = {"record": _field(data, "record", str, path), "run": _field(data, "run", str, path),
             "png": _field(data, "png", str, path)}
    for key in ("duty_cycle", "guard_us"):
        if key in data:
            found[key] = _number(data[key], path, key)
    cases = _field(data, "corners", dict, path)
    missing = [corner for corner in corners if corner not in cases]
    if missing:
        raise DatasheetError(f"{path}: no corners.{', '.join(missing)}")
    found["corners"] = {corner: _burst_case(cases[corner], path, f"corners.{corner}.") for corner in corners}
    found["transistor_tt"] = _burst_case(_field(data, "transistor_tt", dict, path), path, "transistor_tt.")
    return found


CLASSA_FIGURES = ["iq_ua", "slew_rise_vus", "slew_fall_vus", "ugb_mhz", "pm_deg_min", "gain_db_min"]


def read_classa(path, corners):
    data = _load_json(path)
    found = {"runs": _field(data, "runs", str, path), "designs": []}
    designs = _field(data, "designs", list, path)
    if not designs:
        raise DatasheetError(f"{path}: no designs")
    for index, design in enumerate(designs):
        where = f"designs[{index}]."
        name = _field(design, "name", str, path, where)
        cell = _field(design, "cell", str, path, where)
        notes = design.get("notes", [])
        if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
            raise DatasheetError(f"{path}: {where}notes is not a list of text")
        table = _field(design, "corners", dict, path, where)
        figures = {}
        for corner in corners:
            entry = _field(table, corner, dict, path, f"{where}corners.")
            figures[corner] = {}
            for key in CLASSA_FIGURES:
                if key not in entry:
                    raise DatasheetError(f"{path}: no {where}corners.{corner}.{key}")
                if entry[key] is None:
                    if not notes:
                        raise DatasheetError(f"{path}: {where}corners.{corner}.{key} is null and {name} has no notes")
                    figures[corner][key] = None
                else:
                    figures[corner][key] = _number(entry[key], path, f"{where}corners.{corner}.{key}")
        found["designs"].append({"name": name, "cell": cell, "corners": figures, "notes": notes})
    return found


# signoff's values and each run's printed figures

def read_values(path):
    records = read_records(path, {"row", "where", "value", "unit", "netlist"}, DatasheetError)

    values = []
    for number, record in enumerate(records, 2):
        where = (record["where"] or "").replace(",", " ").split()
        if not record["row"] or not where:
            raise DatasheetError(f"{path}:{number}: no row or no corner")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not finite")
        values.append({"row": record["row"], "corner": where[0], "condition": " ".join(where[1:]),
                       "value": value, "unit": record["unit"], "netlist": record["netlist"]})
    return values


def read_printed(folder):
    printed = {}
    for name in ("run.log", "post.log", "command.log"):
        path = Path(folder) / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                printed[match.group(1)] = float(match.group(2))
    return printed


def split_run(folder, corners):
    name = Path(folder).name
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            tokens = name[len(corner) + 1:].split("_") if name != corner else []
            if len(tokens) % 2:
                raise DatasheetError(f"{folder}: cannot read the run's parameters from its name")
            settings = dict(zip(tokens[::2], tokens[1::2]))
            return corner, settings
    raise DatasheetError(f"{folder}: no locked corner in the run's name")


def bench_runs(out, bench, corners, needed=()):
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing, the {bench} bench did not run")
    runs = []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, settings = split_run(run, corners)
        printed = read_printed(run)
        lacking = [name for name in needed if name not in printed]
        if lacking:
            raise DatasheetError(f"{run}: printed no {', '.join(lacking)}")
        runs.append({"corner": corner, "settings": settings, "printed": printed, "folder": run})
    if not runs:
        raise DatasheetError(f"{folder}: no runs")
    return runs


def common_mode(text, vdd):
    text = text.strip().lower()
    if text.startswith("vdd-"):
        return round(vdd - float(text[4:]), 4)
    return float(text)


# configuration

def read_config(config=CONFIG):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    limits = {}
    for path in included:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits.get("corner", []) + data.get("corner", [])}
    rows = [dict(spec, own=False) for spec in limits.get("spec", [])] + [dict(spec, own=True) for spec in data.get("spec", [])]
    return {"corners": corners, "rows": rows, "benches": [bench["name"] for bench in data.get("bench", [])],
            "library": data.get("library", {})}


def read_pending(path=PENDING):
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


# the results table

def misses(value, row):
    return (row.get("min") is not None and value < row["min"]) or (row.get("max") is not None and value > row["max"])


def worse(value, held, row):
    if row.get("min") is not None:
        return value < held
    return value > held


def worst_of(values, row):
    chosen = None
    for record in values:
        if chosen is None or worse(record["value"], chosen["value"], row):
            chosen = record
    return chosen


def judge(row, values, ran):
    mine = [record for record in values if record["row"] == row["name"]]
    bench = row["figure"].split(".")[0]
    if not mine:
        if bench in ran:
            raise DatasheetError(f"row {row['name']}: the {bench} bench ran and gave no figure")
        return None
    worst = worst_of(mine, row)
    typical = worst_of([record for record in mine if record["corner"] == "tt"], row)
    return {"worst": worst, "typical": typical, "missed": misses(worst["value"], row), "bench": bench,
            "netlist": worst["netlist"], "count": len(mine)}


# words and numbers

def number(value, digits=4):
    if value == 0:
        return "0"
    text = f"{value:#.{digits}g}"
    if "e" in text:
        text = f"{value:.0f}" if abs(value) >= 1 else f"{value:.{digits}g}"
    return text.rstrip(".")


def setting(key, value):
    if key == "vicm":
        return ("VDD" + value[3:] if value.lower().startswith("vdd") else value) + " V"
    if key == "cload":
        return value.rstrip("p") + " pF" if value.endswith("p") else value + " F"
    if key == "vdd":
        return f"VDD {value} V"
    if key == "temp":
        return f"{value} C"
    return f"{key} {value}"


def where(corner, condition):
    parts = [corner]
    words = []
    tokens = condition.split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if "=" in token:
            parts.append(setting(*token.split("=", 1)))
        elif token == "sample" and index + 1 < len(tokens) and tokens[index + 1].isdigit():
            parts.append(f"sample {tokens[index + 1]}")
            index += 1
        else:
            words.append(token)
        index += 1
    if words:
        parts.append(" ".join(words))
    return ", ".join(parts)


def limit_text(row):
    unit = row.get("unit", "")
    found = []
    if row.get("min") is not None:
        found.append(f"at least {row['min']:g} {unit}".strip())
    if row.get("max") is not None:
        found.append(f"at most {row['max']:g} {unit}".strip())
    return ", ".join(found)


def figure_text(value, row, judged=True):
    text = f"{number(value)} {row.get('unit', '')}".strip()
    if judged and misses(value, row):
        text += ", **not met**"
    return text


def netlist_kind(netlist, library):
    if netlist == "schematic":
        return "schematic"
    if netlist == "configured" and library.get("layout") and library.get("parasitics"):
        return "extracted"
    if netlist == "configured":
        return "schematic"
    raise DatasheetError(f"unknown netlist kind {netlist!r} in values.csv")


def results_rows(rows, results, library, pending, model):
    lines = ["| Row | Limit | Worst figure | Corner | Typical (tt) | Source |", "|---|---|---|---|---|---|"]
    for row in rows:
        name = row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else "")
        result = results.get(row["name"])
        if result is None and row["figure"].startswith("model.") and model:
            tt = model["tt"]
            text = figure_text(tt["error_pct"], row)
            lines.append(f"| {name} | {limit_text(row)} | {text} | tt | {number(tt['error_pct'])} {row.get('unit', '')} "
                         f"| the model's own comparison on transistor runs, {tt['path']} |")
            continue
        if result is None:
            bench = row["figure"].split(".")[0]
            reason = pending.get(f"macslew:spec:{row['name']}") or f"the {bench} bench was not part of the run"
            lines.append(f"| {name} | {limit_text(row)} | no figure: {reason} | | | |")
            continue
        worst = result["worst"]
        typical = result["typical"]
        typical_text = figure_text(typical["value"], row, judged=False) if typical else "not run at tt"
        source = f"{netlist_kind(result['netlist'], library)}, {result['bench']} bench, spec run"
        lines.append(f"| {name} | {limit_text(row)} | {figure_text(worst['value'], row)} | "
                     f"{where(worst['corner'], worst['condition'])} | {typical_text} | {source} |")
    return lines


# gathering

def same(first, second):
    if first is None or second is None:
        return first == second
    try:
        return float(first) == float(second)
    except ValueError:
        return first == second


def _only(runs, **settings):
    return [run for run in runs if all(same(run["settings"].get(key), value) for key, value in settings.items())]


def _one(runs, what, **settings):
    found = _only(runs, **settings)
    if len(found) != 1:
        raise DatasheetError(f"{what}: {len(found)} runs match {settings or 'the corner'}, expected one")
    return found[0]


def _by_corner(runs, corner):
    return [run for run in runs if run["corner"] == corner]


def grid_of(rows):
    for row in rows:
        if row["name"] == "phase_margin":
            return [str(value) for value in row["at"]["vicm"]]
    raise DatasheetError("no phase_margin row with a common-mode grid")


def common_mode_curves(runs, corners, grid):
    curves = {}
    for corner, info in corners.items():
        points = []
        for vicm in grid:
            run = _one(_by_corner(runs, corner), f"ac at {corner}", vicm=vicm)
            points.append((common_mode(vicm, info["vdd"]), run["printed"]["ugb_mhz"], run["printed"]["pm_deg"],
                           run["printed"]["gain_db"]))
        curves[corner] = sorted(points)
    return curves


def load_table(spec_ac, load_ac, corners, grid):
    table = {}
    for corner in corners:
        cases = {"10p": _by_corner(spec_ac, corner)}
        for load in LOADS:
            cases[load] = _only(_by_corner(load_ac, corner), cload=load)
        table[corner] = {}
        for load, runs in cases.items():
            seen = {run["settings"].get("vicm") for run in runs}
            if not set(grid) <= seen:
                raise DatasheetError(f"phase margin at {load}F, {corner}: no run at {', '.join(sorted(set(grid) - seen))}")
            least = min((run for run in runs if run["settings"]["vicm"] in grid), key=lambda run: run["printed"]["pm_deg"])
            table[corner][load] = (least["printed"]["pm_deg"], least["settings"]["vicm"])
    return table


def sweep(tran_runs, ac_runs, nominal_tran, nominal_ac, key, points, nominal):
    found = []
    for point in points:
        if point == nominal:
            slew = _one(nominal_tran["slew"], "slew at tt")
            supply = _one(nominal_tran["supply"], "supply at tt")
            middle = _one(nominal_ac, "ac at tt", vicm="0.9")
            top = _one(nominal_ac, "ac at tt", vicm="vdd-0.2")
        else:
            slew = _one(tran_runs["slew"], f"slew at {key}={point}", **{key: point})
            supply = _one(tran_runs["supply"], f"supply at {key}={point}", **{key: point})
            middle = _one(ac_runs, f"ac at {key}={point}", **{key: point, "vicm": "0.9"})
            top = _one(ac_runs, f"ac at {key}={point}", **{key: point, "vicm": "vdd-0.2"})
        found.append({"at": float(point), "rise": slew["printed"]["rise_vus"], "fall": slew["printed"]["fall_vus"],
                      "iq": supply["printed"]["iq_ua"], "ugb": middle["printed"]["ugb_mhz"],
                      "pm_middle": middle["printed"]["pm_deg"], "pm_top": top["printed"]["pm_deg"]})
    return found


def read_spectrum(path):
    from macslew.measure import MeasureError, read_wave
    try:
        wave = read_wave(path)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    if "frequency" not in wave or "density_nv" not in wave:
        raise DatasheetError(f"{path}: needs columns frequency and density_nv")
    return wave["frequency"], wave["density_nv"]


def read_waveform(path, columns):
    from macslew.measure import MeasureError, read_wave
    try:
        wave = read_wave(path)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    lacking = [name for name in ["time", *columns] if name not in wave]
    if lacking:
        raise DatasheetError(f"{path}: no column {', '.join(lacking)}")
    return wave


def boost_length(wave, enabled_ua):
    t = wave["time"]
    en = wave["v(en_low)"]
    current = wave["idd_low_ua"]
    start = t[en > (en.max() + en.min()) / 2]
    high = t[current > 2 * enabled_ua]
    if start.size == 0 or high.size == 0 or high[-1] <= start[0]:
        raise DatasheetError("wake current: no span above twice the enabled current after EN")
    return float(high[-1] - start[0])


def check_runs(records):
    expected = dict(commands(BENCHES))
    lacking = [name for name in expected if name not in records]
    if lacking:
        raise DatasheetError(f"{BUILD / 'runs.json'}: no record of the {', '.join(lacking)} run")
    for name, command in expected.items():
        if records[name]["exit"] > tolerated(command):
            raise DatasheetError(f"the {name} run exited {records[name]['exit']}, see {BUILD / (name + '.log')}")
    return {name: records[name] for name in expected}


def collect(model_folder, burst_path, classa_path, build=BUILD, layout_report=LAYOUT_REPORT):
    config = read_config(CONFIG)
    corners = config["corners"]
    names = list(corners)
    data = {"config": config, "corners": corners}

    data["model"] = read_model(model_folder, names)
    data["burst"] = read_burst(burst_path, names)
    if not Path(data["burst"]["png"]).is_file():
        raise DatasheetError(f"{burst_path}: its picture {data['burst']['png']} does not exist")
    data["classa"] = read_classa(classa_path, names)
    data["runs"] = check_runs(_load_json(Path(build) / "runs.json"))
    data["pending"] = read_pending()

    values = read_values(Path(build) / "spec" / "spec" / "values.csv")
    data["results"] = {}
    for row in config["rows"]:
        result = judge(row, values, BENCHES)
        if result is not None:
            data["results"][row["name"]] = result

    # area
    report = _load_json(layout_report)
    figures = _field(report, "figures", dict, layout_report)
    data["areas"] = {cell: _number(figures.get(f"{cell}.area_um2"), layout_report, f"figures.{cell}.area_um2") for cell in CELLS}
    data["layout_verdict"] = _field(report, "verdict", str, layout_report)
    match = None
    for line in (Path(build) / "layout.log").read_text().splitlines():
        match = BOX_LINE.search(line) or match
    if not match:
        raise DatasheetError(f"{Path(build) / 'layout.log'}: no bounding box of macslew.gds")
    data["box"] = tuple(float(value) for value in match.groups())

    # curves over the common mode and the load
    grid = grid_of(config["rows"])
    spec = Path(build) / "spec"
    spec_ac = [run for run in bench_runs(spec, "ac", names, ["ugb_mhz", "pm_deg", "gain_db"]) if "sample" not in run["settings"]]
    data["grid"] = grid
    data["common_mode"] = common_mode_curves(spec_ac, corners, grid)
    data["load"] = load_table(spec_ac, bench_runs(Path(build) / "load", "ac", names, ["pm_deg"]), names, grid)

    # supply and temperature at tt
    nominal_tran = {"slew": _by_corner(bench_runs(spec, "slew", names, ["rise_vus", "fall_vus"]), "tt"),
                    "supply": _by_corner(bench_runs(spec, "supply", names, ["iq_ua"]), "tt")}
    nominal_ac = _by_corner(spec_ac, "tt")
    for key, points, nominal, folder in (("vdd", SUPPLIES, "1.8", "supply"), ("temp", TEMPERATURES, "27", "temp")):
        tran = {bench: bench_runs(Path(build) / f"{folder}_tran", bench, names, needed)
                for bench, needed in (("slew", ["rise_vus", "fall_vus"]), ("supply", ["iq_ua"]))}
        ac = bench_runs(Path(build) / f"{folder}_ac", "ac", names, ["ugb_mhz", "pm_deg"])
        data[key] = sweep(tran, ac, nominal_tran, nominal_ac, key, sorted(points + [nominal], key=float), nominal)

    # waveforms of the whole circuit
    follow = bench_runs(spec, "follow", names, ["settle_ns"])
    wake = bench_runs(spec, "wake", names, ["wake_us"])
    data["follow_slowest"] = max(follow, key=lambda run: run["printed"]["settle_ns"])
    data["wake_slowest"] = max(wake, key=lambda run: run["printed"]["wake_us"])
    data["follow_waves"] = {run["corner"]: read_waveform(run["folder"] / "follow.txt", ["v(en)", "v(inp)", "v(out)"])
                            for run in follow if run["corner"] in ("tt", data["follow_slowest"]["corner"])}
    data["wake_waves"] = {run["corner"]: read_waveform(run["folder"] / "wake.txt", ["v(en)", "v(out_low)", "v(out_high)"])
                          for run in wake if run["corner"] in ("tt", data["wake_slowest"]["corner"])}
    data["follow"] = {run["corner"]: run["printed"] for run in follow}
    data["wake"] = {run["corner"]: run["printed"] for run in wake}

    # the datasheet's own benches
    extra = Path(build) / "extra"
    peaks = bench_runs(extra, "ds_wake", names, ["peak_low_ua", "peak_high_ua", "end_low_ua", "peak_ua"])
    data["wake_current"] = {run["corner"]: run["printed"] for run in peaks}
    data["wake_current_waves"] = {run["corner"]: read_waveform(run["folder"] / "ds_wake.txt", ["v(en_low)", "idd_low_ua", "idd_high_ua"])
                                  for run in peaks}
    for corner, wave in data["wake_current_waves"].items():
        data["wake_current"][corner]["boost_ns"] = boost_length(wave, data["wake_current"][corner]["end_low_ua"]) * 1e9
    sleep = bench_runs(extra, "ds_powerdown", names, ["pd_float_ua", "pd_held_ua", "out_float_v", "line_na"])
    data["powerdown"] = {run["corner"]: run["printed"] for run in sleep}
    noise = bench_runs(extra, "ds_noise", names)
    data["noise"] = {run["corner"]: read_spectrum(run["folder"] / "ds_noise.txt") for run in noise}
    for group in ("wake_current", "wake_current_waves", "powerdown", "noise"):
        lacking = [corner for corner in names if corner not in data[group]]
        if lacking:
            raise DatasheetError(f"{extra}: no {group} run at {', '.join(lacking)}")
        data[group] = {corner: data[group][corner] for corner in names}

    # offset spread
    offset_values = read_values(Path(build) / "offset300" / "spec" / "values.csv")
    sigma = [record for record in offset_values if record["row"] == "offset_sigma"]
    if len(sigma) != 1:
        raise DatasheetError(f"{Path(build) / 'offset300'}: expected one offset_sigma figure, found {len(sigma)}")
    samples = [run["printed"]["vos_mv"] for run in bench_runs(Path(build) / "offset300", "offset", names, ["vos_mv"])
               if "sample" in run["settings"]]
    if len(samples) != OFFSET_SAMPLES:
        raise DatasheetError(f"{Path(build) / 'offset300'}: {len(samples)} offset samples, expected {OFFSET_SAMPLES}")
    data["offset"] = {"sigma": sigma[0]["value"], "samples": samples}
    return data


# pictures

PICTURES = {
    "common_mode": "datasheet_common_mode.png",
    "supply": "datasheet_supply.png",
    "temperature": "datasheet_temperature.png",
    "step": "datasheet_step.png",
    "wake": "datasheet_wake.png",
    "noise": "datasheet_noise.png",
    "offset": "datasheet_offset.png",
    "load": "datasheet_load.png",
}


def plot_all(data, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    import numpy as np

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    colours = dict(zip(data["corners"], ["black", "tab:blue", "tab:green", "tab:orange", "tab:red"]))
    written = []

    def save(figure, key):
        # a 64-colour palette keeps each picture well under 100 kB
        from PIL import Image
        path = Path(folder) / PICTURES[key]
        buffer = io.BytesIO()
        figure.savefig(buffer, dpi=100, format="png")
        plt.close(figure)
        buffer.seek(0)
        Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
        written.append(path)

    # common mode
    figure, axes = plt.subplots(1, 3, figsize=(8, 5), layout="constrained")
    for corner, points in data["common_mode"].items():
        vicm, ugb, pm, gain = np.array(points).T
        for axis, values in zip(axes, (ugb, pm, gain)):
            axis.plot(vicm, values, marker=".", color=colours[corner], label=corner)
    for axis, title, limit in zip(axes, ("Unity-gain bandwidth (MHz)", "Phase margin (deg)", "DC gain (dB)"), (8, 55, 66)):
        axis.set_title(title)
        axis.set_xlabel("Input common mode (V)")
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes[0].legend(loc="lower center")
    save(figure, "common_mode")

    # supply and temperature at tt
    for key, label in (("supply", "VDD (V)"), ("temperature", "Temperature (C)")):
        points = data["vdd" if key == "supply" else "temp"]
        at = [point["at"] for point in points]
        figure, axes = plt.subplots(2, 2, figsize=(8, 5), layout="constrained")
        axes[0, 0].plot(at, [point["rise"] for point in points], marker="o", label="rising")
        axes[0, 0].plot(at, [point["fall"] for point in points], marker="o", label="falling")
        axes[0, 0].set_title("Slew rate (V/us)")
        axes[0, 0].legend()
        axes[0, 1].plot(at, [point["ugb"] for point in points], marker="o")
        axes[0, 1].set_title("Unity-gain bandwidth at 0.9 V (MHz)")
        axes[1, 0].plot(at, [point["pm_middle"] for point in points], marker="o", label="0.9 V")
        axes[1, 0].plot(at, [point["pm_top"] for point in points], marker="o", label="VDD-0.2 V")
        axes[1, 0].set_title("Phase margin (deg)")
        axes[1, 0].legend()
        axes[1, 1].plot(at, [point["iq"] for point in points], marker="o")
        axes[1, 1].set_title("Quiescent current (uA)")
        for axis in axes[1]:
            axis.set_xlabel(label)
        save(figure, key)

    # steps after wake-up, each edge from 50 ns before it
    figure, axes = plt.subplots(1, 2, figsize=(8, 5), layout="constrained")
    for corner, wave in data["follow_waves"].items():
        t = wave["time"]
        vin = wave["v(inp)"]
        middle = (vin.max() + vin.min()) / 2
        edges = np.flatnonzero(np.diff(np.sign(vin - middle)) != 0)
        for axis, direction in zip(axes, ("rise", "fall")):
            chosen = [index for index in edges if (vin[index + 1] > vin[index]) == (direction == "rise")]
            if not chosen:
                raise DatasheetError(f"follow at {corner}: no {direction} input edge")
            start = t[chosen[0]] - 50e-9
            keep = (t >= start) & (t <= start + 600e-9)
            axis.plot((t[keep] - start) * 1e9, wave["v(out)"][keep], color=colours[corner], label=f"OUT, {corner}")
            axis.plot((t[keep] - start) * 1e9, vin[keep], color=colours[corner], linestyle=":", label=f"INP, {corner}")
    for axis, title in zip(axes, ("Rising step, 0.4 V to 1.4 V", "Falling step, 1.4 V to 0.4 V")):
        axis.set_title(title)
        axis.set_xlabel("Time (ns)")
        axis.set_ylabel("V")
    axes[0].legend(loc="lower right")
    save(figure, "step")

    # wake-up, outputs and supply current from the enable edge
    figure, axes = plt.subplots(1, 2, figsize=(8, 5), layout="constrained")
    for corner, wave in data["wake_waves"].items():
        t = wave["time"]
        en = wave["v(en)"]
        start = t[np.flatnonzero(en > (en.max() + en.min()) / 2)[0]]
        keep = (t >= start - 50e-9) & (t <= start + 600e-9)
        for column, style in (("v(out_low)", "-"), ("v(out_high)", "--")):
            axes[0].plot((t[keep] - start) * 1e9, wave[column][keep], color=colours[corner], linestyle=style,
                         label=f"{corner}, from {'VSS' if column.endswith('low)') else 'VDD'}")
    axes[0].set_title("OUT after EN rises, 0.9 V input, 10 pF")
    axes[0].set_xlabel("Time from EN (ns)")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right")
    for corner, wave in data["wake_current_waves"].items():
        t = wave["time"]
        en = wave["v(en_low)"]
        start = t[np.flatnonzero(en > (en.max() + en.min()) / 2)[0]]
        keep = (t >= start - 50e-9) & (t <= start + 600e-9)
        axes[1].plot((t[keep] - start) * 1e9, wave["idd_low_ua"][keep] / 1000, color=colours[corner], label=corner)
    axes[1].set_title("Supply current, OUT from VSS (mA)")
    axes[1].set_xlabel("Time from EN (ns)")
    axes[1].legend()
    save(figure, "wake")

    # noise
    figure, axis = plt.subplots(figsize=(8, 5), layout="constrained")
    for corner, (frequency, density) in data["noise"].items():
        axis.loglog(frequency, density, color=colours[corner], label=corner)
    axis.plot([1e6], [20], marker="x", color="grey", linestyle="none", label="stretch limit at 1 MHz")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_yticks([10, 20, 50, 100, 200])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/rtHz)")
    axis.legend()
    save(figure, "noise")

    # offset
    samples = np.array(data["offset"]["samples"])
    figure, axis = plt.subplots(figsize=(8, 5), layout="constrained")
    axis.hist(samples, bins=30, color="tab:blue", edgecolor="white")
    axis.set_xlabel("Input offset (mV)")
    axis.set_ylabel("Samples")
    axis.set_title(f"{samples.size} fixed-seed mismatch samples at tt, sigma {number(data['offset']['sigma'])} mV")
    save(figure, "offset")

    # load
    figure, axis = plt.subplots(figsize=(8, 5), layout="constrained")
    loads = ["10p"] + LOADS
    for corner, table in data["load"].items():
        axis.plot([float(load.rstrip("p")) for load in loads], [table[load][0] for load in loads], marker="o",
                  color=colours[corner], label=corner)
    axis.axhline(55, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Load capacitance (pF)")
    axis.set_ylabel("Least phase margin over the common-mode grid (deg)")
    axis.legend()
    save(figure, "load")
    return written


# the document

def exit_reasons(log):
    found = []
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"row (\w+), (missed|not measured): (.*)", line.strip())
        if match:
            found.append(f"{match.group(1)} {match.group(2)}, {match.group(3).split('; see ')[0]}")
    if not found:
        raise DatasheetError(f"{log}: the run exited 1 and signoff named no missed or unmeasured row")
    return found


def run_line(name, record):
    return (f"| {name} | `{record['command']}` | {record['date']} | {record['commit']} | "
            f"{record['seconds']:.0f} s | {record['exit']} |")


def _picture(path, title):
    return f"![{title}]({Path(path).name})"


def _relative(path, doc):
    return Path(os.path.relpath(Path(path).resolve(), Path(doc).resolve().parent)).as_posix()


def render(data, doc):
    config = data["config"]
    corners = data["corners"]
    results = data["results"]
    rows = {row["name"]: row for row in config["rows"]}
    lines = [
        f"*Generated by `{PROGRAM}` from the runs listed at the end. Edit the script, not this file.*",
        "",
        "# Macslew",
        "",
        "Macslew is a rail-to-rail class-AB unity-gain buffer for the SKY130 process. It drives the "
        "decision-threshold and common-mode lines of a burst-mode optical receiver and sleeps between bursts. "
        f"Both edges slew at {number(min(results['slew_rise']['worst']['value'], results['slew_fall']['worst']['value']), 3)} V/us "
        "or more into 10 pF, and a bias boost on EN "
        f"brings the output within 10 mV of its input in at most {number(results['wake']['worst']['value'], 3)} us. "
        "It runs from 1.62 V to 1.98 V between -40 C and 85 C on a 10 uA bias current sunk at IBIAS.",
        "",
        "Complementary LVT input pairs are summed in a folded cascode. A floating class-AB control drives the "
        "common-source output pair, and each output gate has its own Miller capacitor with a nulling resistor. "
        "In power-down every bias line and both output gates are clamped to a rail and OUT floats. A bias "
        "detector keeps the amplifier in power-down while no current flows into IBIAS.",
        "",
        "## Pins",
        "",
    ]

    compliance = results["ibias_compliance"]["worst"]
    peak_corner = max(data["wake_current"], key=lambda corner: data["wake_current"][corner]["peak_ua"])
    peak = data["wake_current"][peak_corner]
    leak_corner = max(data["powerdown"], key=lambda corner: data["powerdown"][corner]["line_na"])
    leak = data["powerdown"][leak_corner]
    floating_corner = max(data["powerdown"], key=lambda corner: data["powerdown"][corner]["pd_float_ua"])
    floating = data["powerdown"][floating_corner]
    lines += [
        "| Pin | Direction | Function |",
        "|---|---|---|",
        f"| VDD | supply | 1.62 V to 1.98 V. The supply current peaks at {number(peak['peak_ua'] / 1000, 3)} mA "
        f"while waking ({peak_corner}) |",
        "| VSS | supply | ground |",
        "| INP | input | non-inverting input |",
        "| INN | input | inverting input, tied to OUT as a buffer |",
        f"| OUT | output | drives up to 10 pF. Floats in power-down, when the amplifier draws at most "
        f"{number(floating['pd_float_ua'], 3)} uA ({floating_corner}). Held at 0.9 V by another driver while asleep, it "
        f"sources up to {number(leak['line_na'] / 1000, 3)} uA into the line and the amplifier draws "
        f"{number(leak['pd_held_ua'], 3)} uA ({leak_corner}) |",
        "| EN | input | high enables, 1.8 V CMOS levels |",
        f"| IBIAS | input | sinks 10 uA from an outside source, switched off inside in power-down. The source keeps at "
        f"least {number(compliance['value'], 3)} V ({compliance['corner']}) against the {rows['ibias_compliance']['min']:g} V "
        "required |",
        "",
    ]

    library = config["library"]
    binding = [row for row in config["rows"] if not row["own"]]
    own = [row for row in config["rows"] if row["own"]]
    lines += [
        "## Results",
        "",
        "Every figure in these tables except the model's comes from the spec run (see Runs) on the extracted blocks, which are "
        "Magic's extraction of each drawn block with wire capacitance, joined by the top cell's wire loads from the "
        "drawn assembly. A row is judged at every corner below unless the specification names fewer. Where a row "
        "covers the common-mode grid or mismatch samples, the worst figure is the worst over them. A figure outside "
        "its limit is marked not met.",
        "",
        "| Corner | Process | VDD | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for name, corner in corners.items():
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {corner.get('res', 'typical')} |")
    lines += ["", "Rows of the specification:", ""]
    lines += results_rows(binding, results, library, data["pending"], data["model"])
    lines += ["", "Rows of the project:", ""]
    lines += results_rows(own, results, library, data["pending"], data["model"])
    offset = data["offset"]
    lines += [
        "",
        f"Over {len(offset['samples'])} fixed-seed mismatch samples at tt (offset300 run) the offset sigma is "
        f"{number(offset['sigma'])} mV against the stretch limit of {rows['offset_sigma']['max']:g} mV.",
        "",
    ]

    areas = data["areas"]
    width, height, box = data["box"]
    lines += [
        "### Area",
        "",
        f"The block areas are figures of the drawn-block sign-off (blocks run, SIGNOFF {data['layout_verdict']}).",
        "",
        "| Block | Area (um2) |",
        "|---|---|",
    ]
    lines += [f"| {BLOCK_NAMES[cell]} | {areas[cell]:.1f} |" for cell in CELLS]
    lines += [
        f"| all five blocks | {sum(areas.values()):.0f} |",
        "",
        f"The assembly that places the blocks and draws the wires between them is {width:.2f} um by {height:.2f} um "
        f"({box:.0f} um2), as printed by the layout script. The assembly is not a sign-off cell.",
        "",
        f"![Layout of the assembly]({_relative('doc/layout.png', doc)})",
        "",
    ]

    lines += ["## Typical characteristics", "",
              "Every curve and table in this section and under Special cases is an extracted figure, from runs of the "
              "same configuration as the spec run (see Runs).", "",
              "### Input common mode", "",
              f"Unity-gain bandwidth, phase margin and DC gain at the {len(data['grid'])} common modes of the grid, "
              "at each corner, from the ac runs of the spec run. The dashed lines are the limits.", "",
              _picture(PICTURES["common_mode"], "Against input common mode"), ""]

    for key, title, words, folder in (("vdd", "Supply", "at tt and 27 C", "supply"), ("temp", "Temperature", "at tt and 1.8 V", "temp")):
        points = data[key]
        lines += [f"### {title}", "",
                  f"Slew rate, unity-gain bandwidth at 0.9 V, phase margin at 0.9 V and VDD-0.2 V and quiescent "
                  f"current {words}, from the {folder}_tran and {folder}_ac runs, with the middle point from the spec run.", "",
                  f"| {'VDD (V)' if key == 'vdd' else 'Temperature (C)'} | Rising (V/us) | Falling (V/us) | UGB (MHz) | "
                  "PM at 0.9 V (deg) | PM at VDD-0.2 V (deg) | Quiescent (uA) |",
                  "|---|---|---|---|---|---|---|"]
        for point in points:
            lines.append(f"| {point['at']:g} | {number(point['rise'])} | {number(point['fall'])} | {number(point['ugb'])} | "
                         f"{number(point['pm_middle'])} | {number(point['pm_top'])} | {number(point['iq'])} |")
        lines += ["", _picture(PICTURES["supply" if key == "vdd" else "temperature"], f"Against {title.lower()}"), ""]

    slow_follow = data["follow_slowest"]["corner"]
    slow_wake = data["wake_slowest"]["corner"]
    lines += [
        "### Steps after wake-up",
        "",
        f"The follow bench wakes the amplifier and then steps the input from 0.4 V to 1.4 V and back into 10 pF. "
        f"The picture shows each edge at tt and at {slow_follow}, the corner with the longest 1 mV settling.",
        "",
        "| Corner | Settling, rising (ns) | Settling, falling (ns) |",
        "|---|---|---|",
    ]
    for corner in corners:
        printed = data["follow"][corner]
        lines.append(f"| {corner} | {number(printed['settle_rise_ns'])} | {number(printed['settle_fall_ns'])} |")
    lines += ["", _picture(PICTURES["step"], "Steps"), ""]

    lines += [
        "### Wake-up",
        "",
        f"With the input at 0.9 V, EN rises on two amplifiers, one with OUT left at VSS by its sleep and one at VDD. "
        f"The left panel shows tt and {slow_wake}, the corner with the longest wake-up. The bias boost draws "
        "several times the enabled current for its length, and the supply current peaks while OUT is pulled "
        "up to the input. The supply figures are from the ds_wake bench, which repeats the wake bench with each "
        "amplifier on its own supply and 1 ns steps (right panel, OUT from VSS).",
        "",
        "| Corner | Wake-up (us) | Peak supply, OUT from VSS (uA) | Peak supply, OUT from VDD (uA) | "
        "Above twice the enabled current (ns) | Enabled (uA) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        current = data["wake_current"][corner]
        lines.append(f"| {corner} | {number(data['wake'][corner]['wake_us'], 3)} | {number(current['peak_low_ua'])} | "
                     f"{number(current['peak_high_ua'])} | {current['boost_ns']:.0f} | {number(current['end_low_ua'])} |")
    lines += ["", _picture(PICTURES["wake"], "Wake-up"), ""]

    lines += [
        "### Noise",
        "",
        "Input-referred noise density at a 0.9 V input, with the 1 kohm source resistor kept out (ds_noise bench). "
        "The cross marks the stretch limit at 1 MHz.",
        "",
        "| Corner | 1 kHz (nV/rtHz) | 1 MHz (nV/rtHz) |",
        "|---|---|---|",
    ]
    for corner, (frequency, density) in data["noise"].items():
        low, middle = (float(10 ** _interpolate(frequency, density, target)) for target in (1e3, 1e6))
        lines.append(f"| {corner} | {number(low)} | {number(middle)} |")
    lines += ["", _picture(PICTURES["noise"], "Noise"), ""]

    lines += [
        "### Offset",
        "",
        f"The offset bench at tt with {len(offset['samples'])} fixed-seed samples (offset300 run). The mean is "
        f"{number(sum(offset['samples']) / len(offset['samples']), 3)} mV.",
        "",
        _picture(PICTURES["offset"], "Offset"),
        "",
    ]
    lines += render_burst(data["burst"], corners, doc)
    lines += render_model(data["model"], rows["model_settle"], corners)
    lines += render_special(data, corners, rows)
    lines += render_classa(data["classa"], corners)

    lines += ["## Runs", "", "| Run | Command | Date | Commit | Time | Exit |", "|---|---|---|---|---|---|"]
    lines += [run_line(name, record) for name, record in data["runs"].items()]
    lines.append("")
    failing = [name for name, record in data["runs"].items() if record["exit"] == 1]
    if failing:
        lines += ["signoff sim exits 1 when a row is missed or not measured in a run. These runs did so, for the "
                  "reasons that signoff printed, and none of them lacks a figure used here:", ""]
        for name in failing:
            lines += [f"- {name}: {reason}" for reason in exit_reasons(Path(BUILD) / f"{name}.log")]
        lines.append("")
    skipped = [bench for bench in config["benches"] if bench not in BENCHES]
    if skipped:
        lines += [f"The configuration's {', '.join(skipped)} bench{'es were' if len(skipped) > 1 else ' was'} not part "
                  "of the spec run. The model, the burst replay and the class-A comparison are read from their own "
                  "results, named in their sections.", ""]
    else:
        lines += ["The model, the burst replay and the class-A comparison are read from their own results, named in "
                  "their sections.", ""]
    return "\n".join(lines)


def _interpolate(frequency, density, target):
    import numpy as np
    return np.interp(np.log10(target), np.log10(frequency), np.log10(density))


def render_burst(burst, corners, doc):
    transistor = burst["transistor_tt"]
    modelled = burst["corners"]["tt"]
    lines = [
        "## Burst replay",
        "",
        f"The burst record {burst['record']} is replayed on the behavioural model at each corner and on the "
        f"extracted blocks at tt ({burst['run']}). The error is OUT against the burst's threshold at the moment the "
        "receiver reads it, and the supply current is the mean over the whole record, sleep included."
        + (f" The amplifier is awake for {number(burst['duty_cycle'] * 100, 3)} % of the record, and each threshold is "
           f"read at least {number(burst['guard_us'], 3)} us after EN rises." if "duty_cycle" in burst and "guard_us" in burst else ""),
        "",
        "| Case | Bursts | Worst error (mV) | Mean supply current (uA) |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        case = burst["corners"][corner]
        lines.append(f"| model, {corner} | {len(case['errors_mv'])} | {number(case['worst_error_mv'])} | {number(case['mean_supply_ua'])} |")
    lines.append(f"| extracted transistors, tt | {len(transistor['errors_mv'])} | {number(transistor['worst_error_mv'])} | "
                 f"{number(transistor['mean_supply_ua'])} |")
    if len(transistor["errors_mv"]) != len(modelled["errors_mv"]):
        raise DatasheetError("burst replay: the model and the transistors at tt replay different numbers of bursts")
    gap = max(abs(a - b) for a, b in zip(modelled["errors_mv"], transistor["errors_mv"]))
    supply = modelled["mean_supply_ua"] - transistor["mean_supply_ua"]
    lines += [
        "",
        f"At tt the model's error differs from the transistors' by at most {number(gap, 3)} mV in any burst, and its "
        f"mean supply current is {number(abs(supply), 3)} uA {'lower' if supply < 0 else 'higher'}.",
        "",
    ]
    if "wake_excursion_mv" in transistor:
        lines += [
            f"On waking the transistors' output first moves away from its new level and rings before it settles, "
            f"by up to {number(max(transistor['wake_excursion_mv']), 3)} mV beyond the step at tt "
            f"(between {number(min(transistor['wake_excursion_mv']), 2)} and {number(max(transistor['wake_excursion_mv']), 3)} mV "
            "over the bursts). The model leaves this out. The output is within 10 mV by the wake-up time in the "
            "results, well inside the guard time, and a line read before then sees the disturbance.",
            "",
        ]
    lines += [
        f"![Burst replay]({_relative(burst['png'], doc)})",
        "",
    ]
    return lines


def render_model(model, row, corners):
    tt = model["tt"]
    lines = [
        "## Behavioural model",
        "",
        f"The behavioural model is compared with the transistors on the 1 mV settling time after each edge of the "
        f"follow bench. Its row is judged at tt, where the error is {number(tt['error_pct'], 3)} % "
        f"against at most {row['max']:g} %{', **not met**' if misses(tt['error_pct'], row) else ''}. "
        f"The model's figures come from {tt['run']}.",
        "",
        "| Corner | Model, rising (ns) | Model, falling (ns) | Transistors, rising (ns) | Transistors, falling (ns) | Error (%) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        entry = model[corner]
        lines.append(f"| {corner} | {number(entry['model_ns']['rise'])} | {number(entry['model_ns']['fall'])} | "
                     f"{number(entry['transistor_ns']['rise'])} | {number(entry['transistor_ns']['fall'])} | "
                     f"{number(entry['error_pct'], 3)} |")
    keys = sorted(set().union(*(entry["params"] for entry in model.values())))
    if keys:
        lines += ["", "Parameters with a single value at each corner:", "",
                  "| Parameter | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for key in keys:
            cells = [number(model[corner]["params"][key]) if key in model[corner]["params"] else "" for corner in corners]
            lines.append(f"| {key} | " + " | ".join(cells) + " |")
    lines.append("")
    return lines


def render_special(data, corners, rows):
    load = data["load"]
    lines = [
        "## Special cases",
        "",
        "### Load above 10 pF",
        "",
        "Every row holds at 10 pF. The least phase margin over the common-mode grid at larger loads comes from the "
        f"ac bench with its load set by the cload parameter (load run). A margin under the "
        f"{rows['phase_margin']['min']:g} degrees of the 10 pF row is marked.",
        "",
        "| Corner | 10 pF (deg) | 20 pF (deg) | 47 pF (deg) |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        cells = []
        for key in ["10p"] + LOADS:
            value, vicm = load[corner][key]
            text = f"{number(value, 3)} at {setting('vicm', vicm)}"
            if value < rows["phase_margin"]["min"]:
                text += f", **under {rows['phase_margin']['min']:g}**"
            cells.append(text)
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", _picture(PICTURES["load"], "Phase margin against load"), ""]

    lines += [
        "### Power-down with OUT held",
        "",
        "The power-down row is judged with OUT floating, where it charges its load to a rail and then stops. When "
        "another driver holds the line, the output transistors leak into it. The ds_powerdown bench reads the "
        "operating point of two amplifiers asleep, one with OUT floating and one with OUT held at 0.9 V through "
        "a source. The supply current counts the current into IBIAS too. A positive line current flows out of OUT into the line.",
        "",
        "| Corner | Supply, OUT floating (uA) | OUT floating settles at (V) | Supply, OUT held (uA) | Into the held line (nA) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        entry = data["powerdown"][corner]
        lines.append(f"| {corner} | {number(entry['pd_float_ua'], 3)} | {number(entry['out_float_v'], 3)} | "
                     f"{number(entry['pd_held_ua'], 3)} | {number(entry['line_na'], 3)} |")
    hot = data["powerdown"]["ff_hot"]
    worst = max(corners, key=lambda corner: data["powerdown"][corner]["line_na"])
    leak = data["powerdown"][worst]
    lines += [
        "",
        f"At ff_hot, the corner of the power-down row, the held line takes {number(hot['line_na'] / 1000, 3)} uA, so the "
        f"amplifier asleep draws {number(hot['pd_held_ua'], 3)} uA instead of {number(hot['pd_float_ua'], 3)} uA. "
        + (f"The most is at {worst}, {number(leak['line_na'] / 1000, 3)} uA into the line and "
           f"{number(leak['pd_held_ua'], 3)} uA from the supply. " if worst != "ff_hot" else "")
        + f"These are datasheet figures, not rows. The power-down row's limit of {rows['powerdown_current']['max']:g} uA "
        "assumes a floating OUT.",
        "",
        "### Missing or late bias current",
        "",
    ]
    missing = data["results"]["bias_missing_current"]["worst"]
    late = data["results"]["bias_late_start"]["worst"]
    lines += [
        f"With EN high and no current into IBIAS the amplifier stays in power-down with OUT floating. The supply "
        f"current is at most {number(missing['value'], 3)} uA ({missing['corner']}) after a 10 us supply ramp, and "
        f"once a late bias current arrives the output is within {number(late['value'], 3)} mV of its input 29 us later "
        f"({late['corner']}). Both are rows of the project, in the results above.",
        "",
    ]
    return lines


def classa_finding(classa, corners):
    own = [design for design in classa["designs"] if design["name"] == "Macslew"][0]
    found = []
    for design in classa["designs"]:
        if design is own:
            continue
        faster = [corner for corner in corners
                  if None not in (design["corners"][corner]["slew_rise_vus"], design["corners"][corner]["slew_fall_vus"])
                  and design["corners"][corner]["slew_rise_vus"] > own["corners"][corner]["slew_rise_vus"]
                  and design["corners"][corner]["slew_fall_vus"] > own["corners"][corner]["slew_fall_vus"]]
        if len(faster) == len(corners):
            verdict = "slews faster than Macslew on both edges at every corner"
        elif faster:
            verdict = f"slews faster than Macslew on both edges at {', '.join(faster)} only"
        else:
            verdict = "does not slew faster than Macslew on both edges at any corner"
        gains = [design["corners"][corner]["gain_db_min"] for corner in corners
                 if design["corners"][corner]["gain_db_min"] is not None]
        found.append(f"*{design['name']}* ({number(design['corners']['tt']['iq_ua'])} uA at tt) {verdict}, "
                     f"and its least gain where its input pair works is {number(min(gains))} dB.")
    own_gain = min(own["corners"][corner]["gain_db_min"] for corner in corners)
    found.append(f"Macslew's least gain over the whole common-mode grid is {number(own_gain)} dB. Its class-AB output "
                 "does not raise the slew rate into 10 pF above that of a class-A amplifier at the same current, since "
                 "both are set by the first stage's current over the Miller capacitance. What it keeps is the "
                 "rail-to-rail input range and the gain.")
    return found


def render_classa(classa, corners):
    lines = [
        "## Against a class-A Miller amplifier",
        "",
        f"The class-A two-stage Miller designs below were run through Macslew's own slew, ac and supply benches at the "
        f"locked corners ({classa['runs']}). The class-A figures are schematic figures, and Macslew's are extracted. UGB is at a 0.9 V common mode. Phase margin and gain are the least over "
        "the common-mode grid where the design's input pair works.",
        "",
        "| Corner | Design | Supply (uA) | Rising (V/us) | Falling (V/us) | UGB (MHz) | Phase margin (deg) | Least gain (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for design in classa["designs"]:
            figures = design["corners"][corner]
            cells = ["none" if figures[key] is None else number(figures[key]) for key in CLASSA_FIGURES]
            lines.append(f"| {corner} | {design['name']} | " + " | ".join(cells) + " |")
    own = [design for design in classa["designs"] if design["name"] == "Macslew"]
    if own:
        reference = own[0]["corners"]["tt"]
        lines.append("")
        for design in classa["designs"]:
            figures = design["corners"]["tt"]
            if design is own[0] or None in (figures["slew_rise_vus"], figures["slew_fall_vus"], figures["iq_ua"]):
                continue
            lines.append(f"At tt the slower edge of *{design['name']}* is "
                         f"{number(min(figures['slew_rise_vus'], figures['slew_fall_vus']))} V/us from "
                         f"{number(figures['iq_ua'])} uA, against "
                         f"{number(min(reference['slew_rise_vus'], reference['slew_fall_vus']))} V/us from "
                         f"{number(reference['iq_ua'])} uA for Macslew.")
        lines += [""] + classa_finding(classa, corners)
    notes = [(design["name"], note) for design in classa["designs"] for note in design["notes"]]
    if notes:
        lines += ["", "Notes from the comparison:", ""] + [f"- {name}: {note}" for name, note in notes]
    lines.append("")
    return lines


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macslew.datasheet")
    parser.add_argument("--no-run", action="store_true", help="render from the last runs under build/datasheet")
    parser.add_argument("--only", action="append", help="rerun these runs alone, keeping the others")
    parser.add_argument("--model", default="build/model", help="folder of CORNER.json")
    parser.add_argument("--burst", default="build/burst/results.json")
    parser.add_argument("--classa", default="build/classa/results.json")
    parser.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)

    doc = Path(args.doc)
    try:
        corners = list(read_config(CONFIG)["corners"])
        read_model(args.model, corners)
        read_burst(args.burst, corners)
        read_classa(args.classa, corners)
        if not args.no_run:
            run_all(BENCHES, args.only)
        data = collect(args.model, args.burst, args.classa)
        doc.parent.mkdir(parents=True, exist_ok=True)
        written = plot_all(data, doc.parent)
        doc.write_text(render(data, doc))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    print(f"wrote {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
