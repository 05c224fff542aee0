import argparse
import datetime
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = Path("build/classa")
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
FIGURES = ("iq_ua", "slew_rise_vus", "slew_fall_vus", "ugb_mhz", "pm_deg_min", "gain_db_min")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ClassAError(Exception):
    pass


# limits

def locked_corners(path=LIMITS):
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise ClassAError(f"{path}: no corners")
    return corners


def vicm_grid(path=LIMITS, row="phase_margin"):
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    for spec in data.get("spec", []):
        if spec.get("name") == row:
            points = spec.get("at", {}).get("vicm")
            if not isinstance(points, list) or not points:
                raise ClassAError(f"{path}: row {row} has no common-mode grid")
            return [str(point) for point in points]
    raise ClassAError(f"{path}: no row {row}")


def vicm_volts(label, vdd):
    match = re.fullmatch(rf"vdd-({NUMBER})", label)
    return vdd - float(match.group(1)) if match else float(label)


# bench copies

def derive_deck(text, cell):
    lines = text.splitlines()
    includes = [index for index, line in enumerate(lines) if re.match(r"\.include\s+cells/macslew\w*\.spice\s*$", line)]
    duts = [index for index, line in enumerate(lines) if re.match(r"XDUT\s.*\smacslew\s*$", line, re.IGNORECASE)]
    if not includes:
        raise ClassAError("deck includes no macslew cell")
    if len(duts) != 1:
        raise ClassAError(f"deck has {len(duts)} XDUT lines instantiating macslew, expected 1")

    out = []
    for index, line in enumerate(lines):
        if index == includes[0]:
            out.append(f".include cells/{cell}.spice")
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


def write_decks(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for _, cell in DESIGNS[1:]:
        for bench in BENCHES:
            text = (ROOT / "benches" / f"{bench}.sp").read_text()
            (folder / f"{bench}_{cell}.sp").write_text(derive_deck(text, cell))


# runs

def run_command(cell, corner):
    out = RUNS / f"{cell}_{corner}"
    common = ["--corner", corner, "--samples", "0", "-j", "2", "--out", str(out)]
    if cell == "macslew":
        return ["signoff", "sim", MACSLEW_CONFIG, *BENCHES, *common]
    return ["signoff", "sim", CONFIG, *BENCHES, "--schematic", "-D", f"design={cell}", *common]


def log_path(cell, corner):
    return RUNS / f"{cell}_{corner}.log"


def simulate(cell, corner):
    command = run_command(cell, corner)
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / log_path(cell, corner)).write_text(result.stdout + result.stderr)
    # signoff exits with 1 when a row misses its limit, which the class-A cells do
    # on power-down and gain; a run that gave no figures is caught when the log is read
    if result.returncode not in (0, 1):
        raise ClassAError(f"{' '.join(command)} exited with {result.returncode}; see {log_path(cell, corner)}")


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
        pairs = re.fullmatch(rf"(\w+={NUMBER})(, \w+={NUMBER})*", rest)
        if pairs:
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


def working(gain, ugb):
    # a single pair is taken to work where both the dc gain and the bandwidth are
    # at least half their figures at 0.9 V; macslew's two pairs hand over inside
    # the grid, so its bandwidth halves by design and it is judged on the whole grid
    gain_ref, ugb_ref = gain.get(REFERENCE_VICM), ugb.get(REFERENCE_VICM)
    if gain_ref is None or ugb_ref is None:
        raise ClassAError(f"no gain or bandwidth at {REFERENCE_VICM} V to judge the input pair by")
    return [label for label in gain
            if gain[label] is not None and ugb[label] is not None
            and gain[label] >= gain_ref - 20 * math.log10(2) and ugb[label] >= ugb_ref / 2]


def corner_figures(runs, corner, grid, notes, single_pair=True):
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

    inside = working(gain, ugb) if single_pair else [label for label in grid if phase[label] is not None]
    if not inside:
        raise ClassAError(f"the input pair works nowhere on the grid at {corner}")
    return {
        "iq_ua": figure(runs, ("supply", corner, None), "iq_ua", corner),
        "slew_rise_vus": figure(runs, ("slew", corner, None), "rise_vus", corner),
        "slew_fall_vus": figure(runs, ("slew", corner, None), "fall_vus", corner),
        "ugb_mhz": ugb[REFERENCE_VICM],
        "pm_deg_min": min(phase[label] for label in inside if phase[label] is not None),
        "gain_db_min": min(gain[label] for label in inside),
        "gain_db_by_vicm": gain,
        "pm_deg_by_vicm": phase,
    }, inside


def collect(corners, grid, folder=RUNS):
    designs, ranges = [], {}
    for name, cell in DESIGNS:
        notes, table = [], {}
        for corner in corners:
            runs = read_log(ROOT / folder / f"{cell}_{corner}.log")
            table[corner], ranges[(cell, corner)] = corner_figures(runs, corner, grid, notes, cell != "macslew")
        designs.append({"name": name, "cell": cell, "corners": table, "notes": notes})
    return designs, ranges


# document

def cell_sizes(cell, reference_ua=10.0):
    path = ROOT / "cells" / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise ClassAError(f"{path}: cannot read ({error.strerror})") from None
    devices = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("X"):
            sizes = dict(re.findall(rf"\b([WL])=({NUMBER})", " ".join(words)))
            if "W" in sizes and "L" in sizes:
                devices[words[0].upper()] = (float(sizes["W"]), float(sizes["L"]))
    missing = [name for name in ("XMB1", "XMN3", "XMN4", "XCC", "XRZ") if name not in devices]
    if missing:
        raise ClassAError(f"{path}: no {', '.join(missing)} with W and L")
    unit_width, unit_length = devices["XMB1"]
    for name in ("XMN3", "XMN4"):
        if devices[name][1] != unit_length:
            raise ClassAError(f"{path}: {name} has L {devices[name][1]:g}, the reference {unit_length:g}")
    return {
        "tail_ua": round(reference_ua * devices["XMN3"][0] / unit_width, 3),
        "load_ua": round(reference_ua * devices["XMN4"][0] / unit_width, 3),
        "cc": devices["XCC"],
        "rz": devices["XRZ"],
    }


def text(value, digits=1):
    return "n/a" if value is None else f"{value:.{digits}f}"


def corner_supplies(path=LIMITS):
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    return {corner["name"]: float(corner["vdd"]) for corner in data["corner"]}


def pair_range(inside, grid, vdd):
    volts = sorted(vicm_volts(label, vdd) for label in inside)
    everywhere = len(inside) == len(grid)
    return volts[0], volts[-1], everywhere


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + "\n     - ".join(row))
    lines.append("")
    return lines


def worst(design, corners, key):
    values = [(design["corners"][corner][key], corner) for corner in corners if design["corners"][corner][key] is not None]
    return min(values) if values else (None, None)


def where(found, corners):
    if len(found) == len(corners):
        return "at every corner"
    return "at " + ", ".join(found[:-1]) + (" and " if len(found) > 1 else "") + found[-1]


def findings(designs, corners, ranges, supplies, grid):
    macslew, equal, lean = designs
    sentences = []

    iq_equal, iq_macslew = equal["corners"]["tt"]["iq_ua"], macslew["corners"]["tt"]["iq_ua"]
    ahead, worst_edges = {}, []
    for key, edge in (("slew_rise_vus", "rising"), ("slew_fall_vus", "falling")):
        ahead[edge] = all(equal["corners"][corner][key] > macslew["corners"][corner][key] for corner in corners)
        other, other_corner = worst(equal, corners, key)
        own, own_corner = worst(macslew, corners, key)
        worst_edges.append(f"its worst {edge} edge is {other:.1f} V/us ({other_corner}) against Macslew's "
                           f"{own:.1f} V/us ({own_corner})")
    faster = [edge for edge in ahead if ahead[edge]]
    if len(faster) == 2:
        verdict = "slews faster than Macslew on both edges at every corner"
    elif faster:
        verdict = f"slews faster than Macslew at every corner on the {faster[0]} edge only"
    else:
        verdict = "does not slew faster than Macslew at every corner on either edge"
    sentences.append(f"At Macslew's quiescent current ({iq_equal:.1f} uA against {iq_macslew:.1f} uA at tt) the "
                     f"class-A amplifier {verdict}. Taking each design's worst corner, {worst_edges[0]}, and "
                     f"{worst_edges[1]}.")

    per_current = all(
        equal["corners"][corner][key] / equal["corners"][corner]["iq_ua"]
        > macslew["corners"][corner][key] / macslew["corners"][corner]["iq_ua"]
        for corner in corners for key in ("slew_rise_vus", "slew_fall_vus"))
    least_iq, least_corner = min((macslew["corners"][corner]["iq_ua"], corner) for corner in corners)
    if per_current:
        sentences.append(f"Its slew rate per microampere of supply current is also higher on both edges at every "
                         f"corner, so the lead does not come from the corners where Macslew draws less than at tt "
                         f"({least_iq:.0f} uA at {least_corner}).")
    else:
        sentences.append(f"Per microampere of supply current it is not ahead on both edges at every corner, and "
                         f"Macslew draws as little as {least_iq:.0f} uA ({least_corner}).")

    if len(faster) == 2:
        sentences.append("The review's finding holds. Into 10 pF Macslew's slew rate is set by its tail currents "
                         "over its Miller capacitors, not by its output stage, so its class-AB output does not raise "
                         "the slew rate above that of a class-A amplifier at the same current.")
    else:
        sentences.append("The review's finding does not hold on every edge, and Macslew's class-AB output keeps a "
                         "lead where the class-A amplifier is slower.")
    sentences.append("The class-A figures are schematic figures, without the layout parasitics that Macslew's carry.")

    lean_iq = lean["corners"]["tt"]["iq_ua"]
    sentences.append(f"The least class-A current that meets the slew, bandwidth and phase-margin rows at the five "
                     f"corners is {lean_iq:.0f} uA at tt, {100 * lean_iq / iq_macslew:.0f} % of Macslew's.")

    lows, highs = [], []
    for _, cell in DESIGNS[1:]:
        for corner in corners:
            low, high, _ = pair_range(ranges[(cell, corner)], grid, supplies[corner])
            lows.append((low, corner))
            highs.append((supplies[corner] - high, corner))
    low = max(value for value, _ in lows)
    low_corners = list(dict.fromkeys(corner for value, corner in lows if value == low))
    margin = max(value for value, _ in highs)
    high_corners = list(dict.fromkeys(corner for value, corner in highs if math.isclose(value, margin, abs_tol=1e-6)))
    gains = [design["corners"][corner]["gain_db_min"] for design in designs[1:] for corner in corners]
    gain_macslew = min(macslew["corners"][corner]["gain_db_min"] for corner in corners)
    sentences.append(
        f"What Macslew keeps is its input range and its gain. In either class-A design the input pair works at "
        f"most from {low:.2f} V ({where(low_corners, corners)}) to VDD-{margin:.2f} V ({where(high_corners, corners)}), "
        f"and its least gain where it works is {min(gains):.1f} dB to {max(gains):.1f} dB across the corners, "
        f"against Macslew's least of {gain_macslew:.1f} dB over the whole grid.")
    return " ".join(sentences)


def render(designs, corners, ranges, grid, date):
    supplies = corner_supplies()
    macslew, equal, lean = designs
    lines = [
        "Class-A comparison",
        "==================",
        "",
        f"This file is generated by ``{PROGRAM}`` from the runs it made under build/classa on {date}.",
        "Edit the script or the cells, not this file.",
        "",
        "The class-A amplifiers are the two-stage Miller op-amp of *CMOS Operational Amplifiers: Simulation",
        "and Measurement* (Analog Design Resource Kit Tutorial 3, opening section, Figure 1 and the",
        "slew-rate equation), drawn with the flavours swapped. An LVT NMOS pair with an LVT PMOS mirror",
        "load and an NMOS tail drives a PMOS common-source output with an NMOS current-source load. The",
        "Miller capacitor is a cap_mim_m3_1 in series with a res_high_po nulling resistor. The tail and the",
        "load copy the 10 uA that the benches sink from IBIAS, as in the tutorial's bias mirror. An NMOS",
        "pair is used because the 0.9 V bandwidth row and the upper part of the 0.4 V to 1.4 V step lie",
        "above the range of an LVT PMOS pair at 1.62 V. EN is not connected, so power-down is not compared.",
        "Each cell has the seven ports of Macslew's top cell and runs in Macslew's own bench decks.",
        "",
    ]
    rows = []
    for name, cell in DESIGNS[1:]:
        sizes = cell_sizes(cell)
        rows.append([name, cell, f"{sizes['tail_ua']:g} uA", f"{sizes['load_ua']:g} uA",
                     f"{sizes['cc'][0]:g} um x {sizes['cc'][1]:g} um", f"{sizes['rz'][0]:g} um x {sizes['rz'][1]:g} um"])
    lines += list_table(["Design", "Cell", "Tail", "Output load", "Cc (MIM, W x L)", "Rz (res_high_po, W x L)"], rows)
    lines += [
        "The equal-current design spends Macslew's quiescent current. Most of it goes to the output load,",
        "because only that sink pulls the 10 pF down on a falling edge, while the rising edge needs only the",
        "tail current over Cc. The least-current design has the least output load, in steps of half the",
        "10 uA unit, that still meets the falling-edge row at fs_hot, with the tail and Cc as small as the",
        "bandwidth and phase-margin rows allow.",
        "",
        "Figures",
        "-------",
        "",
        "Every figure is from ``signoff sim`` of Macslew's slew, ac and supply decks at the five locked",
        "corners. The class-A decks are copies in which only the included cells, the cell on the XDUT line",
        "and the probes of Macslew's inner nets differ. The class-A figures are schematic figures. Macslew's",
        "are from its extracted blocks with wire capacitance, so they carry parasitics that the class-A",
        "figures do not. The supply current is the enabled current of the supply bench. The bandwidth is",
        "at a 0.9 V common mode. Macslew's phase margin and gain are the least over the whole common-mode",
        "grid, as its rows are. Its bandwidth falls by design where one of its two pairs turns off, so it",
        "is not judged by the rule for a single pair. The class-A figures are the least over the common",
        "modes where the input pair works, taken as those where both the DC gain and the unity-gain",
        "bandwidth are at least half their figures at 0.9 V.",
        "",
    ]
    rows = []
    for corner in corners:
        for design in designs:
            figures = design["corners"][corner]
            rows.append([corner, design["name"]] + [text(figures[key]) for key in FIGURES])
    lines += list_table(
        ["Corner", "Design", "Supply (uA)", "Rising (V/us)", "Falling (V/us)", "UGB (MHz)", "Phase margin (deg)", "Gain (dB)"],
        rows)

    lines += [
        "Common-mode range",
        "-----------------",
        "",
        "Macslew's complementary pairs cover the whole grid. The class-A NMOS pair loses its tail current",
        "at low common mode and its gain near VDD, and the table gives the range where it works.",
        "",
    ]
    rows = []
    for corner in corners:
        row = [corner]
        for _, cell in DESIGNS:
            low, high, everywhere = pair_range(ranges[(cell, corner)], grid, supplies[corner])
            row.append("whole grid" if everywhere else f"{low:.2f} V to {high:.2f} V")
        rows.append(row)
    lines += list_table(["Corner"] + [name for name, _ in DESIGNS], rows)

    lines += [
        "The gain and phase margin over the grid follow, one table for each corner. A figure at a common",
        "mode where the input pair does not work is marked (outside range), and n/a marks a loop whose gain",
        "never reaches 0 dB.",
        "",
    ]
    for corner in corners:
        vdd = supplies[corner]
        lines += [f"{corner} ({vdd:.2f} V)", "~" * len(f"{corner} ({vdd:.2f} V)"), ""]
        rows = []
        for label in grid:
            row = [f"{label} ({vicm_volts(label, vdd):.2f} V)" if label.startswith("vdd") else f"{label} V"]
            for design in designs:
                figures = design["corners"][corner]
                outside = "" if label in ranges[(design["cell"], corner)] else " (outside range)"
                row.append(text(figures["gain_db_by_vicm"][label]) + outside)
                row.append(text(figures["pm_deg_by_vicm"][label]) + outside)
            rows.append(row)
        header = ["Common mode"]
        for name, _ in DESIGNS:
            header += [f"{name}, gain (dB)", f"{name}, phase margin (deg)"]
        lines += list_table(header, rows)

    notes = [note for design in designs for note in (f"{design['name']}, {item}" for item in design["notes"])]
    if notes:
        lines += ["Figures that a bench could not give:", ""] + [f"- {note}" for note in notes] + [""]

    lines += ["Findings", "--------", "", findings(designs, corners, ranges, supplies, grid), ""]
    return "\n".join(lines)


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--no-sim", action="store_true", help="read the runs already under build/classa")
    args = parser.parse_args(argv)

    try:
        corners = locked_corners()
        grid = vicm_grid()
        if REFERENCE_VICM not in grid:
            raise ClassAError(f"the common-mode grid has no {REFERENCE_VICM} V point")

        if not args.no_sim:
            for stale in [RUNS / "decks", RESULTS] + [RUNS / f"{cell}_{corner}" for _, cell in DESIGNS for corner in corners]:
                target = ROOT / stale
                if target.is_dir():
                    shutil.rmtree(target)
                elif target.exists():
                    target.unlink()
            write_decks(ROOT / RUNS / "decks")
            for _, cell in DESIGNS[1:]:
                for corner in corners:
                    simulate(cell, corner)
            subprocess.run(["make", "gds"], cwd=ROOT, check=True)
            for corner in corners:
                simulate("macslew", corner)

        designs, ranges = collect(corners, grid)
    except (ClassAError, subprocess.CalledProcessError, OSError) as error:
        print(f"classa: {error}", file=sys.stderr)
        return 1

    today = datetime.date.today().isoformat()
    runs_line = f"{PROGRAM}, {today}"
    (ROOT / RESULTS).write_text(json.dumps({"runs": runs_line, "designs": designs}, indent=1) + "\n")
    (ROOT / DOC).write_text(render(designs, corners, ranges, grid, today))
    print(f"classa: wrote {RESULTS} and {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
