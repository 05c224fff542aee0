import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from macslew import measure
from macslew.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

LOW, HIGH = 0.4, 1.4
STEP = 0.5e-9
RAMP = 1e-9


def square(t, edges, start=LOW):
    # input steps with a 1 ns ramp centred on each listed edge time
    points_t, points_v = [t[0]], [start]
    level = start
    for when in edges:
        other = HIGH if level == LOW else LOW
        points_t += [when - RAMP / 2, when + RAMP / 2]
        points_v += [level, other]
        level = other
    points_t.append(t[-1])
    points_v.append(level)
    return np.interp(t, points_t, points_v)


def ramp_output(t, edges, slopes, start=LOW, delay=20e-9):
    # output slews at a fixed rate per edge, slopes in V/us
    v = np.full_like(t, start)
    level = start
    for when, slope in zip(edges, slopes):
        target = HIGH if level == LOW else LOW
        moved = np.clip((t - when - delay) * slope * 1e6, 0, abs(target - level))
        after = t >= when
        v[after] = level + np.sign(target - level) * moved[after]
        level = target
    return v


def exp_output(t, edges, taus, start=LOW, gain=1.0):
    # output settles exponentially from the edge, one time constant per edge
    v = np.full_like(t, start * gain)
    level = start * gain
    for when, tau in zip(edges, taus):
        target = (HIGH if abs(level - LOW * gain) < 1e-12 else LOW) * gain
        after = t >= when
        v[after] = target + (level - target) * np.exp(-(t[after] - when) / tau)
        level = target
    return v


def time_axis(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def run_cli(capsys, *argv):
    code = measure.main(list(argv))
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


# reading


def test_read_ngspice_file():
    wave = measure.read_wave(CASES / "rc_follow.txt")
    assert list(wave) == ["time", "v(en)", "v(inp)", "v(out)"]
    assert wave["time"][0] == 0
    assert wave["time"][-1] == pytest.approx(2.5e-6)
    assert wave["v(inp)"][0] == pytest.approx(1.4)


@pytest.mark.parametrize("name", ["wave_nan.txt", "wave_text.txt", "wave_columns.txt",
                                  "wave_no_header.txt", "wave_header_only.txt", "wave_empty.txt"])
def test_read_garbled(name):
    with pytest.raises(MeasureError):
        measure.read_wave(CASES / name)


def test_read_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wave(tmp_path / "absent.txt")


def test_read_repeated_name(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" time v(out) v(out)\n 0 1 1\n 1 1 1\n 2 1 1\n")
    with pytest.raises(MeasureError, match="repeated"):
        measure.read_wave(path)


# edges


def test_edges_times_and_directions():
    t = time_axis(5e-6)
    vin = square(t, [1e-6, 3e-6, 4e-6])
    found = measure.edges(t, vin, 0.9)
    assert [direction for _, direction in found] == ["rise", "fall", "rise"]
    assert [when for when, _ in found] == pytest.approx([1e-6, 3e-6, 4e-6], abs=1e-12)


def test_edges_none():
    t = time_axis(1e-6)
    with pytest.raises(MeasureError, match="no input edge"):
        measure.edges(t, np.full_like(t, 0.9), 0.9)


def test_edges_bad_time():
    t = time_axis(1e-6)
    vin = square(t, [0.5e-6])
    reversed_time = t.copy()
    reversed_time[100], reversed_time[101] = reversed_time[101], reversed_time[100]
    with pytest.raises(MeasureError, match="monotonic"):
        measure.edges(reversed_time, vin, 0.9)
    with pytest.raises(MeasureError, match="short"):
        measure.edges(t[:2], vin[:2], 0.9)
    broken = vin.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.edges(t, broken, 0.9)


# slew


@pytest.mark.parametrize("rise, fall", [(10.0, 20.0), (25.0, 8.0)])
def test_slew_rise_and_fall(rise, fall):
    t = time_axis(4e-6)
    edges = [1e-6, 3e-6]
    vin = square(t, edges)
    vout = ramp_output(t, edges, [rise, fall])
    per_edge, rise_vus, fall_vus = measure.slew_rates(t, vin, vout)
    assert rise_vus == pytest.approx(rise, rel=1e-3)
    assert fall_vus == pytest.approx(fall, rel=1e-3)
    assert [direction for direction, _, _ in per_edge] == ["rise", "fall"]
    assert [when for _, when, _ in per_edge] == pytest.approx(edges, abs=1e-12)


@pytest.mark.parametrize("slopes", [(12.0, 30.0, 9.0, 30.0), (9.0, 30.0, 12.0, 30.0),
                                    (30.0, 15.0, 30.0, 11.0), (30.0, 11.0, 30.0, 15.0)])
def test_slew_worst_edge(slopes):
    t = time_axis(8e-6)
    edges = [1e-6, 3e-6, 5e-6, 7e-6]
    vin = square(t, edges)
    per_edge, rise_vus, fall_vus = measure.slew_rates(t, vin, ramp_output(t, edges, slopes))
    assert [value for _, _, value in per_edge] == pytest.approx(slopes, rel=1e-3)
    assert rise_vus == pytest.approx(min(slopes[0], slopes[2]), rel=1e-3)
    assert fall_vus == pytest.approx(min(slopes[1], slopes[3]), rel=1e-3)


def test_slew_uses_output_step():
    # an output that reaches only 0.9 of the input step keeps 20-80% on its own levels
    t = time_axis(4e-6)
    edges = [1e-6, 3e-6]
    tau = 50e-9
    vout = exp_output(t, edges, [tau, tau], gain=0.9)
    _, rise_vus, fall_vus = measure.slew_rates(t, square(t, edges), vout)
    expected = 0.6 * 0.9 / (tau * math.log(4)) * 1e-6
    assert rise_vus == pytest.approx(expected, rel=5e-3)
    assert fall_vus == pytest.approx(expected, rel=5e-3)


def test_slew_dead_or_inverted_output():
    t = time_axis(4e-6)
    edges = [1e-6, 3e-6]
    vin = square(t, edges)
    with pytest.raises(MeasureError, match="output moves"):
        measure.slew_rates(t, vin, np.full_like(t, 0.9))
    with pytest.raises(MeasureError, match="output moves"):
        measure.slew_rates(t, vin, 1.8 - vin)


def test_slew_needs_both_directions():
    t = time_axis(2e-6)
    vin = square(t, [1e-6])
    with pytest.raises(MeasureError, match="no fall"):
        measure.slew_rates(t, vin, ramp_output(t, [1e-6], [10.0]))


# settling


def settle_time(tau, step=1.0, tol=1e-3):
    return tau * math.log(step / tol)


@pytest.mark.parametrize("taus", [(40e-9, 80e-9), (80e-9, 40e-9)])
def test_settling_rise_and_fall(taus):
    t = time_axis(4e-6)
    edges = [1e-6, 3e-6]
    per_edge, worst = measure.settling_times(t, square(t, edges), exp_output(t, edges, taus))
    expected = [settle_time(tau) for tau in taus]
    assert [value for _, _, value in per_edge] == pytest.approx(expected, rel=5e-3)
    assert [direction for direction, _, _ in per_edge] == ["rise", "fall"]
    assert worst == pytest.approx(max(expected), rel=5e-3)


@pytest.mark.parametrize("taus", [(60e-9, 30e-9, 40e-9, 30e-9), (40e-9, 30e-9, 60e-9, 30e-9)])
def test_settling_worst_edge(taus):
    t = time_axis(8e-6)
    edges = [1e-6, 3e-6, 5e-6, 7e-6]
    per_edge, worst = measure.settling_times(t, square(t, edges), exp_output(t, edges, taus))
    assert [value for _, _, value in per_edge] == pytest.approx([settle_time(tau) for tau in taus], rel=5e-3)
    assert worst == pytest.approx(settle_time(60e-9), rel=5e-3)


def test_settling_tolerance():
    t = time_axis(4e-6)
    edges = [1e-6, 3e-6]
    vout = exp_output(t, edges, [50e-9, 50e-9])
    _, worst = measure.settling_times(t, square(t, edges), vout, tol=10e-3)
    assert worst == pytest.approx(settle_time(50e-9, tol=10e-3), rel=5e-3)


def test_settling_not_settled():
    # slewing at 0.45 V/us the output is still moving when the next edge comes
    t = time_axis(4e-6)
    edges = [1e-6, 3e-6]
    with pytest.raises(MeasureError, match="does not settle"):
        measure.settling_times(t, square(t, edges), ramp_output(t, edges, [0.45, 0.45]))


def test_settling_dead_output():
    t = time_axis(4e-6)
    edges = [1e-6, 3e-6]
    with pytest.raises(MeasureError, match="output moves"):
        measure.settling_times(t, square(t, edges), np.full_like(t, LOW))


def test_settling_ngspice_rc():
    wave = measure.read_wave(CASES / "rc_follow.txt")
    keep = wave["time"] >= 0.21e-6
    per_edge, worst = measure.settling_times(wave["time"][keep], wave["v(inp)"][keep], wave["v(out)"][keep])
    tau, ramp = 50e-9, 10e-9
    expected = tau * math.log(tau / ramp * (math.exp(ramp / tau) - 1) / 1e-3) - ramp / 2
    assert [direction for direction, _, _ in per_edge] == ["rise", "fall"]
    assert [value for _, _, value in per_edge] == pytest.approx([expected, expected], rel=2e-3)


# wake


def wake_output(t, enable, tau, final=0.9):
    return np.where(t > enable, final * (1 - np.exp(-(t - enable) / tau)), 0.0)


def test_wake_single():
    t = time_axis(5e-6)
    ven = np.where(t >= 1e-6, 1.8, 0.0)
    value = measure.wake_time(t, ven, wake_output(t, 1e-6, 100e-9))
    assert value == pytest.approx(100e-9 * math.log(0.9 / 10e-3), rel=5e-3)


@pytest.mark.parametrize("taus", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_wake_worst_output(taus):
    t = time_axis(5e-6)
    ven = np.where(t >= 1e-6, 1.8, 0.0)
    outputs = [wake_output(t, 1e-6, tau) for tau in taus]
    value = measure.wake_time(t, ven, outputs)
    assert value == pytest.approx(200e-9 * math.log(0.9 / 10e-3), rel=5e-3)


def test_wake_failures():
    t = time_axis(5e-6)
    ven = np.where(t >= 1e-6, 1.8, 0.0)
    with pytest.raises(MeasureError, match="EN never rises"):
        measure.wake_time(t, np.zeros_like(t), wake_output(t, 1e-6, 100e-9))
    with pytest.raises(MeasureError, match="does not settle"):
        measure.wake_time(t, ven, wake_output(t, 4.93e-6, 30e-9))
    with pytest.raises(MeasureError, match="never leaves"):
        measure.wake_time(t, ven, np.full_like(t, 0.9))


# command line


def test_cli_slew(tmp_path, capsys):
    t = time_axis(4e-6)
    edges = [1e-6, 3e-6]
    path = write_wave(tmp_path / "slew.txt", {"time": t, "v(inp)": square(t, edges),
                                              "v(out)": ramp_output(t, edges, [10.0, 20.0])})
    code, figures, _ = run_cli(capsys, "slew", str(path))
    assert code == 0
    assert set(figures) == {"rise_vus", "fall_vus", "edge1_rise_vus", "edge2_fall_vus", "overshoot_mv", "ring_mv"}
    assert figures["rise_vus"] == pytest.approx(10.0, rel=1e-3)
    assert figures["fall_vus"] == pytest.approx(20.0, rel=1e-3)
    assert figures["overshoot_mv"] == 0.0
    assert figures["ring_mv"] == 0.0


def test_cli_steps_in_millivolts(tmp_path, capsys):
    t = time_axis(4e-6)
    edges = [1e-6, 2.5e-6]
    path = write_wave(tmp_path / "steps.txt", {"time": t, "v(inp)": square(t, edges),
                                               "v(out)": bumped_output(t, edges, [0.012, 0.030])})
    code, figures, _ = run_cli(capsys, "steps", str(path))
    assert code == 0
    assert figures["overshoot_mv"] == pytest.approx(30.0, abs=1.0)
    assert figures["edge1_rise_overshoot_mv"] == pytest.approx(12.0, abs=1.0)
    assert figures["edges"] == 2


def test_cli_reenable_from_both_rails(tmp_path, capsys):
    t, ven, low = wake_record(0.9, 0.0, 0.129)
    _, _, high = wake_record(0.9, 1.8, 0.020)
    path = write_wave(tmp_path / "reenable.txt", {"time": t, "v(en)": ven, "v(out_low)": low, "v(out_high)": high})
    code, figures, _ = run_cli(capsys, "reenable", str(path))
    assert code == 0
    assert figures["overshoot_mv"] == pytest.approx(129.0, abs=2.0)
    assert figures["overshoot_out_high_mv"] == pytest.approx(20.0, abs=2.0)


def test_cli_follow_counts_edges_after_enable(capsys):
    # the input falls at 0.05 us before EN rises at 0.2 us; that edge must not count
    code, figures, _ = run_cli(capsys, "follow", str(CASES / "rc_follow.txt"))
    assert code == 0
    assert set(figures) == {"settle_ns", "settle_rise_ns", "settle_fall_ns"}
    assert figures["settle_ns"] == pytest.approx(345.47, rel=2e-3)


def test_cli_follow_worst_direction(tmp_path, capsys):
    t = time_axis(5e-6)
    edges = [2e-6, 4e-6]
    columns = {"time": t, "v(en)": np.where(t >= 0.5e-6, 1.8, 0.0), "v(inp)": square(t, edges),
               "v(out)": exp_output(t, edges, [30e-9, 70e-9])}
    code, figures, _ = run_cli(capsys, "follow", str(write_wave(tmp_path / "follow.txt", columns)))
    assert code == 0
    assert figures["settle_rise_ns"] == pytest.approx(settle_time(30e-9) * 1e9, rel=5e-3)
    assert figures["settle_fall_ns"] == pytest.approx(settle_time(70e-9) * 1e9, rel=5e-3)
    assert figures["settle_ns"] == figures["settle_fall_ns"]


def test_cli_wake_from_signoff_dir(tmp_path, capsys, monkeypatch):
    t = time_axis(5e-6)
    columns = {"time": t, "v(en)": np.where(t >= 1e-6, 1.8, 0.0),
               "v(out)": wake_output(t, 1e-6, 100e-9), "v(out_b)": wake_output(t, 1e-6, 150e-9)}
    write_wave(tmp_path / "wake.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, _ = run_cli(capsys, "wake")
    assert code == 0
    assert set(figures) == {"wake_us", "wake_out_us", "wake_out_b_us"}
    assert figures["wake_out_us"] == pytest.approx(0.1 * math.log(90), rel=5e-3)
    assert figures["wake_us"] == pytest.approx(0.15 * math.log(90), rel=5e-3)


def test_cli_missing_column(tmp_path, capsys):
    t = time_axis(4e-6)
    path = write_wave(tmp_path / "slew.txt", {"time": t, "v(inp)": square(t, [1e-6, 3e-6])})
    code, figures, err = run_cli(capsys, "slew", str(path))
    assert code != 0
    assert figures == {}
    assert "v(out)" in err


def test_cli_missing_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, err = run_cli(capsys, "follow")
    assert code != 0
    assert figures == {}
    assert "follow.txt" in err


def test_cli_no_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, figures, err = run_cli(capsys, "wake")
    assert code != 0
    assert "SIGNOFF_DIR" in err


def test_cli_garbled_process():
    result = subprocess.run([sys.executable, "-m", "macslew.measure", "slew", str(CASES / "wave_nan.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "non-finite" in result.stderr


def bumped_output(t, edges, bumps, start=LOW, delay=20e-9, slope=50.0, width=30e-9):
    # slewed steps, each with a half-sine bump past its final level of the given height
    v = ramp_output(t, edges, [slope] * len(edges), start=start, delay=delay)
    level = start
    for when, bump in zip(edges, bumps):
        target = HIGH if level == LOW else LOW
        arrive = when + delay + abs(target - level) / (slope * 1e6)
        inside = (t >= arrive) & (t <= arrive + width)
        v[inside] += np.sign(target - level) * bump * np.sin(np.pi * (t[inside] - arrive) / width)
        level = target
    return v


def test_overshoot_reads_each_edge_and_worst():
    t = time_axis(4e-6)
    edges = [1e-6, 2.5e-6]
    vin = square(t, edges)
    per_edge, worst, ringing = measure.overshoots(t, vin, bumped_output(t, edges, [0.030, 0.050]))
    assert [edge[0] for edge in per_edge] == ["rise", "fall"]
    assert per_edge[0][2] == pytest.approx(0.030, abs=1e-3)
    assert per_edge[1][2] == pytest.approx(0.050, abs=1e-3)
    assert worst == pytest.approx(0.050, abs=1e-3)
    assert ringing == 0.0


def test_overshoot_worst_in_both_orders():
    t = time_axis(4e-6)
    edges = [1e-6, 2.5e-6]
    vin = square(t, edges)
    _, first, _ = measure.overshoots(t, vin, bumped_output(t, edges, [0.080, 0.020]))
    _, second, _ = measure.overshoots(t, vin, bumped_output(t, edges, [0.020, 0.080]))
    assert first == pytest.approx(0.080, abs=1e-3)
    assert second == pytest.approx(0.080, abs=1e-3)


def test_undershoot_is_not_overshoot():
    # a dip below the final value on a rising edge lies on the near side
    t = time_axis(4e-6)
    edges = [1e-6, 2.5e-6]
    vin = square(t, edges)
    v = bumped_output(t, edges, [-0.040, 0.0])
    per_edge, worst, _ = measure.overshoots(t, vin, v)
    assert per_edge[0][2] == 0.0
    assert worst == 0.0


def test_ringing_after_the_window_start():
    t = time_axis(4e-6)
    edges = [1e-6, 2.5e-6]
    vin = square(t, edges)
    v = ramp_output(t, edges, [50.0, 50.0])
    late = (t > 1.2e-6) & (t < 1.3e-6)
    v[late] += 0.004 * np.sin(2 * np.pi * (t[late] - 1.2e-6) / 50e-9)
    per_edge, _, ringing = measure.overshoots(t, vin, v)
    assert per_edge[0][3] == pytest.approx(0.004, abs=2e-4)
    assert per_edge[1][3] == 0.0
    assert ringing == pytest.approx(0.004, abs=2e-4)


def test_overshoot_needs_a_window_past_the_ringing_time():
    t = time_axis(4e-6)
    edges = [1e-6, 2.5e-6]
    with pytest.raises(MeasureError, match="window shorter"):
        measure.overshoots(t, square(t, edges), ramp_output(t, edges, [50.0, 50.0]), ring_after=5e-6)


def wake_record(final, begin, bump, stop=4e-6, rise=1e-6):
    t = time_axis(stop)
    ven = np.where(t < rise, 0.0, 1.8)
    v = np.full_like(t, begin)
    after = t >= rise
    v[after] = final + (begin - final) * np.exp(-(t[after] - rise) / 40e-9)
    bumpwin = (t >= rise + 400e-9) & (t <= rise + 460e-9)
    v[bumpwin] += np.sign(final - begin) * bump * np.sin(np.pi * (t[bumpwin] - rise - 400e-9) / 60e-9)
    return t, ven, v


def test_wake_overshoot_from_either_rail():
    t, ven, v = wake_record(0.9, 0.0, 0.129)
    assert measure.wake_overshoot(t, ven, v) == pytest.approx(0.129, abs=2e-3)
    t, ven, v = wake_record(0.9, 1.8, 0.050)
    assert measure.wake_overshoot(t, ven, v) == pytest.approx(0.050, abs=2e-3)
    t, ven, v = wake_record(0.9, 1.8, 0.0)
    assert measure.wake_overshoot(t, ven, v) == pytest.approx(0.0, abs=1e-6)


def test_wake_overshoot_needs_a_move():
    t, ven, v = wake_record(0.9, 0.9, 0.0)
    with pytest.raises(MeasureError, match="nothing to measure"):
        measure.wake_overshoot(t, ven, v)


def test_merit_takes_the_slower_edge():
    assert measure.merit(50.0, 40.0, 300.0) == pytest.approx(1333.33, rel=1e-4)
    assert measure.merit(40.0, 50.0, 300.0) == pytest.approx(1333.33, rel=1e-4)
    assert measure.merit(14.29, 16.44, 479.0) == pytest.approx(298.3, rel=1e-3)
    with pytest.raises(MeasureError, match="not positive"):
        measure.merit(40.0, 50.0, 0.0)


def test_cli_merit_reads_the_quiescent_current(tmp_path, capsys):
    t = time_axis(6e-6)
    edges = [2e-6, 4e-6]
    path = write_wave(tmp_path / "merit.txt", {"time": t, "v(inp)": square(t, edges),
                                               "v(out)": ramp_output(t, edges, [60.0, 45.0])})
    (tmp_path / "run.log").write_text("iq_ua = 300\n")
    code, figures, _ = run_cli(capsys, "merit", str(path))
    assert code == 0
    assert figures["fall_vus"] == pytest.approx(45.0, rel=1e-3)
    assert figures["fom"] == pytest.approx(1500.0, rel=1e-3)


@pytest.mark.parametrize("log", [None, "iq = 300\n", "iq_ua = lots\n"])
def test_cli_merit_fails_without_a_quiescent_current(tmp_path, capsys, log):
    t = time_axis(6e-6)
    edges = [2e-6, 4e-6]
    path = write_wave(tmp_path / "merit.txt", {"time": t, "v(inp)": square(t, edges),
                                               "v(out)": ramp_output(t, edges, [60.0, 45.0])})
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    code, _, _ = run_cli(capsys, "merit", str(path))
    assert code == 1


# dead zone of the boost block over the common mode

def _zone_sweep(zone_rise, zone_fall, levels=(0.2, 0.21, 0.22), slope=1e-4):
    # a boost of 0.1 mS beyond its dead zone, the same at every common mode, so 1 uA
    # flows 10 mV past the dead zone and the grid points about it are both on the slope
    vinn, vinp, into_pg = [], [], []
    for level in levels:
        for error in np.arange(-0.3, 0.3001, 0.004):
            vinn.append(level)
            vinp.append(level + error)
            current = slope * max(error - zone_rise, 0) - slope * max(-error - zone_fall, 0)
            into_pg.append(-current)
    return np.array(vinn), np.array(vinp), np.array(into_pg)


def test_dead_zones_interpolate_between_grid_points():
    zones = measure.dead_zones(*_zone_sweep(0.0905, 0.1203))
    assert len(zones) == 3
    for vicm, rise, fall in zones:
        assert rise == pytest.approx(0.0905 + 0.01, abs=1e-6)
        assert fall == pytest.approx(0.1203 + 0.01, abs=1e-6)


def test_zone_figures_give_least_and_acting_range():
    vinn, vinp, into_pg = _zone_sweep(0.09, 0.12)
    wide_vinn, wide_vinp, wide_into = _zone_sweep(0.25, 0.12, levels=(0.23,))
    zones = measure.dead_zones(np.concatenate([vinn, wide_vinn]), np.concatenate([vinp, wide_vinp]),
                               np.concatenate([into_pg, wide_into]))
    figures = dict(measure.zone_figures(zones, vdd=1.8))
    assert figures["zone_rise_min_mv"] == pytest.approx(100, abs=1e-3)
    assert figures["zone_rise_max_mv"] == pytest.approx(260, abs=1e-3)
    assert figures["zone_rise_acting_to_v"] == pytest.approx(0.22)
    assert figures["zone_rise_gap_v"] == pytest.approx(0.2)
    assert figures["zone_fall_gap_v"] == pytest.approx(1.8 - 0.23)


def test_a_side_without_boost_fails():
    zones = measure.dead_zones(*_zone_sweep(0.5, 0.12))
    with pytest.raises(MeasureError):
        measure.zone_figures(zones, vdd=1.8)
