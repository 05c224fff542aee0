"""Behavioural model of Macslew as a unity-gain buffer.

The first stage is an integrator with a leak, whose rate is clipped at the
slew rate of the pairs that conduct, with the slew boost's rate added on top;
the output stage is one more pole:

    e        = vin - vout - vos
    dy/dt    = clip(wu*e - (wu/a0)*y, -sr_fall, +sr_rise) + b(t)
    b(t)     = max(ib(e(t - t_rise)), 0)/cc + min(ib(e(t - t_fall)), 0)/cc
    u        = y + (dy/dt)/wz
    dvout/dt = p2*(u - vout)

ib(e) is the boost current into each output gate, zero inside the dead zone
and rising softly beyond it, and cc the Miller capacitance of one gate path,
so a large step slews at (itail + ib)/cc. Each direction of the boost answers
the error late, by its own turn-off delay, which carries it past the point
where the error falls back into the dead zone and is what makes the output
overshoot.

wz is the nulling zero of the Miller paths, whose doublet with the closed
loop's pole near it gives the slow tail of the settling. wu, a0, p2 and wz
follow the input common mode (which pairs conduct), and so do
the slew rates. The NMOS pair's tail follows the higher input, so it conducts
while max(vin, vout) > vn_on; the PMOS pair's tail follows the lower input, so
it conducts while min(vin, vout) < vp_off. After EN rises nothing moves until
the bias lines are up (t_bias), and the amplifier then slews and settles from
where the output was left. Asleep the output holds its last value.

Supply current is iq awake, which follows the input common mode, plus the
load's charging current on rising edges (cl*dvout/dt, drawn from VDD), and
ipd asleep. Waking draws a charge q_wake beyond that, spread over the bias
delay. Input noise is a white density
referred to the input, so the output noise is density*sqrt(pi/2*f_cl) for the
closed-loop bandwidth f_cl.
"""

import json
import math

import numpy as np

SETS = ("both", "n", "p")
TABLE_STEP = 1e-3
EDGES = ("rise", "fall")


class ModelError(Exception):
    pass


def _grid(params, name):
    try:
        table = params[name]
        vicm = np.array(sorted(float(key) for key in table))
        values = np.array([float(table[key]) for key in sorted(table, key=float)])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"parameter {name}: {error}") from None
    if vicm.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError(f"parameter {name}: needs two or more finite points")
    return vicm, values


def _number(params, *keys):
    value = params
    try:
        for key in keys:
            value = value[key]
        value = float(value)
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"parameter {'.'.join(keys)} is missing or not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"parameter {'.'.join(keys)} is not finite")
    return value


class Model:
    def __init__(self, params):
        self.params = params
        self.vicm, self.wu = _grid(params, "ugb_mhz")
        self.wu = 2 * math.pi * 1e6 * self.wu
        vicm, a0_db = _grid(params, "a0_db")
        self.a0 = 10 ** (np.interp(self.vicm, vicm, a0_db) / 20)
        vicm, p2 = _grid(params, "p2_mhz")
        self.p2 = 2 * math.pi * 1e6 * np.interp(self.vicm, vicm, p2)
        vicm, zero = _grid(params, "zero_mhz")
        self.zero = 2 * math.pi * 1e6 * np.interp(self.vicm, vicm, zero)
        if np.any(self.zero <= 0):
            raise ModelError("zero_mhz must be positive")
        self.vn_on = _number(params, "vn_on")
        self.vp_off = _number(params, "vp_off")
        self.slew = {edge: {group: _number(params, "slew_vus", edge, group) * 1e6 for group in SETS} for edge in EDGES}
        self.vos = _number(params, "vos_mv") * 1e-3
        self.t_bias = _number(params, "t_bias_ns") * 1e-9
        vicm, iq = _grid(params, "iq_ua")
        self.iq = 1e-6 * np.interp(self.vicm, vicm, iq)
        self.q_wake = _number(params, "q_wake_pc") * 1e-12
        self.ipd = _number(params, "ipd_ua") * 1e-6
        self.noise = _number(params, "noise_nv") * 1e-9
        self.cl = _number(params, "cl_pf") * 1e-12
        errors, boost = _grid(params, "boost_ua")
        self.boost_error = errors
        self.boost_rate = boost * 1e-6 / (_number(params, "cc_pf") * 1e-12)
        self.t_off = {edge: _number(params, "t_off_ns", edge) * 1e-9 for edge in EDGES}
        if min(self.t_off.values()) < 0:
            raise ModelError("t_off_ns must not be negative")
        if min(self.slew["rise"].values()) <= 0 or min(self.slew["fall"].values()) <= 0:
            raise ModelError("every slew rate must be positive")

    def conducting(self, vin, vout):
        n_on = max(vin, vout) > self.vn_on
        p_on = min(vin, vout) < self.vp_off
        if n_on and p_on:
            return "both"
        return "n" if n_on else "p"

    def boost(self, error):
        return float(np.interp(error, self.boost_error, self.boost_rate))

    def _boost_table(self):
        errors = np.arange(self.boost_error[0], self.boost_error[-1] + TABLE_STEP, TABLE_STEP)
        return float(errors[0]), len(errors) - 1, np.interp(errors, self.boost_error, self.boost_rate).tolist()

    def small_signal(self, vicm):
        return (float(np.interp(vicm, self.vicm, self.wu)),
                float(np.interp(vicm, self.vicm, self.a0)),
                float(np.interp(vicm, self.vicm, self.p2)))

    def _tables(self):
        # the run looks the small-signal figures up on a 1 mV grid, for speed
        levels = np.arange(self.vicm[0], self.vicm[-1] + TABLE_STEP, TABLE_STEP)
        return (float(levels[0]), len(levels) - 1,
                np.interp(levels, self.vicm, self.wu).tolist(),
                np.interp(levels, self.vicm, self.a0).tolist(),
                np.interp(levels, self.vicm, self.p2).tolist(),
                np.interp(levels, self.vicm, self.zero).tolist(),
                np.interp(levels, self.vicm, self.iq).tolist())

    def run(self, t, vin, en=None, vout0=None, dt=0.05e-9):
        """Output and supply current on the time points t for input vin and enable en (0 or 1)."""
        t = np.asarray(t, dtype=float)
        vin = np.asarray(vin, dtype=float)
        if t.ndim != 1 or t.size < 2 or vin.shape != t.shape or np.any(np.diff(t) <= 0):
            raise ModelError("t must rise and vin must match it")
        en = np.ones_like(t) if en is None else np.asarray(en, dtype=float)
        if en.shape != t.shape:
            raise ModelError("en must match t")

        steps = int(math.ceil((t[-1] - t[0]) / dt))
        grid = t[0] + dt * np.arange(steps + 1)
        drive = np.interp(grid, t, vin)
        awake = np.interp(grid, t, en) > 0.5

        first, last, wu_table, a0_table, p2_table, zero_table, iq_table = self._tables()
        bias_time = max(self.t_bias, dt)
        waking = self.ipd + self.q_wake / bias_time
        out = np.empty_like(grid)
        supply = np.empty_like(grid)
        vout = float(drive[0] if vout0 is None else vout0)
        y = vout
        late_rise = int(round(self.t_off["rise"] / dt))
        late_fall = int(round(self.t_off["fall"] / dt))
        depth = max(late_rise, late_fall) + 1
        history = [0.0] * depth
        boost_first, boost_last, boost_table = self._boost_table()
        woken_at = grid[0] - 1.0 if awake[0] else None
        for k, now in enumerate(grid):
            if not awake[k]:
                woken_at = None
                y = vout
                history = [0.0] * depth
                out[k], supply[k] = vout, self.ipd
                continue
            if woken_at is None:
                woken_at = now
            if now - woken_at < bias_time:
                y = vout
                history = [0.0] * depth
                out[k], supply[k] = vout, waking
                continue

            index = min(max(int(round(((drive[k] + vout) / 2 - first) / TABLE_STEP)), 0), last)
            wu, a0, p2, zero = wu_table[index], a0_table[index], p2_table[index], zero_table[index]
            group = self.conducting(drive[k], vout)
            error = drive[k] - vout - self.vos
            rate = wu * error - wu / a0 * y
            rate = min(max(rate, -self.slew["fall"][group]), self.slew["rise"][group])
            history.append(error)
            history.pop(0)
            rising = boost_table[min(max(int(round((history[-1 - late_rise] - boost_first) / TABLE_STEP)), 0), boost_last)]
            falling = boost_table[min(max(int(round((history[-1 - late_fall] - boost_first) / TABLE_STEP)), 0), boost_last)]
            total = rate + max(rising, 0.0) + min(falling, 0.0)
            y += total * dt
            step = (y + total / zero - vout) * (1 - math.exp(-p2 * dt))
            vout += step
            out[k] = vout
            supply[k] = iq_table[index] + self.cl * max(step / dt, 0.0)

        return np.interp(t, grid, out), np.interp(t, grid, supply)

    def output_noise_uv(self):
        wu, a0, p2 = self.small_signal(0.9)
        f_cl = wu / (2 * math.pi)
        return self.noise * math.sqrt(math.pi / 2 * f_cl) * 1e6


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg})") from None
    if "params" not in data:
        raise ModelError(f"{path}: no params")
    return Model(data["params"])
