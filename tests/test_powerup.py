import math
import os
import subprocess
import sys

import numpy as np
import pytest

from vcomash import powerup, readout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "powerup")
T_START, T_RAMP, T_STOP, SUPPLY = 10e-9, 20e-9, 6e-6, 1.8
T_REF = T_START + T_RAMP
STEP = 50e-12
SCHEDULE = {"t_start": T_START, "t_ramp": T_RAMP, "t_stop": T_STOP, "supply": SUPPLY}
PERIOD = 27e-9
BAND = 5e-3                 # the +/-5 mV band, written out: a changed module constant must fail
TIME = np.arange(0.0, T_STOP + STEP / 2, STEP)


# SYNTHETIC WAVEFORMS

def exponential(final, tau, start=T_REF):
    """0 V until start, then final (1 - exp(-(t - start) / tau)): leaves the band at tau ln(final / band)."""
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-np.clip(TIME - start, 0, None) / tau)))


def exp_settle(final, tau, start=T_REF):
    return start - T_REF + tau * math.log(final / BAND)


def ring_edges(start, periods):
    """Rising edges from start with the given periods, then the final PERIOD to the end of the run."""
    edges = [start]
    for period in periods:
        edges.append(edges[-1] + period)
    while edges[-1] < T_STOP - PERIOD:
        edges.append(edges[-1] + PERIOD)
    return np.array(edges)


def square(edges, duty=0.3, edge=100e-12):
    """Rail-to-rail wave rising at each edge and falling duty of its period later, with linear edges."""
    times, values = [0.0], [0.0]
    for this, after in zip(edges[:-1], edges[1:]):
        fall = this + duty * (after - this)
        times += [this - edge / 2, this + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, SUPPLY, SUPPLY, 0.0]
    times.append(T_STOP + STEP)
    values.append(0.0)
    return np.interp(TIME, times, values)


# periods 20 % long, then 1.5 %, then 0.7 %: settled from edge 15 at 1 %, edge 10 at 2 %, edge 20 at 0.5 %
STEPS = [1.2 * PERIOD] * 10 + [1.015 * PERIOD] * 5 + [1.007 * PERIOD] * 5


def ring(start=200e-9):
    edges = ring_edges(start, STEPS)
    return square(edges), edges[15] - T_REF


def wave(**columns):
    table = {"time": TIME}
    defaults = {name: exponential(0.7, 100e-9) for name in powerup.BIAS_NODES}
    defaults.update({name: ring()[0] for name in powerup.RINGS.values()})
    defaults.update(columns)
    table.update(defaults)
    return table


# BIAS NODES

def test_exponential_settle_time():
    final, settle = powerup.node_settle(TIME, exponential(1.2, 250e-9), "v(vbb)", T_REF)
    expected = exp_settle(1.2, 250e-9)
    assert final == pytest.approx(1.2, abs=1e-6)
    # a factor of 2 in tau or in the band is hundreds of ns
    assert settle == pytest.approx(expected, abs=2e-9)


def test_falling_exponential_settle_time():
    signal = 1.8 - exponential(1.0, 300e-9)
    final, settle = powerup.node_settle(TIME, signal, "v(vbpi)", T_REF)
    assert final == pytest.approx(0.8, abs=1e-6)
    assert settle == pytest.approx(exp_settle(1.0, 300e-9), abs=2e-9)


@pytest.mark.parametrize("order", ["early_first", "late_first"])
def test_later_node_is_picked(order):
    early, late = exponential(0.7, 100e-9), exponential(1.1, 300e-9)
    first, second = (early, late) if order == "early_first" else (late, early)
    result = powerup.settle(wave(**{"v(vbp)": first, "v(vbb)": second}), SCHEDULE)
    assert result["bias_settle"] == pytest.approx(exp_settle(1.1, 300e-9), abs=2e-9)
    assert result["bias_last"] == ("v(vbb)" if order == "early_first" else "v(vbp)")


def test_drifting_node_fails():
    # 2 mV/us at the end of the run
    drifting = exponential(0.7, 100e-9) + 2e3 * np.clip(TIME - 3e-6, 0, None)
    with pytest.raises(powerup.PowerupError, match="drifting"):
        powerup.settle(wave(**{"v(vbpi)": drifting}), SCHEDULE)


def test_node_rippling_outside_the_band_at_the_end_fails():
    # 8 mV of ripple over the last 2.5 us: no drift of the mean, but never inside +/-5 mV
    ripple = np.where(TIME > T_STOP - 2.5e-6, 8e-3 * np.sin(2 * np.pi * TIME / PERIOD), 0.0)
    with pytest.raises(powerup.PowerupError, match="band"):
        powerup.settle(wave(**{"v(vcm)": exponential(0.7, 100e-9) + ripple}), SCHEDULE)


# RINGS

def test_ring_settle_time_on_rising_edges():
    signal, expected = ring()
    period, settle = powerup.ring_settle(TIME, signal, "v(bp0)", SUPPLY / 2, T_REF)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    # a falling edge is 8 ns (0.3 of a period) later, the edge before or after 27 ns away
    assert settle == pytest.approx(expected, abs=0.5e-9)


@pytest.mark.parametrize("order", ["early_first", "late_first"])
def test_later_ring_is_picked(order):
    (early, _), (late, expected) = ring(200e-9), ring(1.5e-6)
    first, second = (early, late) if order == "early_first" else (late, early)
    result = powerup.settle(wave(**{"v(bp0)": first, "v(bn0)": second}), SCHEDULE)
    assert result["ring_settle"] == pytest.approx(expected, abs=0.5e-9)
    assert result["ring_last"] == ("n" if order == "early_first" else "p")
    assert result["settle"] == pytest.approx(expected, abs=0.5e-9)


def test_stopped_ring_fails():
    signal, _ = ring()
    stopped = np.where(TIME > T_STOP - 0.3e-6, 0.0, signal)
    with pytest.raises(powerup.PowerupError, match="stopped"):
        powerup.settle(wave(**{"v(bn0)": stopped}), SCHEDULE)


def test_ring_with_too_few_edges_fails():
    slow = square(np.arange(200e-9, T_STOP, 80e-9))
    with pytest.raises(powerup.PowerupError, match="fewer than"):
        powerup.settle(wave(**{"v(bp0)": slow}), SCHEDULE)


def test_silent_ring_fails():
    with pytest.raises(powerup.PowerupError):
        powerup.settle(wave(**{"v(bp0)": np.zeros_like(TIME)}), SCHEDULE)


# FILES AND THE POST SCRIPT

COLUMNS = list(powerup.BIAS_NODES) + list(powerup.RINGS.values())


def write_run(folder, table, columns=COLUMNS, garble=None):
    names = ["time"] + list(columns)
    lines = [" ".join(names)]
    for index in range(0, len(TIME), 4):
        lines.append(" ".join(f"{table[name][index]:.9e}" for name in names))
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    (folder / "powerup_wave.txt").write_text("\n".join(lines) + "\n")
    (folder / "powerup_schedule.txt").write_text(
        "".join(f"{key} {value:g}\n" for key, value in SCHEDULE.items()))


def post(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "powerup_post.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_post_prints_the_figures(tmp_path):
    nodes = {"v(vbb)": exponential(0.8, 300e-9)}
    write_run(tmp_path, wave(**nodes))
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["bias_settle_us"] == pytest.approx(1e6 * exp_settle(0.8, 300e-9), abs=0.01)
    assert found["ring_settle_us"] == pytest.approx(1e6 * ring()[1], abs=0.01)
    assert found["settle_us"] == max(found["bias_settle_us"], found["ring_settle_us"])
    assert found["vbb_final_v"] == pytest.approx(0.8, abs=1e-4)
    assert found["f_idle_p_mhz"] == pytest.approx(1e-6 / PERIOD, rel=1e-3)


def test_post_fails_on_a_missing_column(tmp_path):
    write_run(tmp_path, wave(), columns=[name for name in COLUMNS if name != "v(vbpi)"])
    run = post(tmp_path)
    assert run.returncode != 0
    assert "v(vbpi)" in run.stderr
    assert "settle_us" not in run.stdout


def test_post_fails_on_a_garbled_line(tmp_path):
    write_run(tmp_path, wave(), garble=5000)
    run = post(tmp_path)
    assert run.returncode != 0
    assert "settle_us" not in run.stdout


def test_post_fails_without_a_schedule(tmp_path):
    write_run(tmp_path, wave())
    (tmp_path / "powerup_schedule.txt").unlink()
    run = post(tmp_path)
    assert run.returncode != 0
    assert "settle_us" not in run.stdout


def test_garbled_schedule_fails():
    with pytest.raises(powerup.PowerupError):
        powerup.read_schedule(os.path.join(CASES, "schedule_garbled.txt"))


def test_read_columns_rejects_a_short_row():
    with pytest.raises(readout.ReadoutError):
        powerup.read_wave(os.path.join(CASES, "wave_short_row.txt"), COLUMNS)
