import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from vcomash import readout  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
POST = os.path.join(ROOT, "benches", "vco_post.py")
SUPPLY = 1.8


def square(time, frequency, phase=0.0, edge=80e-12):
    """Trapezoidal clock between 0 and SUPPLY: high in the first half of each period."""
    position = np.mod(time * frequency + phase, 1.0) / frequency
    period = 1.0 / frequency
    rise = np.clip(position / edge, 0, 1)
    fall = np.clip((position - period / 2) / edge, 0, 1)
    return SUPPLY * (rise - fall)


def uneven_time(stop, step=20e-12, seed=1):
    steps = step * (0.5 + np.random.default_rng(seed).random(int(1.2 * stop / step)))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# CROSSINGS

def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert readout.crossings(time, signal, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert readout.crossings(time, signal, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError):
        readout.crossings([0, 1], [0, 1], 0.5, "both")


# FREQUENCY

@pytest.mark.parametrize("expected", [137.3e6, 201.7e6, 250.2e6])
def test_frequency_of_square_wave(expected):
    time = uneven_time(200e-9)
    signal = square(time, expected, phase=0.37)
    measured = readout.frequency(time, signal, 20e-9, 200e-9)
    assert measured == pytest.approx(expected, rel=1e-4)


def test_frequency_not_fooled_by_duty_cycle():
    # a quarter-duty clock has as many rising edges as a square one
    time = uneven_time(150e-9)
    position = np.mod(time * 180e6, 1.0)
    signal = np.where(position < 0.25, SUPPLY, 0.0)
    assert readout.frequency(time, signal, 0, 150e-9) == pytest.approx(180e6, rel=1e-3)


def test_frequency_needs_twenty_periods():
    time = uneven_time(100e-9)
    signal = square(time, 150e6)
    with pytest.raises(readout.ReadoutError):
        readout.frequency(time, signal, 0, 100e-9)
    assert readout.frequency(time, signal, 0, 100e-9, min_periods=10) == pytest.approx(150e6, rel=1e-4)


def test_frequency_needs_samples_in_window():
    with pytest.raises(readout.ReadoutError):
        readout.frequency([0, 1e-9, 2e-9], [0, 1, 0], 5e-9, 6e-9)


# FIT, NONLINEARITY, GAIN

def test_nonlinearity_of_known_cubic():
    # y = a x + b x^3 on x = -3..3: the fitted slope is a + 7 b, the largest residual 6 b
    x = np.arange(-3.0, 4.0)
    for a, b in [(1.0, 1e-3), (-2.0, 5e-3)]:
        y = a * x + b * x ** 3
        assert readout.nonlinearity_pct(x, y) == pytest.approx(100 * abs(b) / abs(a + 7 * b), rel=1e-9)


def test_nonlinearity_of_line_is_zero_and_flat_curve_fails():
    x = np.linspace(-0.03, 0.03, 7)
    assert readout.nonlinearity_pct(x, 3e9 * x + 2e6) == pytest.approx(0, abs=1e-9)
    with pytest.raises(readout.ReadoutError):
        readout.nonlinearity_pct(x, np.full(7, 2e6))


def test_nonlinearity_takes_the_worst_point_in_either_order():
    x = np.linspace(-0.03, 0.03, 7)
    line = 667e6 * x

    def by_hand(y):
        slope = np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2)
        residual = y - y.mean() - slope * (x - x.mean())
        return 100 * np.max(np.abs(residual)) / (abs(slope) * 0.06)

    big_first, big_last = line.copy(), line.copy()
    big_first[1] += 0.4e6
    big_first[5] += 0.1e6
    big_last[1] -= 0.1e6       # the same bend turned through the centre
    big_last[5] -= 0.4e6
    for bent in (big_first, big_last):
        assert readout.nonlinearity_pct(x, bent) == pytest.approx(by_hand(bent), rel=1e-9)
        assert readout.nonlinearity_pct(x[::-1], bent[::-1]) == pytest.approx(by_hand(bent), rel=1e-9)
    assert readout.nonlinearity_pct(x, big_first) == pytest.approx(readout.nonlinearity_pct(x, big_last), rel=1e-9)
    only_small = line.copy()
    only_small[5] += 0.1e6
    assert readout.nonlinearity_pct(x, big_first) > 3 * readout.nonlinearity_pct(x, only_small)


def test_gain_keeps_its_sign():
    assert readout.gain_levels_per_volt(667e6, 75e-9) == pytest.approx(500.25)
    assert readout.gain_levels_per_volt(-667e6, 75e-9) == pytest.approx(-500.25)
    slope, intercept = readout.line_fit([-1, 0, 1], [3, 1, -1])
    assert (slope, intercept) == pytest.approx((-2, 1))


def test_line_fit_needs_three_points():
    with pytest.raises(readout.ReadoutError):
        readout.line_fit([0, 1], [0, 1])


# COUNTER

def johnson(time, frequency, glitch_at=None):
    """Ideal counter waveforms: q steps 00, 01, 11, 10 on rising edges, r takes q on falling ones."""
    clock = square(time, frequency, phase=0.5)
    cycle = np.floor(time * frequency + 0.5).astype(int)
    state = np.mod(cycle, 4)
    q1 = (state >= 2).astype(float)
    q0 = ((state == 1) | (state == 2)).astype(float)
    retimed = np.mod(np.floor(time * frequency).astype(int), 4)
    r1 = (retimed >= 2).astype(float)
    r0 = ((retimed == 1) | (retimed == 2)).astype(float)
    if glitch_at is not None:
        hit = (time > glitch_at) & (time < glitch_at + 1.5 / frequency)
        q1[hit] = 1 - q1[hit]
    return [SUPPLY * wave for wave in (clock, q1, q0, r1, r0)]


def test_counter_sequence_passes():
    time = uneven_time(300e-9, step=50e-12)
    clock, q1, q0, r1, r0 = johnson(time, 50e6)
    assert readout.counter_errors(time, clock, q1, q0, r1, r0, 0, 300e-9) == 0


def test_counter_catches_lost_state_and_swapped_bits():
    time = uneven_time(300e-9, step=50e-12)
    clock, q1, q0, r1, r0 = johnson(time, 50e6, glitch_at=101e-9)
    assert readout.counter_errors(time, clock, q1, q0, r1, r0, 0, 300e-9) >= 1
    clock, q1, q0, r1, r0 = johnson(time, 50e6)
    # a counter running backwards fails every step
    assert readout.counter_errors(time, clock, q0, q1, r0, r1, 0, 300e-9) >= 10


# IDLE SWING AND TRIP POINT

def test_high_level_is_the_mean_cycle_peak():
    time = uneven_time(400e-9, step=10e-12)
    peaks = 0.45 + 0.02 * (np.floor(time * 25e6) % 2)      # cycles alternate 0.45 V and 0.47 V
    signal = peaks * 0.5 * (1 - np.cos(2 * np.pi * 25e6 * time))
    level = readout.high_level(time, signal, 20e-9, 380e-9)
    assert level == pytest.approx(0.46, abs=2e-3)
    assert readout.high_level(time, 2 * signal, 20e-9, 380e-9) == pytest.approx(2 * level, rel=1e-6)


def test_high_level_needs_cycles():
    time = uneven_time(100e-9)
    signal = 0.5 * (1 - np.cos(2 * np.pi * 25e6 * time))
    with pytest.raises(readout.ReadoutError):
        readout.high_level(time, signal, 0, 100e-9)
    with pytest.raises(readout.ReadoutError):
        readout.high_level(time, np.full(len(time), 0.5), 0, 100e-9)
    with pytest.raises(readout.ReadoutError):
        readout.high_level(time, signal, 200e-9, 300e-9)


def test_trip_point_of_ramped_buffer():
    time = np.linspace(0, 1e-6, 20001)
    driven = 0.1 + 0.8 * time / 1e-6
    rising = SUPPLY / (1 + np.exp(-(driven - 0.43) / 2e-3))
    assert readout.trip_point(time, driven, rising, SUPPLY / 2) == pytest.approx(0.43, abs=1e-4)
    # an inverting stage trips where its output falls through the level
    assert readout.trip_point(time, driven, SUPPLY - rising, SUPPLY / 2) == pytest.approx(0.43, abs=1e-4)
    # the input at the crossing, not the output's level or the time
    assert readout.trip_point(time, 2 * driven, rising, SUPPLY / 2) == pytest.approx(0.86, abs=2e-4)


def test_trip_point_fails_without_a_crossing():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(readout.ReadoutError):
        readout.trip_point(time, time, np.zeros(101), SUPPLY / 2)


def test_idle_margin_takes_the_lowest_ring_in_either_order():
    assert readout.idle_margin({"p0": 0.52, "n3": 0.47}, 0.42) == pytest.approx((0.05, "n3"))
    assert readout.idle_margin({"n3": 0.47, "p0": 0.52}, 0.42) == pytest.approx((0.05, "n3"))
    assert readout.idle_margin({"p2": 0.44, "n0": 0.50}, 0.42) == pytest.approx((0.02, "p2"))
    assert readout.idle_margin({"n0": 0.50, "p2": 0.44}, 0.42) == pytest.approx((0.02, "p2"))
    margin, _ = readout.idle_margin({"p0": 0.40}, 0.42)
    assert margin == pytest.approx(-0.02)
    with pytest.raises(readout.ReadoutError):
        readout.idle_margin({}, 0.42)


# FILES AND THE POST SCRIPT

def test_read_columns_rejects_garbled_and_missing_files():
    with pytest.raises(readout.ReadoutError):
        readout.read_columns(os.path.join(CASES, "vco_garbled", "vco_wave.txt"))
    with pytest.raises(OSError):
        readout.read_columns(os.path.join(CASES, "no_such_run", "vco_wave.txt"))


def test_read_schedule_rejects_missing_key_and_bad_number():
    with pytest.raises(readout.ReadoutError):
        readout.read_schedule(os.path.join(CASES, "vco_no_schedule_key", "vco_schedule.txt"))


def write_run(folder, slope, centre=200e6, idle=25e6, idle_high=(0.52, 0.49), trip=0.43):
    """A synthetic bench run: both rings idle, then seven Vint steps with f_p - f_n = slope Vint.
    Each ring's taps swing to its idle high level outside the window and to the supply inside it;
    a replica buffer's input ramps from 0.1 to 0.9 V and its output trips at trip."""
    t_enable, t_lead, t_step, t_settle, points = 350e-9, 40e-9, 175e-9, 20e-9, 7
    time = uneven_time(t_enable + points * t_step, step=25e-12)
    vint_points = np.linspace(-0.03, 0.03, points)
    step = np.clip(np.floor((time - t_enable) / t_step).astype(int), -1, points - 1)
    vint = np.where(step < 0, vint_points[0], vint_points[np.maximum(step, 0)])
    f_p = np.where(time < t_enable - t_lead, idle, centre + slope * vint / 2)
    f_n = np.where(time < t_enable - t_lead, idle, centre - slope * vint / 2)
    phase_p = np.concatenate([[0], np.cumsum(f_p[1:] * np.diff(time))])
    phase_n = np.concatenate([[0.3], 0.3 + np.cumsum(f_n[1:] * np.diff(time))])
    columns = {
        "time": time, "v(cp)": sine_from_phase(phase_p), "v(cn)": sine_from_phase(phase_n),
        "v(intp)": 0.6 + vint / 2, "v(intn)": 0.6 - vint / 2,
    }
    window = time >= t_enable - t_lead
    for ring, phase, high in (("p", phase_p, idle_high[0]), ("n", phase_n, idle_high[1])):
        for tap in range(5):
            columns[f"v(p{ring}{tap})"] = np.where(window, 1.0, high / SUPPLY) * sine_from_phase(phase - tap / 10)
    columns["v(trip_in)"] = 0.1 + 0.8 * time / time[-1]
    columns["v(trip_out)"] = SUPPLY / (1 + np.exp(-(columns["v(trip_in)"] - trip) / 2e-3))
    for ring, phase in (("p", phase_p), ("n", phase_n)):
        # the clock rises at phase 0.25 and falls at 0.75 of each cycle
        state = np.mod(np.floor(phase - 0.25).astype(int), 4)
        retimed = np.mod(np.floor(phase - 0.75).astype(int), 4)
        columns[f"v(q1{ring})"] = SUPPLY * (state >= 2)
        columns[f"v(q0{ring})"] = SUPPLY * ((state == 1) | (state == 2))
        columns[f"v(r1{ring})"] = SUPPLY * (retimed >= 2)
        columns[f"v(r0{ring})"] = SUPPLY * ((retimed == 1) | (retimed == 2))
    names = list(columns)
    np.savetxt(os.path.join(folder, "vco_wave.txt"), np.column_stack([columns[n] for n in names]),
               header=" ".join(names), comments=" ", fmt="%.12e")
    with open(os.path.join(folder, "vco_schedule.txt"), "w") as handle:
        handle.write(f"t_enable {t_enable}\nt_lead {t_lead}\nt_step {t_step}\nt_settle {t_settle}\npoints {points}\n"
                     f"supply {SUPPLY}\n")


def sine_from_phase(phase):
    return 0.5 * SUPPLY * (1 - np.cos(2 * np.pi * phase))


def figures(output):
    values = {}
    for line in output.splitlines():
        for item in line.split("  "):
            if " = " in item:
                name, value = item.split(" = ")
                values[name.strip()] = float(value)
    return values


@pytest.mark.parametrize("slope", [667e6, -667e6])
def test_post_script_on_synthetic_run(tmp_path, slope):
    write_run(str(tmp_path), slope)
    result = subprocess.run([sys.executable, POST], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, check=True)
    values = figures(result.stdout)
    assert values["K"] == pytest.approx(10 * 75e-9 * slope, rel=2e-3)
    assert values["nonlinearity_pct"] < 0.05
    assert values["f_centre_mhz"] == pytest.approx(200, rel=1e-3)
    assert values["f_idle_p_mhz"] == pytest.approx(25, rel=1e-3)
    assert values["counter_errors"] == 0
    assert values["idle_high_p_mv"] == pytest.approx(520, abs=1)
    assert values["idle_high_n_mv"] == pytest.approx(490, abs=1)
    assert values["buffer_trip_mv"] == pytest.approx(430, abs=1)
    assert values["idle_margin_mv"] == pytest.approx(60, abs=1.5)


@pytest.mark.parametrize("highs, margin", [((0.47, 0.50), 40), ((0.50, 0.47), 40)])
def test_post_script_margin_is_the_worse_ring(tmp_path, highs, margin):
    write_run(str(tmp_path), 667e6, idle_high=highs)
    result = subprocess.run([sys.executable, POST], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, check=True)
    assert figures(result.stdout)["idle_margin_mv"] == pytest.approx(margin, abs=1.5)


@pytest.mark.parametrize("case", ["vco_garbled", "vco_no_schedule_key", "vco_no_taps", "no_such_run"])
def test_post_script_fails_on_bad_run(case):
    result = subprocess.run([sys.executable, POST], env={**os.environ, "SIGNOFF_DIR": os.path.join(CASES, case)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nonlinearity_pct" not in result.stdout
