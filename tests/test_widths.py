import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from vcomash import chain, widths  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "widths")
SUPPLY = 1.8
EDGE = 40e-12


# SYNTHETIC RINGS
# Each state's duration is given; tap k is built from the crossings that the ring's order puts on
# it, as a trapezoid through the samplers' threshold at those instants.

def ring_crossings(durations, start, stop, first_level=0):
    """Crossing times and the state each begins, from START to STOP, the durations repeating."""
    times, levels, t, level = [], [], start, first_level
    while t < stop:
        times.append(t)
        levels.append(level)
        t += durations[level]
        level = (level + 1) % widths.LEVELS
    return np.array(times), np.array(levels)


def tap_waves(time, times, levels):
    """Five taps, 0 to SUPPLY, each crossing THRESHOLD at its crossings of the ring's order."""
    taps = []
    for tap in range(widths.TAPS):
        corners_t, corners_v = [time[0]], []
        rising_level = chain.crossing_level(tap, "rise")
        high = None
        for t, level in zip(times, levels):
            if level % widths.TAPS != tap:
                continue
            rise = level == rising_level
            if high is None:
                high = not rise
                corners_v.append(SUPPLY if high else 0.0)
            # the edge passes THRESHOLD (1/3 of SUPPLY) at t
            low_end, high_end = t - EDGE / 3, t + 2 * EDGE / 3
            if not rise:
                low_end, high_end = t - 2 * EDGE / 3, t + EDGE / 3
            corners_t += [low_end, high_end]
            corners_v += ([0.0, SUPPLY] if rise else [SUPPLY, 0.0])
        corners_t.append(time[-1])
        corners_v.append(corners_v[-1])
        taps.append(np.interp(time, corners_t, corners_v))
    return taps


def ring_table(durations_p, durations_n, stop=725e-9, step=10e-12):
    time = np.linspace(0.0, stop, int(round(stop / step)) + 1)
    wave = {"time": time}
    for ring, durations, first in (("p", durations_p, 3), ("n", durations_n, 7)):
        times, levels = ring_crossings(durations, 1.3e-9, stop, first)
        for tap, signal in enumerate(tap_waves(time, times, levels)):
            wave[f"v(b{ring}{tap})"] = signal
    return wave


SPANS = [(405e-9, 525e-9), (605e-9, 725e-9)]
EVEN = [3e-9] * 10
ALTERNATING = [1.8e-9, 4.2e-9] * 5        # widths 0.6 and 1.4


# SPANS

def test_idle_spans_known_answer():
    spans = widths.idle_spans(200e-9, 125e-9, 4, start=25e-9)
    assert np.ravel(spans) == pytest.approx([425e-9, 525e-9, 625e-9, 725e-9, 825e-9, 925e-9])


@pytest.mark.parametrize("start, stop", [(30e-9, 20e-9), (0.0, 130e-9), (-1e-9, 10e-9)])
def test_idle_spans_reject_a_part_outside_the_idle(start, stop):
    with pytest.raises(widths.WidthsError):
        widths.idle_spans(200e-9, 125e-9, 4, start=start, stop=stop)


def test_idle_spans_need_a_window():
    with pytest.raises(widths.WidthsError):
        widths.idle_spans(200e-9, 125e-9, 1)


# WIDTHS

def test_even_ring_has_even_widths():
    result = widths.ring_widths(ring_table(EVEN, EVEN), SPANS)
    for ring in "pn":
        assert result["widths"][ring] == pytest.approx(np.ones(10), abs=2e-3)
    assert result["worst_pct"] < 0.2


def test_alternating_ring_known_answer():
    # a state that a rising tap 0 begins is short: the 0.6/1.4 pattern of the starved ring
    result = widths.ring_widths(ring_table(ALTERNATING, EVEN), SPANS)
    assert result["widths"]["p"] == pytest.approx([0.6, 1.4] * 5, abs=2e-3)
    assert result["widths"]["n"] == pytest.approx(np.ones(10), abs=2e-3)
    assert result["worst_pct"] == pytest.approx(40.0, abs=0.2)
    assert result["worst_at"][0] == "p"


@pytest.mark.parametrize("order", ["pn", "np"])
def test_worst_is_found_in_either_ring(order):
    # ring p's level 3 at 1.15, ring n's level 8 at 1.5: the worst is n's, whichever ring holds it
    small = list(EVEN)
    small[3] = 3.45e-9
    large = list(EVEN)
    large[8] = 4.5e-9
    durations = {"p": small, "n": large} if order == "pn" else {"p": large, "n": small}
    result = widths.ring_widths(ring_table(durations["p"], durations["n"]), SPANS)
    worst_ring = "n" if order == "pn" else "p"
    mean = 10 * 4.5 / (9 * 3 + 4.5)
    assert result["worst_at"] == (worst_ring, 8)
    assert result["worst_pct"] == pytest.approx(100 * (mean - 1), abs=0.2)


def test_levels_are_not_swapped():
    # one long state, at level 2: a swapped edge or an off-by-one moves it
    durations = list(EVEN)
    durations[2] = 6e-9
    result = widths.ring_widths(ring_table(durations, EVEN), SPANS)
    assert int(np.argmax(result["widths"]["p"])) == 2


def test_kickback_glitch_is_ignored():
    wave = ring_table(ALTERNATING, EVEN)
    time = wave["time"]
    # tap 2 of ring p dips back through the threshold for 80 ps just after a rising crossing
    net = wave["v(bp2)"]
    rises = widths.readout.crossings(time, net, widths.THRESHOLD, "rise")
    at = rises[(rises > 450e-9)][0]
    dip = (time > at + 30e-12) & (time < at + 110e-12)
    net[dip] = 0.3
    result = widths.ring_widths(wave, SPANS)
    assert result["widths"]["p"] == pytest.approx([0.6, 1.4] * 5, abs=1e-2)


def test_lost_edge_fails():
    wave = ring_table(EVEN, EVEN)
    wave["v(bn3)"] = np.zeros_like(wave["time"])
    with pytest.raises(widths.WidthsError, match="ring n"):
        widths.ring_widths(wave, SPANS)


def test_taps_in_the_wrong_order_fail():
    wave = ring_table(EVEN, EVEN)
    wave["v(bp1)"], wave["v(bp2)"] = wave["v(bp2)"], wave["v(bp1)"]
    with pytest.raises(widths.WidthsError, match="order"):
        widths.ring_widths(wave, SPANS)


def test_missing_column_fails():
    wave = ring_table(EVEN, EVEN)
    del wave["v(bn4)"]
    with pytest.raises(widths.WidthsError, match="bn4"):
        widths.ring_widths(wave, SPANS)


def test_span_beyond_the_run_fails():
    with pytest.raises(widths.WidthsError):
        widths.ring_widths(ring_table(EVEN, EVEN), [(605e-9, 800e-9)])


def test_a_level_seen_too_rarely_fails():
    # a 5 ns span holds two states only
    with pytest.raises(widths.WidthsError, match="fewer than"):
        widths.ring_widths(ring_table(EVEN, EVEN), [(410e-9, 415e-9)])


def test_widths_from_intervals_reject_a_zero_interval():
    intervals = [(level, 1e-9) for level in range(10)] * 2 + [(4, 0.0)]
    with pytest.raises(widths.WidthsError):
        widths.widths_from_intervals(intervals)


def test_worst_deviation_rejects_garbled_widths():
    with pytest.raises(widths.WidthsError):
        widths.worst_deviation_pct({"p": np.ones(9)})
    with pytest.raises(widths.WidthsError):
        widths.worst_deviation_pct({"p": np.array([np.nan] + [1.0] * 9)})


# SAMPLER APERTURE

def sampled(time, net, strobes, delay_rise, delay_fall, read_after=1e-9):
    """An ideal sampler's held output: the net's level at the strobe plus the delay of the edge
    nearest to it, shown READ_AFTER the strobe."""
    rises = widths.readout.crossings(time, net, widths.THRESHOLD, "rise")
    falls = widths.readout.crossings(time, net, widths.THRESHOLD, "fall")
    out = np.zeros_like(time)
    for k, at in enumerate(strobes):
        rise = rises[np.argmin(np.abs(rises - at))]
        fall = falls[np.argmin(np.abs(falls - at))]
        delay = delay_rise if abs(rise - at) < abs(fall - at) else delay_fall
        level = np.interp(at + delay, time, net) > widths.THRESHOLD
        out[time >= at + read_after] = SUPPLY if level else 0.0
    return out


def strobe_clock(time, strobes, period):
    """High for half of each strobe period, each rising edge passing half the supply at its strobe."""
    corners_t = np.ravel([[at - 10e-12, at + 10e-12, at + period / 2 - 10e-12, at + period / 2 + 10e-12]
                          for at in strobes])
    corners_v = np.tile([0.0, SUPPLY, SUPPLY, 0.0], len(strobes))
    return np.interp(time, corners_t, corners_v)


def strobe_table(delay_rise, delay_fall, period=0.53e-9):
    wave = ring_table(ALTERNATING, EVEN)
    time = wave["time"]
    strobes = np.arange(401.1e-9, 724e-9, period)
    clock = strobe_clock(time, strobes, period)
    nets = [wave[f"v(bp{tap})"] for tap in range(5)]
    decisions = [sampled(time, net, strobes, delay_rise, delay_fall, read_after=0.2e-9) for net in nets]
    return time, clock, decisions, nets


@pytest.mark.parametrize("delay_rise, delay_fall", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_aperture_bounds_bracket_the_delays(delay_rise, delay_fall):
    time, clock, decisions, nets = strobe_table(delay_rise, delay_fall)
    found = widths.aperture_bounds(time, clock, decisions, time, nets, SUPPLY, SPANS)
    for edge, delay in (("rise", delay_rise), ("fall", delay_fall)):
        low, high = found[edge]
        assert low < delay < high
        assert high - low < 150e-12
    assert found["gross_errors"] == 0


def test_inverted_sampler_gives_gross_errors():
    time, clock, decisions, nets = strobe_table(100e-12, 100e-12)
    inverted = [SUPPLY - decision for decision in decisions]
    found = widths.aperture_bounds(time, clock, inverted, time, nets, SUPPLY, SPANS)
    assert found["gross_errors"] > 100


def test_aperture_needs_matching_lists():
    time, clock, decisions, nets = strobe_table(100e-12, 100e-12)
    with pytest.raises(widths.WidthsError):
        widths.aperture_bounds(time, clock, decisions[:4], time, nets, SUPPLY, SPANS)


def test_aperture_needs_strobes():
    time, clock, decisions, nets = strobe_table(100e-12, 100e-12)
    with pytest.raises(widths.WidthsError):
        widths.aperture_bounds(time, np.zeros_like(time), decisions, time, nets, SUPPLY, SPANS)


# BUFFER DELAY

@pytest.mark.parametrize("rise, fall", [(150e-12, 450e-12), (450e-12, 150e-12)])
def test_buffer_delays_known_answer(rise, fall):
    wave = ring_table(ALTERNATING, EVEN)
    time = wave["time"]
    times, levels = ring_crossings(ALTERNATING, 1.3e-9, 725e-9, 3)
    rising = np.array([level == chain.crossing_level(level % 5, "rise") for level in levels])
    taps = tap_waves(time, times - np.where(rising, rise, fall), levels)
    outputs = tap_waves(time, times, levels)
    found = widths.buffer_delays(time, [0.5 * tap for tap in taps], outputs, SUPPLY / 6, SPANS)
    assert found["rise"][0] == pytest.approx(rise, abs=2e-12)
    assert found["fall"][0] == pytest.approx(fall, abs=2e-12)


def test_buffer_delay_of_a_dead_output_fails():
    wave = ring_table(EVEN, EVEN)
    taps = [wave[f"v(bp{tap})"] for tap in range(5)]
    outputs = [np.zeros_like(wave["time"])] * 5
    with pytest.raises(widths.WidthsError):
        widths.buffer_delays(wave["time"], taps, outputs, 0.6, SPANS)


# THE DECK'S FILES

def run_report(folder):
    env = dict(os.environ, SIGNOFF_DIR=folder, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "vcomash.widths"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_report_of_a_known_run():
    # tests/cases/widths/known: ring p alternates 0.6/1.4, ring n is even, the samplers are ideal
    done = run_report(os.path.join(CASES, "known"))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#"))
    for part in ("early", "late", "idle"):
        assert float(figures[f"widths_worst_pct_{part}"]) == pytest.approx(40.0, abs=0.5)
    assert figures["sampler_gross_errors_p"] == "0"
    assert float(figures["buffer_trip_mv"]) == pytest.approx(700 / 3, abs=0.5)
    assert float(figures["idle_margin_mv"]) == pytest.approx(700 - 700 / 3, abs=1)
    for ring in "pn":
        assert float(figures[f"delay_window_rise_ps_{ring}"]) == pytest.approx(200, abs=2)
        assert float(figures[f"delay_window_fall_ps_{ring}"]) == pytest.approx(400, abs=2)
    assert "# late ring p widths: 0.600 1.400" in done.stdout
    # ten levels of 1.05 ns: 95.24 MHz; each counter steps once a period of its tap-0 buffer
    for ring in "pn":
        assert float(figures[f"idle_frequency_mhz_{ring}"]) == pytest.approx(95.24, abs=0.05)
        assert figures[f"counter_errors_{ring}"] == "0"


@pytest.mark.parametrize("order", ["pn", "np"])
def test_report_counts_a_miswired_counter_in_either_ring(order, tmp_path):
    # q1 and q0 of one ring swapped: the count steps backwards, every step is wrong
    ring = order[0]
    folder = tmp_path / "swapped"
    shutil.copytree(os.path.join(CASES, "known"), folder)
    lines = (folder / widths.WAVE).read_text().splitlines()
    names = lines[0].split()
    a, b = names.index(f"v(q1{ring})"), names.index(f"v(q0{ring})")
    names[a], names[b] = names[b], names[a]
    (folder / widths.WAVE).write_text("\n".join([" ".join(names)] + lines[1:]) + "\n")
    done = run_report(str(folder))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#"))
    assert int(figures[f"counter_errors_{ring}"]) > 20
    assert figures[f"counter_errors_{order[1]}"] == "0"


@pytest.mark.parametrize("broken", ["garbled_points", "no_samples", "short_wave", "no_counter"])
def test_report_fails_on_a_broken_run(broken, tmp_path):
    folder = tmp_path / broken
    shutil.copytree(os.path.join(CASES, "known"), folder)
    if broken == "garbled_points":
        shutil.copy(os.path.join(CASES, "garbled_points.txt"), folder / widths.POINTS)
    elif broken == "no_samples":
        os.remove(folder / widths.SAMPLES)
    elif broken == "no_counter":
        lines = (folder / widths.WAVE).read_text().splitlines()
        lines[0] = lines[0].replace("v(r0n)", "v(x0n)")
        (folder / widths.WAVE).write_text("\n".join(lines) + "\n")
    else:
        lines = (folder / widths.WAVE).read_text().splitlines()
        (folder / widths.WAVE).write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    done = run_report(str(folder))
    assert done.returncode != 0
    assert "widths:" in done.stderr
