"""Model bench: block simulations, the fit, and the model against the whole circuit.

Runs from the project's root under signoff, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD set. Prints
figures as "name = number" and writes the fitted parameters to model.json in
SIGNOFF_DIR. Exits non-zero when a simulation or the fit fails.
"""

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from macslew import measure
from macslew.model import EDGES, SETS, Model, ModelError

TEMPLATES = Path("benches/model")
FOLLOW = Path("benches/follow.sp")
TOP_CELL = Path("cells/macslew.spice")
LOAD_PF = 10.0
LEVEL_STEP = 0.1
LEVEL_MARGIN = 0.2
ZONE_GUARD = 0.03
STEP_SPAN = (0.15, 0.85)
MIN_ZONE_SAMPLES = 10
PM_CEILING = 89.0
WAKE_LEVEL = 0.9
RAMP = {"rise": (1.4, 0.4, 1.6), "fall": (0.4, 1.4, 0.2)}
BOOST_LEVELS = ("1.4", "0.4")
RAMP_START = 50e-9
RAMP_LENGTH = 24e-9
T_OFF_CEILING = 100e-9


class BenchError(Exception):
    pass


# simulation
def _environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {' '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def levels(vdd):
    count = int(round((vdd - 2 * LEVEL_MARGIN) / LEVEL_STEP))
    return [round(LEVEL_MARGIN + LEVEL_STEP * k, 4) for k in range(count + 1)]


def _write_deck(template, env, workdir, extra=None):
    text = (TEMPLATES / template).read_text()
    text = text.replace("@HEADER@", env["SIGNOFF_HEADER"]).replace("@NETLIST@", env["SIGNOFF_NETLIST"])
    text = text.replace("@BLOCKS@", str((TEMPLATES / "blocks.sp").resolve()))
    for key, value in (extra or {}).items():
        text = text.replace(key, value)
    path = workdir / template
    path.write_text(text)
    return path


def simulate(deck, workdir):
    log = workdir / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"{deck.name}: {line.strip()} (see {log})")
    return text


def _records(text, tag, fields, source):
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise BenchError(f"{source}: cannot read '{line.strip()}'")
        try:
            found.append([float(word) for word in words[1:]])
        except ValueError:
            raise BenchError(f"{source}: cannot read '{line.strip()}'") from None
    if not found:
        raise BenchError(f"{source}: no '{tag}' line")
    return found


def follow_deck(env, workdir):
    # the follow bench as signoff runs it: its block includes and its own
    # supply parameter give way to the corner's header and netlist
    lines = FOLLOW.read_text().splitlines()
    kept = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include and Path(include.group(1)) != TOP_CELL:
            continue
        if include:
            line = f".include {TOP_CELL.resolve()}"
        if re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            continue
        kept.append(line)
    path = workdir / "follow.sp"
    path.write_text("\n".join(kept) + "\n")
    return path


# fit
def loop_phase(frequency, zero, pole):
    # integrator, nulling zero and output pole, in degrees
    return -90 + math.degrees(math.atan(frequency / zero) - math.atan(frequency / pole))


def fit_pole(crossover, phase, zero):
    # the output pole that, with the nulling zero, gives the loop's phase at
    # the crossover; a phase the zero alone exceeds leaves no pole in band
    lag = math.atan(crossover / zero) - math.radians(phase + 90)
    if lag <= math.radians(90 - PM_CEILING):
        return crossover / math.tan(math.radians(90 - PM_CEILING))
    if lag >= math.pi / 2:
        raise BenchError(f"{phase:.4g} deg at {crossover:.4g} MHz leaves no output pole with a {zero:.4g} MHz zero")
    return crossover / math.tan(lag)


def fit_ac(records, zero):
    params = {"a0_db": {}, "ugb_mhz": {}, "p2_mhz": {}, "zero_mhz": {}, "pm_deg": {}}
    for level, gain_db, ugb_hz, phase in records:
        pm = 180 + phase
        if not (ugb_hz > 0 and 0 < pm < 180):
            raise BenchError(f"ac at {level} V: unity-gain frequency {ugb_hz:g} Hz, phase margin {pm:g} deg")
        crossover = ugb_hz / 1e6
        p2 = fit_pole(crossover, phase, zero)
        key = f"{level:.2f}"
        params["a0_db"][key] = gain_db
        params["p2_mhz"][key] = p2
        params["zero_mhz"][key] = zero
        params["ugb_mhz"][key] = crossover * math.sqrt((1 + (crossover / p2) ** 2) / (1 + (crossover / zero) ** 2))
        params["pm_deg"][key] = pm
    return params


def _crossing(levels_, values, level):
    for k in range(len(levels_) - 1):
        low, high = values[k], values[k + 1]
        if (low - level) * (high - level) <= 0 and low != high:
            return levels_[k] + (level - low) / (high - low) * (levels_[k + 1] - levels_[k])
    return None


def fit_pairs(ugb_mhz):
    keys = sorted(ugb_mhz, key=float)
    vicm = [float(key) for key in keys]
    ugb = [ugb_mhz[key] for key in keys]
    top = int(np.argmax(ugb))
    lower = _crossing(vicm[:top + 1], ugb[:top + 1], (ugb[0] + ugb[top]) / 2)
    upper = _crossing(vicm[top:], ugb[top:], (ugb[-1] + ugb[top]) / 2)
    return (vicm[0] if lower is None else lower), (vicm[-1] if upper is None else upper)


def _zone_rate(t, v, start, stop, low, high):
    inside = (t >= start) & (t <= stop) & (v >= low) & (v <= high)
    if np.count_nonzero(inside) < MIN_ZONE_SAMPLES:
        return None
    slope = np.gradient(v, t)
    return float(abs(np.median(slope[inside])))


def fit_slew(t, vin, vout, vn_on, vp_off):
    t, (vin, vout) = measure._check(t, vin, vout)
    steps = measure._steps(t, vin)
    rates = {edge: {} for edge in EDGES}
    for step in steps:
        before, after = measure._output_step(t, vout, step)
        start, stop = step["window"]
        low = min(before, after) + STEP_SPAN[0] * abs(after - before)
        high = min(before, after) + STEP_SPAN[1] * abs(after - before)
        edge = step["direction"]
        if edge == "rise":
            zones = {"both": (low, min(high, vp_off - ZONE_GUARD)), "n": (max(low, vp_off + ZONE_GUARD), high)}
        else:
            zones = {"both": (max(low, vn_on + ZONE_GUARD), high), "p": (low, min(high, vn_on - ZONE_GUARD))}
        for group, (bottom, top) in zones.items():
            if top > bottom:
                rate = _zone_rate(t, vout, start, stop, bottom, top)
                if rate is not None:
                    rates[edge][group] = rate * 1e-6
    # where only one pair conducts each edge gets that pair's tail, so a
    # single-pair rate the steps did not reach is the same pair's other edge,
    # or the rest of the both-pairs rising rate; with neither pair seen alone
    # the two tails, drawn equal, share that rate
    for edge in EDGES:
        if "both" not in rates[edge]:
            raise BenchError(f"slew: no {edge} edge with both pairs on to fit")
    both = rates["rise"]["both"]
    p_tail = rates["fall"].get("p", rates["rise"].get("p"))
    n_tail = rates["rise"].get("n", rates["fall"].get("n"))
    if p_tail is None and n_tail is None:
        p_tail = n_tail = both / 2
    elif p_tail is None:
        p_tail = both - n_tail if both > n_tail else both / 2
    elif n_tail is None:
        n_tail = both - p_tail if both > p_tail else both / 2
    derived = []
    for edge in EDGES:
        for group, tail in (("n", n_tail), ("p", p_tail)):
            if group not in rates[edge]:
                rates[edge][group] = tail
                derived.append(f"{edge} {group}")
    return rates, derived


def fit_wake(params, t, ven, outputs):
    # the bias lines' settling is one delay, chosen so that the model wakes
    # as late as the slower of the two block runs
    model = Model(dict(params, t_bias_ns=0.0, q_wake_pc=0.0))
    start = measure.enable_time(t, ven)
    enable = (t >= start).astype(float)
    worst = None
    for v in outputs:
        simulated = measure.wake_time(t, ven, v)
        if worst is None or simulated > worst[0]:
            modelled, _ = model.run(t, np.full_like(t, WAKE_LEVEL), enable, vout0=float(v[0]))
            worst = (simulated, measure.wake_time(t, ven, modelled))
    return max(worst[0] - worst[1], 0.0), worst[0]


def fit_wake_charge(t, ven, supply, outputs, iq, cl):
    # charge drawn from VDD after EN rises beyond each amplifier's quiescent
    # current and the charge that its load takes from VDD
    start = measure.enable_time(t, ven)
    after = t >= start
    drawn = float(np.trapezoid(supply[after], t[after]))
    quiescent = iq * float(t[-1] - start) * len(outputs)
    loads = sum(cl * max(float(v[-1]) - float(np.interp(start, t, v)), 0.0) for v in outputs)
    return (drawn - quiescent - loads) / len(outputs)


def boost_sweeps(workdir):
    # the two sweeps of the boost deck, as (error, into pg, into ng) rows
    records = []
    for level in BOOST_LEVELS:
        wave = measure.read_wave(workdir / f"boost_sweep_{level}.txt")
        for name in ("error", "ipg", "ing"):
            if name not in wave:
                raise BenchError(f"boost_sweep_{level}.txt: no column {name}")
        records += list(zip(wave["error"], wave["ipg"], wave["ing"]))
    return records


def fit_boost(records):
    # boost into each gate against the error, positive where it pulls the
    # gates down for a rising output; the mean of the two gates
    table = {}
    for error, into_pg, into_ng in records:
        # each side's sweep reaches zero error once; the first reading stands
        table.setdefault(f"{error:.3f}", (into_pg + into_ng) / 2)
    errors = sorted(table, key=float)
    if len(errors) < 3:
        raise BenchError(f"boost: {len(errors)} points of the error sweep")
    if not (table[errors[-1]] > 0 > table[errors[0]]):
        raise BenchError(f"boost: {table[errors[0]]:.4g} uA at {errors[0]} V and {table[errors[-1]]:.4g} uA at "
                         f"{errors[-1]} V, not a sink for a rising output and a source for a falling one")
    return table


def ramp_error(t, edge):
    held, start, stop = RAMP[edge]
    side = np.interp(t, [0.0, RAMP_START, RAMP_START + RAMP_LENGTH], [start, start, stop])
    return held - side


def _delayed(t, target, t_off):
    return np.interp(t - t_off, t, target, left=0.0)


def charge_after_zero(t, current, error):
    # charge of the boost's own sign delivered once the error has crossed zero
    sign = 1.0 if error[0] > 0 else -1.0
    crossed = np.flatnonzero(sign * error <= 0)
    if crossed.size == 0:
        raise BenchError("boost ramp: the error never crosses zero")
    after = slice(crossed[0], None)
    return float(np.trapezoid(np.clip(sign * current[after], 0, None), t[after]))


def fit_t_off(table, t, currents):
    # for each direction, the delay that gives the model the charge the
    # block delivers after the error crosses zero
    errors = np.array(sorted(float(key) for key in table))
    boost = np.array([table[key] for key in sorted(table, key=float)]) * 1e-6
    fitted = {}
    for edge, current in currents.items():
        error = ramp_error(t, edge)
        target = np.interp(error, errors, boost)
        measured = charge_after_zero(t, current, error)
        modelled = lambda t_off: charge_after_zero(t, _delayed(t, target, t_off), error)
        if measured <= modelled(0.0):
            fitted[edge] = (0.0, measured)
            continue
        if measured > modelled(T_OFF_CEILING):
            raise BenchError(f"boost ramp, {edge}: {measured * 1e15:.4g} fC after zero, more than a "
                             f"{T_OFF_CEILING * 1e9:.0f} ns delay gives")
        low, high = 0.0, T_OFF_CEILING
        for _ in range(50):
            middle = (low + high) / 2
            low, high = (middle, high) if modelled(middle) < measured else (low, middle)
        fitted[edge] = ((low + high) / 2, measured)
    return {edge: delay for edge, (delay, _) in fitted.items()}, {edge: charge * 1e15 for edge, (_, charge) in fitted.items()}


def fit_comp(text):
    # mean Miller capacitance of a gate path, and the nulling zero 1/(rz cc)
    cp, cn, rp, rn = _records(text, "cc", 4, "comp.sp")[0]
    if min(cp, cn, rp, rn) <= 0:
        raise BenchError(f"comp.sp: capacitances {cp:g}, {cn:g} pF and resistances {rp:g}, {rn:g} kohm")
    zero_mhz = 1 / (2 * math.pi * (rp + rn) / 2 * 1e3 * (cp + cn) / 2 * 1e-12) / 1e6
    return (cp + cn) / 2, zero_mhz


def settle_times(t, vin, vout, ven):
    start = measure.enable_time(t, ven)
    keep = t >= start
    per_edge, _ = measure.settling_times(t[keep], vin[keep], vout[keep])
    return {edge: max(value for kind, _, value in per_edge if kind == edge) for edge in EDGES}


def compare(model, wave):
    t = wave["time"]
    vin, vout, ven = wave["v(inp)"], wave["v(out)"], wave["v(en)"]
    enable = (ven > (float(np.min(ven)) + float(np.max(ven))) / 2).astype(float)
    modelled, _ = model.run(t, vin, enable, vout0=float(vout[0]))
    transistor = settle_times(t, vin, vout, ven)
    predicted = settle_times(t, vin, modelled, ven)
    errors = {edge: (predicted[edge] - transistor[edge]) / transistor[edge] * 100 for edge in EDGES}
    return transistor, predicted, errors


def run_bench():
    env = _environment()
    workdir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    grid = levels(vdd)

    ac_text = simulate(_write_deck("ac.sp", env, workdir, {"@LEVELS@": " ".join(f"{v:.2f}" for v in grid)}), workdir)
    ac = _records(ac_text, "ac", 4, "ac.sp")
    op = _records(ac_text, "op", 3, "ac.sp")
    if len(ac) != len(grid) or len(op) != len(grid):
        raise BenchError(f"ac.sp: {len(ac)} ac and {len(op)} op results for {len(grid)} common modes")
    simulate(_write_deck("step.sp", env, workdir), workdir)
    simulate(_write_deck("boost.sp", env, workdir), workdir)
    comp_text = simulate(_write_deck("comp.sp", env, workdir), workdir)
    noise = _records(simulate(_write_deck("noise.sp", env, workdir), workdir), "noise", 1, "noise.sp")
    sleep = _records(simulate(_write_deck("wake.sp", env, workdir), workdir), "sleep", 1, "wake.sp")

    cc_pf, zero_mhz = fit_comp(comp_text)
    params = fit_ac(ac, zero_mhz)
    params["vn_on"], params["vp_off"] = fit_pairs(params["ugb_mhz"])
    step = measure.read_wave(workdir / "step.txt")
    params["slew_vus"], derived = fit_slew(step["time"], step["v(inp)"], step["v(out)"], params["vn_on"], params["vp_off"])
    middle = min(range(len(grid)), key=lambda k: abs(op[k][0] - WAKE_LEVEL))
    params["vos_mv"] = op[middle][1]
    params["iq_ua"] = {f"{level:.2f}": current for level, _, current in op}
    params["noise_nv"] = noise[0][0]
    params["ipd_ua"] = sleep[0][0]
    wake = measure.read_wave(workdir / "wake.txt")
    outputs = [wake[name] for name in ("v(out_low)", "v(out_high)")]
    params["cl_pf"] = LOAD_PF
    params["boost_ua"] = fit_boost(boost_sweeps(workdir))
    params["cc_pf"] = cc_pf
    ramp = measure.read_wave(workdir / "boost_ramp.txt")
    # both ramps read in the model's sign: positive pulls the gates down
    t_off, charge = fit_t_off(params["boost_ua"], ramp["time"], {"rise": -ramp["i(vpgr)"], "fall": -ramp["i(vpgf)"]})
    params["t_off_ns"] = {edge: delay * 1e9 for edge, delay in t_off.items()}
    params["boost_charge_fc"] = charge
    params["t_bias_ns"] = 0.0
    params["q_wake_pc"] = 0.0
    charge = fit_wake_charge(wake["time"], wake["v(enx)"], -wake["i(vdd)"], outputs,
                             op[middle][2] * 1e-6, LOAD_PF * 1e-12)
    params["q_wake_pc"] = charge * 1e12
    delay, wake_block = fit_wake(params, wake["time"], wake["v(enx)"], outputs)
    params["t_bias_ns"] = delay * 1e9
    params["wake_ns"] = wake_block * 1e9
    model = Model(params)

    simulate(follow_deck(env, workdir), workdir)
    transistor, predicted, errors = compare(model, measure.read_wave(workdir / "follow.txt"))
    worst = max(errors.values(), key=abs)

    result = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "params": params,
        "derived_slew": derived,
        "settle": {
            "model_ns": {edge: predicted[edge] * 1e9 for edge in EDGES},
            "transistor_ns": {edge: transistor[edge] * 1e9 for edge in EDGES},
            "error_pct": abs(worst),
        },
    }
    (workdir / "model.json").write_text(json.dumps(result, indent=1) + "\n")

    for edge in EDGES:
        print(f"settle_{edge}_transistor_ns = {transistor[edge] * 1e9:.4g}")
        print(f"settle_{edge}_model_ns = {predicted[edge] * 1e9:.4g}")
    print(f"settle_signed_error_pct = {worst:.4g}")
    print(f"settle_error_pct = {abs(worst):.4g}")


def collect(runs, out, corners):
    missing = [corner for corner in corners if not (Path(runs) / "spec/model" / corner / "model.json").is_file()]
    if missing:
        raise BenchError(f"{runs}: no model.json under spec/model/ for {' '.join(missing)}")
    Path(out).mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = Path(runs) / "spec/model" / corner / "model.json"
        data = json.loads(path.read_text())
        stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime).strftime("%Y-%m-%d")
        data["run"] = (f"make model (signoff sim signoff/macslew.toml model --corner {','.join(corners)}), {stamp}, "
                       "extracted blocks")
        (Path(out) / f"{corner}.json").write_text(json.dumps(data, indent=1) + "\n")
        settle = data["settle"]
        print(f"{corner}: model {settle['model_ns']}, transistors {settle['transistor_ns']}, "
              f"error {settle['error_pct']:.2f} %")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macslew.modelbench")
    parser.add_argument("--collect", metavar="RUNS", help="copy each corner's model.json from a signoff sim run folder")
    parser.add_argument("--corners", default="tt,ss_cold,sf_cold,fs_hot,ff_hot")
    parser.add_argument("--out", default="build/model")
    args = parser.parse_args(argv)
    try:
        if args.collect:
            collect(args.collect, args.out, args.corners.split(","))
        else:
            run_bench()
    except (BenchError, ModelError, measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
