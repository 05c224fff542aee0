import argparse
import os
import re
import sys

import numpy as np

SETTLE_SPAN = 0.02
DEPARTURE = 1e-3
MIN_FOLLOW = 0.5
RING_AFTER = 100e-9
# the boost's dead zone: the error at which 1 uA leaves or enters PG, on a 10 mV common-mode grid,
# and the widest dead zone at which the boost is counted as acting (the specification's 200 mV)
ZONE_CURRENT = 1e-6
ZONE_GRID = 0.01
ZONE_WIDEST = 0.2
MERIT_FROM = 1.5e-6
MERIT_LOAD_PF = 10.0


class MeasureError(Exception):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wave(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    _, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of vector names (write with wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in header (write with wr_singlescale)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few data rows ({len(lines) - 1})")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field") from None
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)

    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def _check(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3:
        raise MeasureError("waveform too short (fewer than 3 points)")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time contains NaN or infinity")
    if not np.all(np.diff(t) >= 0) or t[-1] <= t[0]:
        raise MeasureError("time is not monotonic")
    checked = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasureError(f"signal has {signal.size} points, time has {t.size}")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal contains NaN or infinity")
        checked.append(signal)
    return t, checked


def _interp_time(t0, t1, v0, v1, level):
    if v1 == v0:
        return float(t1)
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def _crossings(t, v, level):
    above = v > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        when = _interp_time(t[index - 1], t[index], v[index - 1], v[index], level)
        found.append((when, "rise" if above[index] else "fall"))
    return found


def _first_crossing(t, v, level, direction, start, stop):
    past = v >= level if direction == "rise" else v <= level
    inside = (t >= start) & (t <= stop)
    candidates = np.flatnonzero(past & inside)
    if candidates.size == 0:
        return None
    index = candidates[0]
    if index == 0:
        return float(t[0])
    return max(start, _interp_time(t[index - 1], t[index], v[index - 1], v[index], level))


def _mean(t, v, start, stop):
    if stop <= start:
        raise MeasureError("empty averaging window")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def _settled(t, v, start, stop):
    return _mean(t, v, stop - SETTLE_SPAN * (stop - start), stop)


def _mid(v):
    return (float(np.min(v)) + float(np.max(v))) / 2


def edges(t, vin, threshold=None):
    t, (vin,) = _check(t, vin)
    if threshold is None:
        threshold = _mid(vin)
    found = _crossings(t, vin, threshold)
    if not found:
        raise MeasureError(f"no input edge crosses {threshold:.4g} V")
    return found


def _departure(t, vin, start, edge_time, level, step):
    # the output may follow the first half of the input ramp, so step windows
    # end where the input leaves its old level, not at its 50% crossing
    inside = np.flatnonzero((t >= start) & (t <= edge_time))
    still = inside[np.abs(vin[inside] - level) <= DEPARTURE * abs(step)]
    return float(t[still[-1]]) if still.size else edge_time


def _steps(t, vin):
    found = edges(t, vin)
    times = [when for when, _ in found]
    bounds = [float(t[0])] + times + [float(t[-1])]
    levels = [float(np.interp((bounds[k] + bounds[k + 1]) / 2, t, vin)) for k in range(len(bounds) - 1)]

    departures = []
    for k, edge_time in enumerate(times):
        departures.append(_departure(t, vin, (bounds[k] + edge_time) / 2, edge_time, levels[k], levels[k + 1] - levels[k]))
    window_ends = departures + [float(t[-1])]

    steps = []
    for k, (edge_time, direction) in enumerate(found):
        steps.append({
            "direction": direction,
            "time": edge_time,
            "before": (bounds[k], departures[k]),
            "window": (edge_time, window_ends[k + 1]),
            "input_step": levels[k + 1] - levels[k],
        })
    return steps


def _output_step(t, vout, step):
    before = _settled(t, vout, *step["before"])
    after = _settled(t, vout, *step["window"])
    change = after - before
    if change * step["input_step"] <= 0 or abs(change) < MIN_FOLLOW * abs(step["input_step"]):
        raise MeasureError(
            f"output moves {change:+.4g} V on the {step['direction']} input edge at "
            f"{step['time']:.4g} s (input {step['input_step']:+.4g} V)")
    return before, after


def _worst(per_edge, direction, pick):
    values = [value for kind, _, value in per_edge if kind == direction]
    if not values:
        raise MeasureError(f"no {direction} input edge")
    return pick(values)


def slew_rates(t, vin, vout):
    t, (vin, vout) = _check(t, vin, vout)
    per_edge = []
    for step in _steps(t, vin):
        before, after = _output_step(t, vout, step)
        start, stop = step["before"][1], step["window"][1]
        low = before + 0.2 * (after - before)
        high = before + 0.8 * (after - before)
        t20 = _first_crossing(t, vout, low, step["direction"], start, stop)
        t80 = None if t20 is None else _first_crossing(t, vout, high, step["direction"], t20, stop)
        if t80 is None or t80 <= t20:
            raise MeasureError(f"output does not pass 20% and 80% of its step after the edge at {step['time']:.4g} s")
        per_edge.append((step["direction"], step["time"], float(abs(high - low) / (t80 - t20) * 1e-6)))
    return per_edge, _worst(per_edge, "rise", min), _worst(per_edge, "fall", min)


def overshoots(t, vin, vout, ring_after=RING_AFTER):
    # overshoot is the farthest excursion past the final value in the step's
    # own direction; ringing is the same excursion later than ring_after
    # from the input edge, so a plain exponential approach reads zero
    t, (vin, vout) = _check(t, vin, vout)
    per_edge = []
    for step in _steps(t, vin):
        _, final = _output_step(t, vout, step)
        start, stop = step["window"]
        sign = 1.0 if step["direction"] == "rise" else -1.0
        inside = (t >= start) & (t <= stop)
        late = inside & (t >= start + ring_after)
        if not np.any(late):
            raise MeasureError(f"{step['direction']} edge at {step['time']:.4g} s: window shorter than {ring_after:.3g} s")
        beyond = sign * (vout - final)
        per_edge.append((step["direction"], step["time"], max(float(np.max(beyond[inside])), 0.0),
                         max(float(np.max(beyond[late])), 0.0)))
    return per_edge, max(edge[2] for edge in per_edge), max(edge[3] for edge in per_edge)


def _last_violation(t, v, final, tol, start, stop):
    inside = np.flatnonzero((t >= start) & (t <= stop))
    outside = inside[np.abs(v[inside] - final) > tol]
    if outside.size == 0:
        return None
    index = outside[-1]
    if index == inside[-1]:
        return stop
    band = final + np.sign(v[index] - final) * tol
    return _interp_time(t[index], t[index + 1], v[index], v[index + 1], band)


def _settle_after(t, v, start, stop, final, tol, what, average_from):
    last = _last_violation(t, v, final, tol, start, stop)
    if last is None:
        raise MeasureError(f"{what}: output never leaves the {tol:.3g} V band, nothing to measure")
    if last > average_from:
        raise MeasureError(f"{what}: output does not settle within {tol:.3g} V by {stop:.4g} s")
    return float(last - start)


def settling_times(t, vin, vout, tol=1e-3):
    t, (vin, vout) = _check(t, vin, vout)
    per_edge = []
    for step in _steps(t, vin):
        _, final = _output_step(t, vout, step)
        start, stop = step["window"]
        what = f"{step['direction']} edge at {step['time']:.4g} s"
        settle = _settle_after(t, vout, start, stop, final, tol, what, stop - SETTLE_SPAN * (stop - start))
        per_edge.append((step["direction"], step["time"], settle))
    return per_edge, max(value for _, _, value in per_edge)


def enable_time(t, ven):
    t, (ven,) = _check(t, ven)
    rising = [when for when, direction in _crossings(t, ven, _mid(ven)) if direction == "rise"]
    if not rising:
        raise MeasureError("EN never rises")
    return rising[0]


def wake_time(t, ven, vout, tol=10e-3):
    outputs = [vout] if np.ndim(vout) == 1 else list(vout)
    if not outputs:
        raise MeasureError("no output to measure")
    t, checked = _check(t, ven, *outputs)
    ven, outputs = checked[0], checked[1:]
    start = enable_time(t, ven)
    stop = float(t[-1])
    average_from = stop - SETTLE_SPAN * (stop - float(t[0]))
    if start >= average_from:
        raise MeasureError("EN rises too late in the record")
    worst = None
    for number, v in enumerate(outputs, 1):
        final = _mean(t, v, average_from, stop)
        value = _settle_after(t, v, start, stop, final, tol, f"output {number}", average_from)
        worst = value if worst is None else max(worst, value)
    return worst


def wake_overshoot(t, ven, vout, tol=10e-3):
    # excursion past the final value on the far side from where the output
    # stood when EN first rose, over the whole record after that
    t, (ven, vout) = _check(t, ven, vout)
    start = enable_time(t, ven)
    stop = float(t[-1])
    average_from = stop - SETTLE_SPAN * (stop - float(t[0]))
    if start >= average_from:
        raise MeasureError("EN rises too late in the record")
    final = _mean(t, vout, average_from, stop)
    begin = float(np.interp(start, t, vout))
    if abs(final - begin) < tol:
        raise MeasureError(f"output stands within {tol:.3g} V of its final value when EN rises, nothing to measure")
    after = t >= start
    sign = 1.0 if final > begin else -1.0
    return max(float(np.max(sign * (vout[after] - final))), 0.0)


def merit(rise_vus, fall_vus, iq_ua, load_pf=MERIT_LOAD_PF):
    # slower edge times the load over the quiescent current, (V/us) pF / mA
    if not iq_ua > 0:
        raise MeasureError(f"quiescent current {iq_ua} uA is not positive")
    return min(rise_vus, fall_vus) * load_pf / (iq_ua * 1e-3)


def _printed(path, name):
    # a figure that the deck echoed into its log beside the waveform file
    log = os.path.join(os.path.dirname(path) or ".", "run.log")
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{log}: cannot read ({error.strerror})") from None
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if not found:
        raise MeasureError(f"{log}: no line '{name} = ...'")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{log}: '{name} = {found[-1]}' is not a number") from None


def _column(wave, name, path):
    if name not in wave:
        raise MeasureError(f"{path}: no column {name} (has {' '.join(wave)})")
    return wave[name]


def _net(name):
    inner = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
    return re.sub(r"[^0-9a-zA-Z]+", "_", inner).strip("_")


def _onset(error, current, threshold):
    # least positive error at which current first exceeds threshold, between grid points
    order = np.argsort(error)
    error, current = error[order], current[order]
    keep = error >= 0
    error, current = error[keep], current[keep]
    above = np.flatnonzero(current > threshold)
    if above.size == 0:
        return None
    k = int(above[0])
    if k == 0:
        return float(error[0])
    return float(np.interp(threshold, [current[k - 1], current[k]], [error[k - 1], error[k]]))


def dead_zones(vinn, vinp, into_pg, threshold=ZONE_CURRENT, step=ZONE_GRID):
    """Each common mode's least error at which the boost sinks (rising) or sources (falling) threshold at PG."""
    vinn, vinp, into_pg = (np.asarray(v, dtype=float) for v in (vinn, vinp, into_pg))
    keys = np.round(vinn / step).astype(int)
    zones = []
    for key in np.unique(keys):
        at = keys == key
        error = vinp[at] - vinn[at]
        zones.append((key * step, _onset(error, -into_pg[at], threshold), _onset(-error, into_pg[at], threshold)))
    if len(zones) < 2:
        raise MeasureError(f"{len(zones)} common modes in the sweep")
    return zones


def zone_figures(zones, vdd, vss=0.0, widest=ZONE_WIDEST):
    figures = []
    for index, side in ((1, "rise"), (2, "fall")):
        found = [(zone[0], zone[index]) for zone in zones if zone[index] is not None]
        if not found:
            raise MeasureError(f"no boost on the {side} side at any common mode")
        least = min(found, key=lambda item: item[1])
        acting = [vicm for vicm, value in found if value <= widest]
        if not acting:
            raise MeasureError(f"the {side} side's dead zone is wider than {widest * 1e3:.0f} mV at every common mode")
        figures += [(f"zone_{side}_min_mv", least[1] * 1e3), (f"zone_{side}_min_at_v", least[0]),
                    (f"zone_{side}_max_mv", max(value for _, value in found) * 1e3),
                    (f"zone_{side}_acting_from_v", min(acting)), (f"zone_{side}_acting_to_v", max(acting))]
    # how far from its own rail each side stops acting: the rising side from VSS, the falling side from VDD
    acting = dict(figures)
    figures += [("zone_rise_gap_v", acting["zone_rise_acting_from_v"] - vss),
                ("zone_fall_gap_v", vdd - acting["zone_fall_acting_to_v"])]
    return figures


def _report(path, kind):
    wave = read_wave(path)
    figures = []
    if kind == "zone":
        keep = _column(wave, "v(inn)", path) <= _column(wave, "v(vdd)", path) - 0.2 + ZONE_GRID / 2
        zones = dead_zones(*(_column(wave, name, path)[keep] for name in ("v(inn)", "v(inp)", "i(VPG)")))
        return zone_figures(zones, float(np.max(_column(wave, "v(vdd)", path))))
    t = _column(wave, "time", path)

    if kind == "slew":
        per_edge, rise, fall = slew_rates(t, _column(wave, "v(inp)", path), _column(wave, "v(out)", path))
        figures += [("rise_vus", rise), ("fall_vus", fall)]
        figures += [(f"edge{number}_{direction}_vus", value) for number, (direction, _, value) in enumerate(per_edge, 1)]
        _, overshoot, ringing = overshoots(t, _column(wave, "v(inp)", path), _column(wave, "v(out)", path))
        figures += [("overshoot_mv", overshoot * 1e3), ("ring_mv", ringing * 1e3)]

    elif kind == "merit":
        iq_ua = _printed(path, "iq_ua")
        keep = t >= MERIT_FROM
        if np.count_nonzero(keep) < 3:
            raise MeasureError(f"{path}: record ends before {MERIT_FROM:.3g} s")
        _, rise, fall = slew_rates(t[keep], _column(wave, "v(inp)", path)[keep], _column(wave, "v(out)", path)[keep])
        figures += [("rise_vus", rise), ("fall_vus", fall), ("fom", merit(rise, fall, iq_ua))]

    elif kind == "steps":
        per_edge, overshoot, ringing = overshoots(t, _column(wave, "v(inp)", path), _column(wave, "v(out)", path))
        figures += [("overshoot_mv", overshoot * 1e3), ("ring_mv", ringing * 1e3), ("edges", len(per_edge))]
        figures += [(f"edge{number}_{direction}_overshoot_mv", value * 1e3)
                    for number, (direction, _, value, _) in enumerate(per_edge, 1)]

    elif kind == "follow":
        start = enable_time(t, _column(wave, "v(en)", path))
        keep = t >= start
        if np.count_nonzero(keep) < 3:
            raise MeasureError(f"{path}: record ends when EN rises")
        per_edge, worst = settling_times(t[keep], _column(wave, "v(inp)", path)[keep], _column(wave, "v(out)", path)[keep])
        figures.append(("settle_ns", worst * 1e9))
        figures.append(("settle_rise_ns", _worst(per_edge, "rise", max) * 1e9))
        figures.append(("settle_fall_ns", _worst(per_edge, "fall", max) * 1e9))

    elif kind == "wake":
        ven = _column(wave, "v(en)", path)
        outputs = [name for name in wave if name.startswith("v(out")]
        if not outputs:
            raise MeasureError(f"{path}: no v(out...) column")
        each = [(f"wake_{_net(name)}_us", wake_time(t, ven, wave[name]) * 1e6) for name in outputs]
        figures.append(("wake_us", max(value for _, value in each)))
        figures += each

    elif kind == "reenable":
        ven = _column(wave, "v(en)", path)
        outputs = [name for name in wave if name.startswith("v(out")]
        if not outputs:
            raise MeasureError(f"{path}: no v(out...) column")
        each = [(f"overshoot_{_net(name)}_mv", wake_overshoot(t, ven, wave[name]) * 1e3) for name in outputs]
        figures.append(("overshoot_mv", max(value for _, value in each)))
        figures += each
        settle = [wake_time(t, ven, wave[name]) for name in outputs]
        figures.append(("wake_us", max(settle) * 1e6))

    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m macslew.measure")
    parser.add_argument("kind", choices=("slew", "steps", "merit", "follow", "wake", "reenable", "zone"))
    parser.add_argument("file", nargs="?")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            print("measure: no FILE given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(directory, f"{args.kind}.txt")

    try:
        figures = _report(path, args.kind)
    except MeasureError as error:
        print(f"measure: {args.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
