import json
import math

import numpy as np
import pytest

from macslew import modelbench
from macslew.measure import MeasureError
from macslew.model import Model, ModelError, load


def params(ugb_mhz=10.0, p2_mhz=40.0, a0_db=200.0, rise=1e6, fall=1e6, vos_mv=0.0):
    flat = lambda value: {"0.20": value, "1.60": value}
    return {
        "a0_db": flat(a0_db), "ugb_mhz": flat(ugb_mhz), "p2_mhz": flat(p2_mhz),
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
def two_pole_ac(level, ugb_mhz, p2_mhz, a0_db=90.0):
    # crossover of wu/w * 1/sqrt(1 + (w/p2)^2) = 1
    wu, p2 = ugb_mhz, p2_mhz
    crossover = math.sqrt((-p2 ** 2 + math.sqrt(p2 ** 4 + 4 * p2 ** 2 * wu ** 2)) / 2)
    phase = -90 - math.degrees(math.atan(crossover / p2))
    return [level, a0_db, crossover * 1e6, phase]


def test_ac_fit_returns_the_poles_it_was_made_from():
    records = [two_pole_ac(0.4, 12.0, 90.0), two_pole_ac(0.9, 30.0, 150.0)]
    fitted = modelbench.fit_ac(records)
    assert fitted["ugb_mhz"]["0.40"] == pytest.approx(12.0, rel=1e-6)
    assert fitted["p2_mhz"]["0.40"] == pytest.approx(90.0, rel=1e-6)
    assert fitted["ugb_mhz"]["0.90"] == pytest.approx(30.0, rel=1e-6)
    assert fitted["p2_mhz"]["0.90"] == pytest.approx(150.0, rel=1e-6)


def test_ac_fit_refuses_a_missing_crossover():
    with pytest.raises(modelbench.BenchError, match="0.6 V"):
        modelbench.fit_ac([[0.6, 40.0, 0.0, -100.0]])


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
