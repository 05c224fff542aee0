import json
import math

import numpy as np
import pytest

from macslew import modelbench
from macslew.measure import MeasureError
from macslew.model import Model, ModelError, load


def params(ugb_mhz=10.0, p2_mhz=40.0, a0_db=200.0, rise=1e6, fall=1e6, vos_mv=0.0,
           boost_ua=None, t_off_ns=0.0):
    flat = lambda value: {"0.20": value, "1.60": value}
    return {
        "boost_ua": boost_ua or {"-1.80": 0.0, "1.80": 0.0}, "cc_pf": 3.5,
        "t_off_ns": {"rise": t_off_ns, "fall": t_off_ns},
        "a0_db": flat(a0_db), "ugb_mhz": flat(ugb_mhz), "p2_mhz": flat(p2_mhz), "zero_mhz": flat(1e9),
        "vn_on": 0.5, "vp_off": 1.3,
        "slew_vus": {"rise": {"both": rise, "n": rise / 2, "p": rise / 2},
                     "fall": {"both": fall, "n": fall / 2, "p": fall / 2}},
        "vos_mv": vos_mv, "t_bias_ns": 0.0, "iq_ua": flat(480.0), "ipd_ua": 0.07,
        "noise_nv": 16.0, "cl_pf": 10.0, "q_wake_pc": 0.0,
    }


def small_step(model, stop=400e-9):
    t = np.linspace(0, stop, 4001)
    vin = np.where(t > 0, 0.91, 0.90)
    vin[0] = 0.90
    vout, _ = model.run(t, vin, dt=0.01e-9)
    return t, vout


def test_two_pole_step_is_critically_damped():
    # p2 = 4 wu gives a double closed-loop pole at wn = 2 wu, so the step
    # response is 1 - (1 + wn t) exp(-wn t)
    model = Model(params(ugb_mhz=10.0, p2_mhz=40.0))
    t, vout = small_step(model)
    wn = 2 * 2 * math.pi * 10e6
    for when in (1 / wn, 3 / wn, 6 / wn):
        expected = 0.90 + 0.01 * (1 - (1 + wn * when) * math.exp(-wn * when))
        assert float(np.interp(when, t, vout)) == pytest.approx(expected, abs=2e-5)


def test_one_over_e_point_moves_with_bandwidth():
    slow = small_step(Model(params(ugb_mhz=5.0, p2_mhz=20.0)))
    fast = small_step(Model(params(ugb_mhz=10.0, p2_mhz=40.0)))
    level = 0.90 + 0.01 * (1 - 2 / math.e)
    t_slow = float(np.interp(level, slow[1], slow[0]))
    t_fast = float(np.interp(level, fast[1], fast[0]))
    assert t_slow == pytest.approx(2 * t_fast, rel=0.01)


def test_finite_gain_and_offset_set_the_final_error():
    model = Model(params(a0_db=40.0, vos_mv=2.0))
    t, vout = small_step(model, stop=2e-6)
    assert vout[-1] == pytest.approx(100 / 101 * (0.91 - 2e-3), abs=1e-5)


def test_slew_limits_each_edge_with_its_own_rate():
    model = Model(params(ugb_mhz=20.0, p2_mhz=200.0, rise=20.0, fall=10.0))
    t = np.linspace(0, 1e-6, 2001)
    vin = np.where((t > 100e-9) & (t < 500e-9), 1.2, 0.6)
    vout, supply = model.run(t, vin, dt=0.02e-9)
    rising = np.gradient(vout, t)[(vout > 0.7) & (vout < 1.1) & (t < 500e-9)]
    falling = np.gradient(vout, t)[(vout > 0.7) & (vout < 1.1) & (t > 500e-9)]
    assert float(np.median(rising)) == pytest.approx(20e6, rel=0.02)
    assert float(np.median(falling)) == pytest.approx(-10e6, rel=0.02)
    assert float(np.max(supply)) == pytest.approx(480e-6 + 10e-12 * 20e6, rel=0.02)


def test_conducting_pairs_follow_the_higher_and_lower_input():
    model = Model(params())
    assert model.conducting(0.9, 0.9) == "both"
    assert model.conducting(1.5, 1.4) == "n"
    assert model.conducting(0.3, 0.4) == "p"
    assert model.conducting(1.5, 0.4) == "both"


def test_asleep_the_output_holds_and_waits_for_the_bias():
    values = params()
    values["t_bias_ns"] = 50.0
    model = Model(values)
    t = np.linspace(0, 400e-9, 4001)
    en = (t >= 100e-9).astype(float)
    vout, supply = model.run(t, np.full_like(t, 0.9), en, vout0=0.2, dt=0.05e-9)
    assert float(np.interp(140e-9, t, vout)) == pytest.approx(0.2)
    assert float(np.interp(50e-9, t, supply)) == pytest.approx(0.07e-6)
    assert vout[-1] == pytest.approx(0.9, abs=1e-4)


def test_missing_parameter_fails():
    values = params()
    del values["vn_on"]
    with pytest.raises(ModelError, match="vn_on"):
        Model(values)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text("{\"params\": ")
    with pytest.raises(ModelError, match="not JSON"):
        load(path)
    with pytest.raises(ModelError, match="cannot read"):
        load(tmp_path / "missing.json")


# fit
def pole_zero_ac(level, ugb_mhz, p2_mhz, zero_mhz, a0_db=90.0):
    # crossover of wu/w * sqrt(1 + (w/z)^2)/sqrt(1 + (w/p2)^2) = 1, by bisection
    magnitude = lambda w: ugb_mhz / w * math.sqrt(1 + (w / zero_mhz) ** 2) / math.sqrt(1 + (w / p2_mhz) ** 2)
    low, high = ugb_mhz / 100, ugb_mhz * 100
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    return [level, a0_db, crossover * 1e6, modelbench.loop_phase(crossover, zero_mhz, p2_mhz)]


def test_loop_phase_of_a_known_pole_and_zero():
    assert modelbench.loop_phase(10.0, 10.0, 1e9) == pytest.approx(-45.0)
    assert modelbench.loop_phase(10.0, 1e9, 10.0) == pytest.approx(-135.0)


def test_ac_fit_returns_the_poles_it_was_made_from():
    records = [pole_zero_ac(0.4, 6.0, 60.0, 15.0), pole_zero_ac(0.9, 15.0, 40.0, 15.0)]
    fitted = modelbench.fit_ac(records, 15.0)
    assert fitted["ugb_mhz"]["0.40"] == pytest.approx(6.0, rel=1e-6)
    assert fitted["p2_mhz"]["0.40"] == pytest.approx(60.0, rel=1e-6)
    assert fitted["ugb_mhz"]["0.90"] == pytest.approx(15.0, rel=1e-6)
    assert fitted["p2_mhz"]["0.90"] == pytest.approx(40.0, rel=1e-6)
    assert fitted["zero_mhz"] == {"0.40": 15.0, "0.90": 15.0}


def test_ac_fit_refuses_a_missing_crossover():
    with pytest.raises(modelbench.BenchError, match="0.6 V"):
        modelbench.fit_ac([[0.6, 40.0, 0.0, -100.0]], 15.0)


def test_ac_fit_refuses_a_phase_no_pole_gives():
    with pytest.raises(modelbench.BenchError, match="no output pole"):
        modelbench.fit_ac([[0.6, 40.0, 10e6, -170.0]], 10.0)


def test_comp_fit_gives_the_nulling_zero():
    cc, zero = modelbench.fit_comp("cc 3.6 3.6 3.0 3.0\n")
    assert cc == pytest.approx(3.6)
    assert zero == pytest.approx(1 / (2 * math.pi * 3e3 * 3.6e-12) / 1e6)
    with pytest.raises(modelbench.BenchError, match="comp.sp"):
        modelbench.fit_comp("cc 3.6 -3.6 3.0 3.0\n")
    with pytest.raises(modelbench.BenchError, match="no 'cc' line"):
        modelbench.fit_comp("nothing\n")


def test_nulling_zero_slows_the_settling_tail():
    # a doublet: the loop's zero well inside the band leaves a slow tail
    plain = Model(params(ugb_mhz=6.0, p2_mhz=1e4))
    values = params(ugb_mhz=6.0, p2_mhz=1e4)
    values["zero_mhz"] = {"0.20": 15.0, "1.60": 15.0}
    with_zero = Model(values)
    t, v_plain = small_step(plain, stop=300e-9)
    _, v_zero = small_step(with_zero, stop=300e-9)
    late = np.searchsorted(t, 100e-9)
    assert abs(v_zero[late] - 0.91) > 1.5 * abs(v_plain[late] - 0.91)


def test_pair_thresholds_sit_halfway_up_each_side():
    ugb = {"0.20": 10.0, "0.40": 10.0, "0.60": 30.0, "0.80": 30.0, "1.00": 30.0, "1.20": 30.0, "1.40": 10.0}
    vn_on, vp_off = modelbench.fit_pairs(ugb)
    assert vn_on == pytest.approx(0.5)
    assert vp_off == pytest.approx(1.3)


def ramp(t, start, level0, level1, rate_of):
    v = np.full_like(t, level0)
    now, level = start, level0
    sign = 1 if level1 > level0 else -1
    for k in range(1, t.size):
        if t[k] > start:
            level += sign * rate_of(level) * (t[k] - t[k - 1])
            level = min(level, level1) if sign > 0 else max(level, level1)
        v[k] = level
    return v


def test_slew_fit_reads_each_zone_of_each_edge():
    t = np.arange(0, 3e-6, 0.2e-9)
    vin = np.where((t > 1e-6) & (t <= 2e-6), 1.6, 0.2)
    rise = ramp(t[t <= 2e-6], 1e-6, 0.2, 1.6, lambda v: 24e6 if v < 1.2 else 12e6)
    fall = ramp(t[t > 2e-6], 2e-6, 1.6, 0.2, lambda v: 16e6 if v > 0.6 else 14e6)
    vout = np.concatenate([rise, fall])
    rates, derived = modelbench.fit_slew(t, vin, vout, vn_on=0.6, vp_off=1.2)
    assert rates["rise"]["both"] == pytest.approx(24, rel=0.02)
    assert rates["rise"]["n"] == pytest.approx(12, rel=0.02)
    assert rates["fall"]["both"] == pytest.approx(16, rel=0.02)
    assert rates["fall"]["p"] == pytest.approx(14, rel=0.02)
    assert rates["rise"]["p"] == pytest.approx(14, rel=0.02)
    assert rates["fall"]["n"] == pytest.approx(12, rel=0.02)
    assert sorted(derived) == ["fall n", "rise p"]


def test_slew_fit_splits_the_rate_when_no_pair_is_seen_alone():
    t = np.arange(0, 3e-6, 0.2e-9)
    vin = np.where((t > 1e-6) & (t <= 2e-6), 1.6, 0.2)
    rise = ramp(t[t <= 2e-6], 1e-6, 0.2, 1.6, lambda v: 24e6)
    fall = ramp(t[t > 2e-6], 2e-6, 1.6, 0.2, lambda v: 16e6)
    rates, derived = modelbench.fit_slew(t, vin, np.concatenate([rise, fall]), vn_on=0.1, vp_off=1.7)
    assert rates["fall"]["both"] == pytest.approx(16, rel=0.02)
    assert rates["rise"]["n"] == pytest.approx(12, rel=0.02)
    assert rates["fall"]["p"] == pytest.approx(12, rel=0.02)
    assert len(derived) == 4


def test_wake_fit_recovers_the_bias_delay():
    values = params(ugb_mhz=20.0, p2_mhz=100.0, rise=20.0, fall=15.0)
    values["t_bias_ns"] = 80.0
    t = np.arange(0, 2e-6, 1e-9)
    ven = np.where(t > 0.5e-6, 1.8, 0.0)
    enable = (ven > 0.9).astype(float)
    low, _ = Model(values).run(t, np.full_like(t, 0.9), enable, vout0=0.0)
    high, _ = Model(values).run(t, np.full_like(t, 0.9), enable, vout0=1.8)
    delay, wake = modelbench.fit_wake(values, t, ven, [low, high])
    assert delay == pytest.approx(80e-9, abs=2e-9)
    assert wake > delay


def test_wake_charge_is_drawn_during_the_bias_delay():
    values = params()
    values["t_bias_ns"] = 100.0
    values["q_wake_pc"] = 50.0
    t = np.linspace(0, 1e-6, 10001)
    en = (t >= 200e-9).astype(float)
    _, supply = Model(values).run(t, np.full_like(t, 0.9), en, vout0=0.9, dt=0.05e-9)
    inside = (t >= 200e-9) & (t < 300e-9)
    assert float(np.trapezoid(supply[inside], t[inside])) == pytest.approx(50e-12 + 0.07e-6 * 100e-9, rel=0.02)
    assert float(supply[-1]) == pytest.approx(480e-6)


def test_wake_charge_fit_removes_quiescent_and_load_charge():
    t = np.linspace(0, 2e-6, 2001)
    ven = np.where(t > 0.5e-6, 1.8, 0.0)
    low = np.where(t > 0.6e-6, 0.9, 0.0)
    high = np.where(t > 0.6e-6, 0.9, 1.8)
    # two amplifiers at 400 uA after EN, 9 pC into the low one's load and 30 pC more each
    supply = np.where(t > 0.5e-6, 800e-6, 0.0) + np.where((t > 0.6e-6) & (t <= 0.7e-6), (9e-12 + 60e-12) / 100e-9, 0.0)
    charge = modelbench.fit_wake_charge(t, ven, supply, [low, high], 400e-6, 10e-12)
    assert charge == pytest.approx(30e-12, rel=0.02)


def test_garbled_simulation_line_fails():
    with pytest.raises(modelbench.BenchError, match="cannot read"):
        modelbench._records("ac 0.9 97.6 2.9e7 nan?\n", "ac", 4, "ac.sp")
    with pytest.raises(modelbench.BenchError, match="no 'noise' line"):
        modelbench._records("ngspice done\n", "noise", 1, "noise.sp")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        modelbench.measure.read_wave(tmp_path / "step.txt")


def test_bench_outside_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_collect_without_runs_fails(tmp_path, capsys):
    assert modelbench.main(["--collect", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no model.json" in capsys.readouterr().err
    (tmp_path / "spec/model/tt").mkdir(parents=True)
    (tmp_path / "spec/model/tt/model.json").write_text(json.dumps({"settle": {"model_ns": {}, "transistor_ns": {}, "error_pct": 1.0}}))
    assert modelbench.main(["--collect", str(tmp_path), "--corners", "tt,ss_cold", "--out", str(tmp_path / "out")]) == 1
    assert "ss_cold" in capsys.readouterr().err


def test_settle_comparison_of_a_model_with_itself_is_zero(tmp_path):
    model = Model(params(ugb_mhz=20.0, p2_mhz=100.0, rise=20.0, fall=15.0))
    t = np.arange(0, 3e-6, 1e-9)
    vin = np.where((t > 1e-6) & (t < 2e-6), 1.4, 0.4)
    ven = np.where(t > 0.2e-6, 1.8, 0.0)
    vout, _ = model.run(t, vin, (ven > 0.9).astype(float), vout0=0.4)
    wave = {"time": t, "v(inp)": vin, "v(out)": vout, "v(en)": ven}
    transistor, predicted, errors = modelbench.compare(model, wave)
    assert errors["rise"] == pytest.approx(0, abs=0.5)
    assert errors["fall"] == pytest.approx(0, abs=0.5)
    assert transistor["rise"] < transistor["fall"]


def dead_zone_table(zone=0.1, full=0.5, peak=140.0):
    # zero inside the zone, linear to the peak at full, flat beyond
    points = {}
    for error in np.round(np.arange(-1.0, 1.0001, 0.01), 3):
        size = min(max(abs(error) - zone, 0.0) / (full - zone), 1.0)
        points[f"{error:.3f}"] = float(np.sign(error) * peak * size)
    return points


def test_boost_adds_its_rate_to_the_tail_rate():
    # 140 uA over 3.5 pF is 40 V/us on top of the 10 V/us tail
    model = Model(params(ugb_mhz=20.0, p2_mhz=200.0, rise=10.0, fall=10.0, boost_ua=dead_zone_table()))
    t = np.linspace(0, 1e-6, 2001)
    vin = np.where(t > 100e-9, 1.4, 0.4)
    vout, _ = model.run(t, vin, dt=0.02e-9)
    far = (vout > 0.45) & (vout < 0.85)
    assert float(np.median(np.gradient(vout, t)[far])) == pytest.approx(50e6, rel=0.03)


def test_steps_inside_the_dead_zone_see_no_boost():
    plain = Model(params())
    boosted = Model(params(boost_ua=dead_zone_table(zone=0.1)))
    _, v_plain = small_step(plain)
    _, v_boosted = small_step(boosted)
    assert np.max(np.abs(v_plain - v_boosted)) < 1e-9


def test_each_direction_keeps_its_own_delay():
    # a late rising boost overshoots a rising step; the falling delay plays no part
    t = np.linspace(0, 1.5e-6, 3001)
    vin = np.where(t > 100e-9, 1.4, 0.4)
    peaks = []
    for rise, fall in ((0.0, 10.0), (10.0, 0.0)):
        values = params(ugb_mhz=15.0, p2_mhz=60.0, rise=10.0, fall=10.0, boost_ua=dead_zone_table(zone=0.1))
        values["t_off_ns"] = {"rise": rise, "fall": fall}
        vout, _ = Model(values).run(t, vin, dt=0.02e-9)
        peaks.append(float(np.max(vout)) - 1.4)
    assert peaks[0] < 0.005
    assert peaks[1] > 0.02


def test_boost_lag_carries_the_output_past_its_target():
    t = np.linspace(0, 1.5e-6, 3001)
    vin = np.where(t > 100e-9, 1.4, 0.4)
    peaks = []
    for t_off_ns in (0.0, 10.0):
        model = Model(params(ugb_mhz=15.0, p2_mhz=60.0, rise=10.0, fall=10.0,
                             boost_ua=dead_zone_table(zone=0.1), t_off_ns=t_off_ns))
        vout, _ = model.run(t, vin, dt=0.02e-9)
        peaks.append(float(np.max(vout)) - 1.4)
    assert peaks[0] < 0.005
    assert peaks[1] > peaks[0] + 0.02


def test_a_negative_boost_lag_is_refused():
    with pytest.raises(ModelError, match="t_off"):
        Model(params(t_off_ns=-1.0))
    values = params()
    values["t_off_ns"] = 2.0
    with pytest.raises(ModelError, match="t_off"):
        Model(values)


def test_fit_boost_averages_the_gates_and_checks_the_sign():
    table = modelbench.fit_boost([(-0.5, -100.0, -120.0), (0.0, 0.0, 0.01), (0.5, 130.0, 150.0)])
    assert table == {"-0.500": -110.0, "0.000": 0.005, "0.500": 140.0}
    with pytest.raises(modelbench.BenchError, match="not a sink"):
        modelbench.fit_boost([(-0.5, 100.0, 100.0), (0.0, 0.0, 0.0), (0.5, -100.0, -100.0)])
    with pytest.raises(modelbench.BenchError, match="points"):
        modelbench.fit_boost([(0.5, 100.0, 100.0)])


def test_charge_after_zero_counts_only_past_the_crossing():
    t = np.linspace(0, 200e-9, 4001)
    error = modelbench.ramp_error(t, "rise")
    current = np.where((t > 65e-9) & (t < 80e-9), 100e-6, 0.0)
    # the rising ramp crosses zero at 70 ns, so 10 ns of 100 uA count
    assert modelbench.charge_after_zero(t, current, error) == pytest.approx(1e-12, rel=0.01)
    error = modelbench.ramp_error(t, "fall")
    assert modelbench.charge_after_zero(t, -current, error) == pytest.approx(1e-12, rel=0.01)
    assert modelbench.charge_after_zero(t, current, error) == 0.0


@pytest.mark.parametrize("lags", [(8e-9, 4e-9), (4e-9, 8e-9)])
def test_fit_t_off_recovers_each_direction(lags):
    table = dead_zone_table(zone=0.1)
    errors = np.array(sorted(float(key) for key in table))
    boost = np.array([table[key] for key in sorted(table, key=float)]) * 1e-6
    t = np.linspace(0, 200e-9, 8001)
    currents = {}
    for edge, lag in zip(("rise", "fall"), lags):
        target = np.interp(modelbench.ramp_error(t, edge), errors, boost)
        currents[edge] = modelbench._delayed(t, target, lag)
    t_off, charge = modelbench.fit_t_off(table, t, currents)
    assert t_off["rise"] == pytest.approx(lags[0], rel=0.02)
    assert t_off["fall"] == pytest.approx(lags[1], rel=0.02)
    assert set(charge) == {"rise", "fall"}


def test_fit_t_off_refuses_a_charge_no_lag_explains():
    table = dead_zone_table(zone=0.1)
    t = np.linspace(0, 200e-9, 4001)
    stuck = np.full_like(t, 140e-6)
    with pytest.raises(modelbench.BenchError, match="delay"):
        modelbench.fit_t_off(table, t, {"rise": stuck, "fall": -stuck})
