import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from vcomash import chain  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SWING = 0.7                   # ring tap swing, V
PERIOD = chain.PERIOD
F_IDLE = 33.2e6
F_WINDOW = 189.0e6


# SYNTHETIC RINGS

def tap_voltages(phase, warp=0.0, width=0.3):
    """Five tap voltages of a ring at a phase in levels. Tap k is at its high logic level for states
    k..k+4 (odd taps inverted), with linear edges WIDTH levels wide centred on each crossing.
    WARP moves the crossings within a period, as a starved ring's uneven edges do."""
    phase = np.asarray(phase, dtype=float)
    phase = phase + warp * np.sin(2 * np.pi * phase / chain.LEVELS)
    taps = []
    for tap in range(chain.TAPS):
        position = np.mod(phase - tap + 2.5, chain.LEVELS) - 2.5
        height = 2.5 - np.abs(position - 2.5)
        level = np.clip(0.5 + height / width, 0, 1)
        taps.append(SWING * (1 - level if tap % 2 else level))
    return taps


def window_phase(time, window_frequency, start=0.0):
    """Phase in levels of a ring at F_IDLE that runs at WINDOW_FREQUENCY in cycles 10-15."""
    time = np.asarray(time, dtype=float)
    conversion = np.floor(time / PERIOD)
    inside = np.clip(time - conversion * PERIOD - chain.T_WINDOW_START, 0, chain.T_WINDOW)
    cycles = F_IDLE * time + (window_frequency - F_IDLE) * (conversion * chain.T_WINDOW + inside)
    return start + chain.LEVELS * cycles


def two_ring_wave(window_p, window_n, conversions=4, warp=0.0, step=5e-12):
    """Wave table of two rings (columns as chain_wave.txt) whose window frequencies differ a conversion."""
    time = np.arange(0, conversions * PERIOD - 77e-9, step)
    phases = {"p": np.zeros_like(time), "n": np.zeros_like(time)}
    for ring, frequencies, start in (("p", window_p, 3.3), ("n", window_n, 7.9)):
        conversion = (time // PERIOD).astype(int)
        frequency = np.asarray(frequencies)[np.minimum(conversion, len(frequencies) - 1)]
        rate = np.where((time - conversion * PERIOD >= chain.T_WINDOW_START), frequency, F_IDLE)
        phases[ring] = start + chain.LEVELS * np.concatenate([[0], np.cumsum(rate[1:] * np.diff(time))])
    wave = {"time": time}
    for ring in "pn":
        for tap, voltage in enumerate(tap_voltages(phases[ring], warp)):
            wave[f"v(xcore.tap{ring}{tap})"] = voltage
        wave[f"v(xcore.r{ring})"] = np.full_like(time, SWING)
    return wave


def expected_advances(window_p, window_n):
    return [chain.LEVELS * chain.T_WINDOW * (p - n) for p, n in zip(window_p, window_n)]


INSTANTS = [n * PERIOD + chain.T_REFERENCE for n in range(4)]


# TIMED PHASE

def test_ring_events_step_one_state_at_a_time():
    time = np.arange(0, 200e-9, 5e-12)
    phase = window_phase(time, F_WINDOW, start=0.5)
    times, levels = chain.ring_events(time, tap_voltages(phase), SWING / 2)
    assert levels[0] == 1
    assert np.all(np.diff(levels) % chain.LEVELS == 1)
    # the crossing of state 1 comes at phase 1.0, a twentieth of an idle period after the start
    assert times[0] == pytest.approx(0.5 / chain.LEVELS / F_IDLE, rel=1e-3)


def test_ring_events_fail_on_a_glitch():
    time = np.arange(0, 200e-9, 5e-12)
    taps = tap_voltages(window_phase(time, F_WINDOW))
    taps[2] = taps[2].copy()
    taps[2][(time > 60e-9) & (time < 60.05e-9)] = SWING - taps[2][(time > 60e-9) & (time < 60.05e-9)]
    with pytest.raises(chain.ChainError, match="order"):
        chain.ring_events(time, taps, SWING / 2)


def test_ring_events_fail_on_four_taps():
    time = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(chain.ChainError):
        chain.ring_events(time, tap_voltages(window_phase(time, F_WINDOW))[:4], SWING / 2)


@pytest.mark.parametrize("warp", [0.0, 0.35])
def test_timed_advance_known_answer(warp):
    # D = 10 T_w (f_p - f_n): 7.50, 0 and -3.15 levels, with even and uneven crossings
    window_p = [F_WINDOW + 10e6, F_WINDOW, F_WINDOW - 2.1e6]
    window_n = [F_WINDOW, F_WINDOW, F_WINDOW + 2.1e6]
    wave = two_ring_wave(window_p, window_n, warp=warp)
    advance = chain.timed_advances(wave, INSTANTS)
    assert advance == pytest.approx(expected_advances(window_p, window_n), abs=2e-3)
    assert advance[0] == pytest.approx(7.5, abs=2e-3)


def test_timed_advance_sign_follows_the_faster_ring():
    window_p = [F_WINDOW, F_WINDOW, F_WINDOW]
    window_n = [F_WINDOW + 4e6, F_WINDOW, F_WINDOW]
    advance = chain.timed_advances(two_ring_wave(window_p, window_n), INSTANTS)
    assert advance[0] == pytest.approx(-3.0, abs=2e-3)
    swapped = chain.timed_advances(two_ring_wave(window_n, window_p), INSTANTS)
    assert swapped[0] == pytest.approx(3.0, abs=2e-3)


def test_timed_advance_needs_its_columns():
    wave = two_ring_wave([F_WINDOW] * 3, [F_WINDOW] * 3)
    del wave["v(xcore.tapn3)"]
    with pytest.raises(Exception):
        chain.timed_advances(wave, INSTANTS)


def test_ring_phase_fails_on_a_stalled_ring():
    time = np.arange(0, 200e-9, 5e-12)
    times, levels = chain.ring_events(time, tap_voltages(window_phase(time, F_WINDOW)), SWING / 2)
    with pytest.raises(chain.ChainError, match="stalled"):
        chain.ring_phase(times, levels, 250e-9)


def test_timed_advance_fails_past_the_end_of_the_run():
    wave = two_ring_wave([F_WINDOW] * 3, [F_WINDOW] * 3)
    with pytest.raises(chain.ChainError, match="ends"):
        chain.timed_advances(wave, INSTANTS[:-1] + [800e-9])


# DECODING

def gray(turns):
    turns %= 4
    return [(0, 0), (0, 1), (1, 1), (1, 0)][turns]


def sampled_bits(phase):
    """Tap bits and count bits (q0, q1, r0, r1) of a ring at an integer phase 0-39 plus a half level,
    with q stepping as state 0 begins and r as state 5 begins."""
    taps = [int(voltage > SWING / 2) for voltage in tap_voltages(phase + 0.5)]
    turns, state = divmod(phase, chain.LEVELS)
    q1, q0 = gray(turns)
    r1, r0 = gray(turns if state >= 5 else turns - 1)
    return taps, [q0, q1, r0, r1]


@pytest.mark.parametrize("phase", range(40))
def test_decoded_phase_every_state(phase):
    taps, count = sampled_bits(phase)
    assert chain.tap_state(taps) == phase % chain.LEVELS
    assert chain.decoded_phase(taps, count) == phase


def test_one_bubble_is_removed():
    # state 6: tap 4 sits in the middle of the run of ones and of the run of zeros
    taps, count = sampled_bits(16)
    bubbled = list(taps)
    bubbled[4] ^= 1
    assert chain.tap_state(bubbled) == 6
    # a flip beside the run's end moves the state by one, as the logic's majority does
    bubbled = list(taps)
    bubbled[3] ^= 1
    assert chain.tap_state(bubbled) == 7


def test_stale_retimed_count_does_not_cost_a_turn():
    # in state 4 the logic reads q, so a retimed copy one turn late is harmless
    taps, count = sampled_bits(24)
    count[2], count[3] = 1, 1
    assert chain.decoded_phase(taps, count) == 24


def points_for(phases_p, phases_n, supply=1.8):
    points = {}
    for n, (phase_p, phase_n) in enumerate(zip(phases_p, phases_n)):
        for ring, phase in (("p", phase_p), ("n", phase_n)):
            taps, count = sampled_bits(phase % 40)
            for tap, bit in enumerate(taps):
                points[f"ph{ring}{tap}{n}"] = supply * bit
            for index, bit in enumerate(count):
                points[f"cnt{ring}{index}{n}"] = supply * bit
    return points


def test_decoded_advances_known_answer_and_wrap():
    # phase_p - phase_n: 5, 12, 31 (= -9), 10: advances 7, -21 -> 19, 19
    points = points_for([25, 2, 33, 17], [20, 30, 2, 7])
    assert chain.decoded_advances(points, 4, 1.8) == [7, 19, 19]
    assert chain.decoded_advances(points_for([20, 30, 2, 7], [25, 2, 33, 17]), 4, 1.8) == [-7, -19, -19]


def test_decoded_advances_fail_on_a_missing_reading():
    points = points_for([1, 2, 3], [0, 0, 0])
    del points["cntn31"]
    with pytest.raises(chain.ChainError):
        chain.decoded_advances(points, 3, 1.8)


def test_decode_deviation_picks_the_worst_in_either_order():
    assert chain.decode_deviation([1.1, 1.8, 14.2], [1, 3, 13]) == pytest.approx(1.2)
    assert chain.decode_deviation([14.2, 1.8, 1.1], [13, 3, 1]) == pytest.approx(1.2)
    with pytest.raises(chain.ChainError, match="decoded"):
        chain.decode_deviation([1.1, 1.8, 14.2], [1, 3, 4])
    with pytest.raises(chain.ChainError):
        chain.decode_deviation([1.1, 1.8], [1, 3, 13])


def test_phase_threshold_takes_the_lowest_supply_in_either_order():
    time = np.arange(0, 400e-9, 1e-10)
    supply = np.where(time < 200e-9, 0.66, 0.58)
    instants = [120e-9, 320e-9]
    assert chain.phase_threshold(time, supply, instants) == pytest.approx(0.29)
    assert chain.phase_threshold(time, supply[::-1], instants) == pytest.approx(0.29)


def test_centred_range():
    assert [chain.centred(value) for value in (0, 19, 20, 39, -1, -20, -21)] == [0, 19, -20, -1, -1, -20, 19]


# GAIN AND ZERO

def chain_record(gain_k=480.0, zero=0.8, sharing=0.157, offset=5e-5, residues=(0.015, 0.015, 0.115, 0.015)):
    """Vint and D of the held-bit chain: Vint[n] = p Vint[n-1] + b r[n] + e from an odd first value."""
    vint, previous = [], 0.0
    for n, residue in enumerate(residues):
        previous = (zero * previous + sharing * residue + offset) if n else (sharing * residue + 3e-4)
        vint.append(previous)
    advance = [gain_k * value - 0.4 for value in vint[:-1]]
    return advance, list(residues), vint


def test_step_gain_known_answer():
    advance, residue, vint = chain_record()
    assert chain.step_gain(advance, residue, 0.8) == pytest.approx(480 * 0.157, rel=1e-9)
    assert chain.zero_from_pairs(vint, residue) == pytest.approx(0.8, rel=1e-9)


def test_step_gain_catches_a_factor_of_two_and_a_sign():
    advance, residue, vint = chain_record(gain_k=240.0)
    assert chain.step_gain(advance, residue, 0.8) == pytest.approx(240 * 0.157, rel=1e-9)
    advance, residue, vint = chain_record(gain_k=-480.0)
    assert chain.step_gain(advance, residue, 0.8) == pytest.approx(-480 * 0.157, rel=1e-9)


def test_step_gain_barely_moves_with_the_zero():
    advance, residue, vint = chain_record()
    assert chain.step_gain(advance, residue, 0.81) == pytest.approx(480 * 0.157, rel=2e-3)


def test_sharing_gain_known_answer_and_sign():
    advance, residue, vint = chain_record(sharing=0.157)
    assert chain.sharing_gain(vint, residue, 0.8) == pytest.approx(0.157, rel=1e-9)
    advance, residue, vint = chain_record(residues=(0.115, 0.115, 0.015, 0.115))
    assert chain.sharing_gain(vint, residue, 0.8) == pytest.approx(0.157, rel=1e-9)
    assert chain.sharing_gain(vint, [-value for value in residue], 0.8) == pytest.approx(-0.157, rel=1e-9)


def test_vco_fit_known_answer_and_window_error():
    vint = [0.002, 0.004, 0.021]
    advance = [500 * value - 0.1 for value in vint]
    assert chain.vco_fit(vint + [0.019], advance) == pytest.approx((500, -0.1, 0), abs=1e-9)
    # a window error of +0.1, -0.1, 0 levels: rms over one degree of freedom
    scattered = [value + error for value, error in zip(advance, (0.1, -0.1, 0.0))]
    slope, offset, scatter = chain.vco_fit(vint, scattered)
    assert slope == pytest.approx(500 - 0.2 / 0.218, rel=1e-6)
    assert scatter == pytest.approx(0.14077, rel=1e-4)


def test_vco_fit_fails_on_a_narrow_span():
    with pytest.raises(chain.ChainError):
        chain.vco_fit([0.002, 0.003, 0.004], [1.0, 1.5, 2.0])


def test_step_gain_fails_without_a_step():
    advance, residue, vint = chain_record(residues=(0.015, 0.015, 0.016, 0.015))
    with pytest.raises(chain.ChainError):
        chain.step_gain(advance, residue, 0.8)


def test_zero_fails_on_unequal_residues():
    advance, residue, vint = chain_record(residues=(0.015, 0.015, 0.115, 0.03))
    with pytest.raises(chain.ChainError):
        chain.zero_from_pairs(vint, residue)


# NOISE

def test_white_noise_through_the_integration_window():
    frequency = np.logspace(3, 11, 161)
    density = np.full_like(frequency, 40e-9)
    window = 0.4e-9
    expected = 40e-9 / np.sqrt(2 * window)
    assert chain.integrated_noise(frequency, density, window) == pytest.approx(expected, rel=0.01)
    assert chain.integrated_noise(frequency, density, 2 * window) == pytest.approx(expected / np.sqrt(2), rel=0.01)


def test_noise_fails_on_a_short_spectrum():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(chain.ChainError):
        chain.integrated_noise(frequency, np.full_like(frequency, 40e-9), 0.4e-9)


def test_spectrum_as_written(tmp_path):
    frequency = np.logspace(3, 11, 21)
    lines = [" frequency        inoise_spectrum "] + [f" {f:.9e}  {3e-8:.9e} " for f in frequency]
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    read_frequency, density = chain.read_spectrum(tmp_path / "noise.txt")
    assert read_frequency == pytest.approx(frequency) and density == pytest.approx(np.full(21, 3e-8))


def test_spectrum_garbled_and_missing(tmp_path):
    with pytest.raises(chain.ChainError):
        chain.read_spectrum(os.path.join(CASES, "chain_spectrum_garbled.txt"))
    with pytest.raises(chain.ChainError):
        chain.read_spectrum(tmp_path / "absent.txt")


# FILES AND LOGS

def test_points_garbled_missing_and_duplicated(tmp_path):
    with pytest.raises(chain.ChainError, match="not a number"):
        chain.read_points(os.path.join(CASES, "chain_points_garbled.txt"))
    with pytest.raises(chain.ChainError, match="twice"):
        chain.read_points(os.path.join(CASES, "chain_points_twice.txt"))
    with pytest.raises(chain.ChainError, match="no vint2"):
        chain.read_points(os.path.join(CASES, "chain_points_short.txt"), ["vint2"])
    with pytest.raises(chain.ChainError):
        chain.read_points(tmp_path / "absent.txt")


def test_log_with_an_error_fails():
    with pytest.raises(chain.ChainError, match="(?i)timestep too small"):
        chain.check_log(os.path.join(CASES, "chain_log_aborted.log"))


def test_log_without_its_cpu_line_fails():
    with pytest.raises(chain.ChainError, match="analysis time"):
        chain.check_log(os.path.join(CASES, "chain_log_no_rusage.log"))


def test_log_of_a_good_run_passes():
    assert chain.check_log(os.path.join(CASES, "chain_log_good.log")) == pytest.approx(98.4)


def test_deck_takes_header_netlist_and_tolerance(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("* title\n.param vsup=0.95\n.option reltol=1e-4 vntol=1e-7\n.end\n")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck = chain.write_deck(tmp_path, "deck", body, header, netlist, reltol=1e-5, params={"vsup": 0.91})
    lines = deck.read_text().splitlines()
    assert lines[0] == "* title"
    assert lines[1] == f".include {header}" and lines[2] == f".include {netlist}"
    assert ".option reltol=1e-05 vntol=1e-7" in lines
    assert ".param vsup=0.91" in lines
    with pytest.raises(chain.ChainError):
        chain.write_deck(tmp_path, "deck", body, header, tmp_path / "absent.spice")
    with pytest.raises(chain.ChainError):
        chain.write_deck(tmp_path, "deck", body, header, netlist, params={"vbase": 0.1})


# WHOLE CHAIN RECORD

def write_wave(path, wave):
    names = list(wave)
    table = np.column_stack([wave[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.12e")


def test_chain_figures_known_answer(tmp_path):
    # rings whose window frequencies differ by 8 MHz per mV of Vint: K = 10 T_w 8e9 = 600 / V
    advance, residue, vint = chain_record(gain_k=600.0, offset=0.0)
    offset_hz = -0.4 / (chain.LEVELS * chain.T_WINDOW)
    difference = [600.0 * value / (chain.LEVELS * chain.T_WINDOW) + offset_hz for value in vint[:-1]]
    window_p = [F_WINDOW + d / 2 for d in difference]
    window_n = [F_WINDOW - d / 2 for d in difference]
    wave = two_ring_wave(window_p, window_n)
    write_wave(tmp_path / "chain_wave.txt", wave)
    readings = [n * PERIOD + 100e-9 for n in range(4)]
    phases = {}
    for ring in "pn":
        times, levels = chain.ring_events(wave["time"], [wave[f"v(xcore.tap{ring}{tap})"] for tap in range(5)],
                                          SWING / 2)
        phases[ring] = [int(np.floor(chain.ring_phase(times, levels, at))) % 40 for at in readings]
    points = points_for(phases["p"], phases["n"])
    points.update({"conversions": 4, "supply": 1.8})
    for n in range(4):
        points.update({f"vin{n}": residue[n] + 0.037, f"r_sampled{n}": residue[n], f"r{n}": residue[n],
                       f"vint{n}": vint[n], f"c2cm{n}": 0.56 + 0.002 * n})
    (tmp_path / "chain_points.txt").write_text("".join(f"{name} {value:.12g}\n" for name, value in points.items()))
    figures = chain.chain_figures(tmp_path)
    assert figures["c2_common"] == pytest.approx(0.563, abs=1e-9)
    assert figures["gain"] == pytest.approx(600 * 0.157, rel=2e-4)
    assert figures["gain_step"] == pytest.approx(600 * 0.157, rel=2e-4)
    assert figures["window_scatter"] < 2e-3
    assert figures["zero"] == pytest.approx(0.8, rel=1e-9)
    assert figures["vco_gain"] == pytest.approx(600, rel=2e-4)
    assert figures["sharing"] == pytest.approx(0.157, rel=1e-9)
    assert figures["advance"] == pytest.approx(advance, abs=2e-3)
    assert figures["ring_supply"] == pytest.approx(SWING)
    assert figures["decoded_deviation"] <= 2

    # a count bit stuck low in the last reading puts the decoded dvco 10 or 20 levels off
    text = (tmp_path / "chain_points.txt").read_text().replace("cntp13 1.8", "cntp13 0")
    text = text.replace("cntp03 1.8", "cntp03 0").replace("cntp23 1.8", "cntp23 0")
    (tmp_path / "chain_points.txt").write_text(text)
    with pytest.raises(chain.ChainError, match="decoded"):
        chain.chain_figures(tmp_path)

    (tmp_path / "chain_points.txt").write_text("conversions 4\nsupply 1.8\nvin0 0.05\n")
    with pytest.raises(chain.ChainError, match="no "):
        chain.chain_figures(tmp_path)


# NGSPICE

DIVIDER = """* divider
V1 top 0 1
R1 top mid 1k
R2 mid 0 3k
C1 mid 0 1p
.option reltol=1e-3
.control
set num_threads=1
tran 1n 20n
rusage time
meas tran vmid find v(mid) at=20n
echo "vmid $&vmid" > divider_points.txt
.endc
.end
"""


def test_run_deck_known_answer_and_failure(tmp_path):
    body = tmp_path / "divider.sp"
    body.write_text(DIVIDER)
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    run = chain.run_deck(tmp_path / "run", "divider", body, header, netlist)
    assert run.folder == tmp_path / "run" and run.cpu_s >= 0
    assert chain.read_points(run.folder / "divider_points.txt")["vmid"] == pytest.approx(0.75, rel=1e-3)

    body.write_text(DIVIDER.replace("R2 mid 0 3k", "X2 mid 0 nosuchcell"))
    with pytest.raises(chain.ChainError):
        chain.run_deck(tmp_path / "broken", "divider", body, header, netlist)


# WINDOW RUN

ORDER = [2, 0, 4, 1, 3, 3, 1, 0, 2, 4]     # two windows at each of five levels, mixed


def write_window_run(folder, window_p, window_n, idle_p, idle_n, vint, order=ORDER, error_p=None,
                     first=(2.2, 6.1), step=20e-12):
    """window_wave.txt and window_points.txt of the window deck for rings of known frequencies at each
    level, window k at level ORDER[k]; ERROR_P adds that many levels to ring p's advance in window k.
    Returns each ring's phase at each window's opening, in levels."""
    period, start, windows, levels = PERIOD, chain.T_WINDOW_START, len(order), len(vint)
    time = np.arange(0, (windows + 1) * period + start - 2e-9, step)
    # Vint moves 10 ns into each conversion, as in the deck
    level_of = np.asarray(order)[np.clip(((time - 10e-9) // period).astype(int) - 1, 0, windows - 1)]
    extra = np.zeros(windows) if error_p is None else np.asarray(error_p) / (chain.LEVELS * chain.T_WINDOW)
    columns, openings = {"time": time}, {}
    for ring, window, idle, phase0 in (("p", window_p, idle_p, first[0]), ("n", window_n, idle_n, first[1])):
        # exact: the idle rate throughout, and each window's excess over the part of it before t
        phase = phase0 + chain.LEVELS * idle * time
        for k in range(windows):
            excess = np.asarray(window)[order[k]] + (extra[k] if ring == "p" else 0) - idle
            phase += chain.LEVELS * excess * np.clip(time - (k + 1) * period - start, 0, chain.T_WINDOW)
        for tap, voltage in enumerate(tap_voltages(phase)):
            columns[f"v(p{ring}{tap})"] = voltage
        columns[f"v(r{ring})"] = np.full_like(time, SWING)
        openings[ring] = np.interp([k * period + start for k in range(1, windows + 1)], time, phase)
    held = np.asarray(vint)[level_of]
    columns["v(intp)"] = 0.6 + held / 2
    columns["v(intn)"] = 0.6 - held / 2
    names = list(columns)
    with open(folder / "window_wave.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12g")
    (folder / "window_points.txt").write_text(
        f"period {period:g}\nwindow_start {start:g}\nlevels {levels}\nwindows {windows}\nsupply 1.8\n")
    return openings


VINT = np.linspace(-0.03, 0.03, 5)


def test_window_figures_known_answer(tmp_path):
    window_p = 189e6 + 330e6 * VINT + 2e9 * VINT ** 2
    window_n = 189.5e6 - 320e6 * VINT
    openings = write_window_run(tmp_path, window_p, window_n, 33.2e6, 33.0e6, VINT)
    figures = chain.window_figures(tmp_path)
    assert figures["f_idle_p"] == pytest.approx(33.2e6, rel=1e-4)
    assert figures["f_idle_n"] == pytest.approx(33.0e6, rel=1e-4)
    assert figures["f_p"] == pytest.approx(window_p, rel=2e-4)
    assert figures["f_n"] == pytest.approx(window_n, rel=2e-4)
    assert figures["vint"] == pytest.approx(VINT, abs=1e-5)
    # K: 10 T_w (330 + 320) MHz/V = 487.5 levels/V
    assert figures["vco_gain"] == pytest.approx(487.5, rel=2e-3)
    assert figures["w"] < 0.005 and figures["scatter"] == figures["w"]
    table = np.array(figures["table"])
    assert table[:, 0] == pytest.approx(VINT[ORDER], abs=1e-5)
    assert table[:, 1] == pytest.approx(np.mod(openings["p"], chain.LEVELS), abs=0.02)
    assert table[:, 2] == pytest.approx(np.mod(openings["n"], chain.LEVELS), abs=0.02)


def test_window_figures_known_window_error(tmp_path):
    # +0.2 and -0.2 level in the two windows of each level, ring p only: the level means keep the
    # curve, w is 0.2 level over 10 - 3 degrees of freedom
    error = 0.2 * np.array([1, -1, 1, 1, -1, -1, 1, -1, -1, 1])
    write_window_run(tmp_path, 189e6 + 330e6 * VINT, 189e6 - 330e6 * VINT, 33.1e6, 33.1e6, VINT, error_p=error)
    figures = chain.window_figures(tmp_path)
    table = np.array(figures["table"])
    residue = error - np.polyval(np.polyfit(VINT[ORDER], error, 2), VINT[ORDER])
    assert table[:, 3] == pytest.approx(residue, abs=0.01)
    assert figures["w"] == pytest.approx(np.sqrt(np.sum(residue ** 2) / 7), rel=0.03)
    assert figures["w"] == pytest.approx(0.2 * np.sqrt(10 / 7), rel=0.05)


def test_window_figures_see_a_swapped_pair_and_swapped_phases(tmp_path):
    openings = write_window_run(tmp_path, 189e6 - 330e6 * VINT, 189e6 + 330e6 * VINT, 33.1e6, 33.1e6, VINT,
                                first=(7.3, 1.4))
    figures = chain.window_figures(tmp_path)
    assert figures["vco_gain"] == pytest.approx(-495, rel=2e-3)
    table = np.array(figures["table"])
    assert table[:, 1] == pytest.approx(np.mod(openings["p"], chain.LEVELS), abs=0.02)
    assert table[:, 2] == pytest.approx(np.mod(openings["n"], chain.LEVELS), abs=0.02)


def test_window_figures_fail_on_a_missing_column(tmp_path):
    write_window_run(tmp_path, 189e6 + 0 * VINT, 189e6 + 0 * VINT, 33e6, 33e6, VINT, step=50e-12)
    text = (tmp_path / "window_wave.txt").read_text().replace("v(pn4)", "v(pn5)", 1)
    (tmp_path / "window_wave.txt").write_text(text)
    with pytest.raises(chain.ChainError, match="pn4"):
        chain.window_figures(tmp_path)


def test_window_figures_fail_on_windows_that_do_not_make_the_levels(tmp_path):
    write_window_run(tmp_path, 189e6 + 0 * VINT, 189e6 + 0 * VINT, 33e6, 33e6, VINT, step=50e-12)
    points = tmp_path / "window_points.txt"
    points.write_text(points.read_text().replace("levels 5", "levels 3"))
    with pytest.raises(chain.ChainError, match="levels"):
        chain.window_figures(tmp_path)
    points.write_text(points.read_text().replace("levels 3", "").replace("windows 10", "windows 10.5"))
    with pytest.raises(chain.ChainError, match="levels"):
        chain.window_figures(tmp_path)


def test_level_groups_known_answer_and_failures():
    vint = np.array([0.01, -0.01, 0.0, 0.0101, -0.0099, 0.0001])
    groups = chain.level_groups(vint, 3)
    assert [list(group) for group in groups] == [[1, 4], [2, 5], [0, 3]]
    with pytest.raises(chain.ChainError, match="not 2 each"):
        chain.level_groups(np.array([0.01, 0.0099, 0.0101, -0.01, 0.0, 0.0001]), 3)
    with pytest.raises(chain.ChainError, match="inside a level"):
        chain.level_groups(np.array([0.01, -0.01, 0.0, 0.006, -0.0099, 0.0001]), 3)
    with pytest.raises(chain.ChainError, match="equal"):
        chain.level_groups(vint[:5], 3)


def test_window_error_known_answer():
    vint = np.linspace(-1, 1, 6)
    error, rms = chain.window_error(vint, 3 + 2 * vint + np.array([0.1, -0.1, 0.1, -0.1, 0.1, -0.1]), degree=1)
    expected = np.array([0.1, -0.1, 0.1, -0.1, 0.1, -0.1]) - np.polyval(
        np.polyfit(vint, [0.1, -0.1, 0.1, -0.1, 0.1, -0.1], 1), vint)
    assert error == pytest.approx(expected, abs=1e-12)
    assert rms == pytest.approx(np.sqrt(np.sum(expected ** 2) / 4), rel=1e-9)
    with pytest.raises(chain.ChainError):
        chain.window_error(vint[:3], vint[:3])


def test_log_value_known_answer_and_failures(tmp_path):
    log = tmp_path / "window.log"
    log.write_text("power_idle_uw_core = 5.5\npower_window_uw_core = 40.25\npower_idle_uw_core = 5.75\n"
                   "bad_figure = nan\nword_figure = many\n")
    assert chain.log_value(log, "power_window_uw_core") == 40.25
    assert chain.log_value(log, "power_idle_uw_core") == 5.75
    for name in ("missing_figure", "bad_figure", "word_figure"):
        with pytest.raises(chain.ChainError, match=name):
            chain.log_value(log, name)
    with pytest.raises(chain.ChainError):
        chain.log_value(tmp_path / "absent.log", "power_idle_uw_core")


def test_project_includes_are_inlined(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.inc").write_text("R1 a b 1k\n")
    (tmp_path / "benches" / "outer.inc").write_text(".include $ROOT/benches/inner.inc\nR2 b 0 2k\n")
    monkeypatch.setattr(chain, "ROOT", tmp_path)
    assert chain.inline("V1 a 0 1\n.include $ROOT/benches/outer.inc\n") == "V1 a 0 1\nR1 a b 1k\n\nR2 b 0 2k\n"
    with pytest.raises(chain.ChainError, match="missing.inc"):
        chain.inline(".include $ROOT/benches/missing.inc\n")


def test_window_events_follow_the_supply_and_drop_a_carried_edge():
    time = np.arange(0, 200e-9, 10e-12)
    phase = 0.3 + chain.LEVELS * 50e6 * time
    clean = tap_voltages(phase)
    times, levels = chain.window_events(time, clean, np.full_like(time, SWING))
    # the same ring on a supply that doubles at 100 ns, its taps scaled with it: the same crossings
    supply = np.where(time < 100e-9, SWING, 2 * SWING)
    scaled_times, scaled_levels = chain.window_events(time, [tap * supply / SWING for tap in clean], supply)
    assert scaled_times == pytest.approx(times, abs=20e-12) and list(scaled_levels) == list(levels)
    # tap 1 carried back under its threshold and over again just after its own crossing: the first
    # two crossings are dropped, and the edge counts where it crosses for the last time
    index = np.nonzero(levels == 6)[0][0]
    glitched = [tap.copy() for tap in clean]
    bump = (time > times[index] + 0.1e-9) & (time < times[index] + 0.3e-9)
    glitched[1][bump] = 0.2 * SWING
    glitch_times, glitch_levels = chain.window_events(time, glitched, np.full_like(time, SWING))
    assert list(glitch_levels) == list(levels)
    assert np.delete(glitch_times, index) == pytest.approx(np.delete(times, index), abs=1e-12)
    assert times[index] + 0.29e-9 < glitch_times[index] < times[index] + 0.31e-9


def test_window_events_fail_out_of_order():
    time = np.arange(0, 200e-9, 10e-12)
    taps = tap_voltages(0.3 + chain.LEVELS * 50e6 * time)
    taps[2], taps[3] = taps[3], taps[2]
    with pytest.raises(chain.ChainError, match="out of the ring's order"):
        chain.window_events(time, taps, np.full_like(time, SWING))
    with pytest.raises(chain.ChainError, match="4 taps"):
        chain.window_events(time, taps[:4], np.full_like(time, SWING))
