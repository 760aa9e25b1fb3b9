import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vcomash import combine, design, stage_errors as se  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stage_errors"
CLI = ROOT / "benches" / "stage_errors.py"

# SYNTHETIC PIECE
# Conversion c starts at START + c PERIOD; smp falls 31.25 ns in, ns0 is high 100-106.25 ns, ns1
# 112.5-118.75 ns, the window 125-200 ns, ph_clk one half cycle at a slot among cycles 1 and 3-9.
# The rings idle at F_IDLE and run in the window at F_WINDOW (ring n) and at the rate that makes
# D = K Vint + C + w (ring p). Code rows begin at conversion FIRST.
SUPPLY = 1.8
SWING = 0.7
START = 30e-9
PERIOD = 200e-9
CONVERSIONS = 10
FIRST = 1
ROWS = CONVERSIONS - 2
SLOTS = [3, 7, 1, 9, 4, 6, 8, 5, 3, 9]
F_IDLE = 33.2e6
F_WINDOW = 189.0e6
K = 480.0
C = 0.4
SHIFT = 0.0375                # fixed residue shift of the termination unit
EDGE = 0.1e-9
AMPLITUDE = 0.7079 * 1.2
F_IN = 3 * 5e6 / 128


def pulse(time, start, stop):
    """Supply-high pulse with linear edges EDGE long."""
    return SUPPLY * np.clip(np.minimum((time - start) / EDGE, (stop - time) / EDGE), 0, 1)


def tap_voltages(phase, warp=0.0, width=0.3):
    """Five taps of a ring at a phase in levels; tap k is high for states k..k+4 (odd taps inverted),
    with linear edges WIDTH levels wide. WARP moves the crossings within a period and leaves tap 0's
    rising crossing in place."""
    phase = phase + warp * np.sin(2 * np.pi * phase / 10)
    taps = []
    for tap in range(5):
        position = np.mod(phase - tap + 2.5, 10) - 2.5
        level = np.clip(0.5 + (2.5 - np.abs(position - 2.5)) / width, 0, 1)
        taps.append(SWING * (1 - level if tap % 2 else level))
    return taps


def planted(seed=1, e_r_scale=1.0, e_i_scale=1.0, w_scale=1.0, k=K, phase=-0.6):
    """Per-conversion truth: x, dsar, r, Vint and each ring's window frequency."""
    rng = np.random.default_rng(seed)
    t_smp = START + np.arange(CONVERSIONS) * PERIOD + 31.25e-9 - EDGE / 2
    x = AMPLITUDE * np.sin(2 * np.pi * F_IN * t_smp + phase)
    dsar = np.clip(np.round(x / (design.ALPHA * design.LSB) + 15.5), 0, 31).astype(int)
    e_r = e_r_scale * rng.normal(0, 300e-6, CONVERSIONS)
    r = x - design.ALPHA * design.sar_volts(dsar) + SHIFT + e_r
    e_i = e_i_scale * rng.normal(0, 50e-6, CONVERSIONS)
    vint = np.zeros(CONVERSIONS)
    previous = 0.0
    for c in range(CONVERSIONS):
        vint[c] = design.P * previous + (1 - design.P) * design.S * r[c] + e_i[c]
        previous = vint[c]
    # w of the recorded windows, free of a line in Vint, so that K and C come back exactly
    take = np.arange(ROWS) + FIRST
    raw = w_scale * rng.normal(0, 0.2, ROWS)
    basis = np.column_stack([np.ones(ROWS), vint[take]])
    w = np.zeros(CONVERSIONS)
    w[take] = raw - basis @ np.linalg.lstsq(basis, raw, rcond=None)[0]
    advance = k * vint + C + w
    f_p = F_WINDOW + advance / (10 * design.T_WINDOW)
    return {"x": x, "dsar": dsar, "r": r, "e_r": e_r + SHIFT, "e_i": e_i, "vint": vint, "w": w,
            "advance": advance, "f_p": f_p, "take": take, "t_smp": t_smp}


def ring_phase(time, window_frequencies, start):
    """Phase in levels: F_IDLE, and each window's own frequency from 125 to 200 ns of its conversion."""
    phase = start + 10 * F_IDLE * time
    for c, frequency in enumerate(window_frequencies):
        opening = START + c * PERIOD + 125e-9
        phase = phase + 10 * (frequency - F_IDLE) * np.clip(time - opening, 0, design.T_WINDOW)
    return phase


def synthetic(truth, step=20e-12, warp=0.0, swap_top=False, swap_rings=False, dvco_extra=None):
    """Wave table, code rows and the true readout advances of a synthetic piece."""
    end = START + (CONVERSIONS - 1) * PERIOD + 150e-9
    time = np.arange(0, end, step)
    wave = {"time": time}
    x_t = AMPLITUDE * np.sin(2 * np.pi * F_IN * time - 0.6)
    wave["v(vinp_src)"] = 0.6 + x_t / 2
    wave["v(vinn_src)"] = 0.6 - x_t / 2
    for name in ("smp", "ns0", "ns1", "vco_en", "ph_clk"):
        wave[f"v(xcore.{name}_d)"] = np.zeros_like(time)
    top = np.array(x_t)
    vint = np.zeros_like(time)
    for c in range(CONVERSIONS):
        base = START + c * PERIOD
        wave["v(xcore.smp_d)"] += pulse(time, base, base + 31.25e-9)
        wave["v(xcore.ns0_d)"] += pulse(time, base + 100e-9, base + 106.25e-9)
        wave["v(xcore.ns1_d)"] += pulse(time, base + 112.5e-9, base + 118.75e-9)
        wave["v(xcore.vco_en_d)"] += pulse(time, base + 125e-9, base + 200e-9)
        wave["v(xcore.ph_clk_d)"] += pulse(time, base + SLOTS[c] * 12.5e-9, base + SLOTS[c] * 12.5e-9 + 6.25e-9)
        top = np.where((time >= base + 35e-9) & (time < base + PERIOD + 35e-9), truth["r"][c], top)
        vint = np.where(time >= base + 114e-9, truth["vint"][c], vint)
        # the gm stage's kick in the window, gone when it closes
        vint = vint + np.where((time >= base + 125.5e-9) & (time < base + 199e-9), 2e-3, 0)
    sign = -1 if swap_top else 1
    wave["v(xcore.tp)"] = 0.6 + sign * top / 2
    wave["v(xcore.tn)"] = 0.6 - sign * top / 2
    wave["v(xcore.c2p)"] = 0.6 + vint / 2
    wave["v(xcore.c2n)"] = 0.6 - vint / 2
    phases = {"p": ring_phase(time, truth["f_p"], 3.3), "n": ring_phase(time, [F_WINDOW] * CONVERSIONS, 7.9)}
    rings = ("n", "p") if swap_rings else ("p", "n")
    for name, ring in zip("pn", rings):
        for tap, voltage in enumerate(tap_voltages(phases[ring], warp)):
            wave[f"v(xcore.tap{name}{tap})"] = voltage
    # true readout advances between the ph_clk instants of conversions c and c + 1
    t_ph = START + np.arange(CONVERSIONS) * PERIOD + np.array(SLOTS) * 12.5e-9 + EDGE / 2
    phi = ring_phase(t_ph, truth["f_p"], 3.3) - ring_phase(t_ph, [F_WINDOW] * CONVERSIONS, 7.9)
    dphi = np.diff(phi)[truth["take"]]
    dvco = np.round(dphi).astype(int) + (0 if dvco_extra is None else np.asarray(dvco_extra))
    rows = [combine.Row(n, int(truth["dsar"][c]), int(dvco[n]), 0) for n, c in enumerate(truth["take"])]
    return wave, rows, dphi, dvco


def run_of(wave, rows):
    schedule = {"cycles": 3, "conversions": 128, "amplitude_fs": 0.7079, "phase_deg": 0.0, "supply": SUPPLY}
    return {"wave": wave, "rows": rows, "schedule": schedule, "cpu_s": 12.5, "folder": Path(".")}


@pytest.fixture(scope="module")
def base():
    truth = planted()
    wave, rows, dphi, dvco = synthetic(truth)
    return truth, wave, rows, dphi, dvco, se.stage_errors(run_of(wave, rows))


# KNOWN ANSWERS

def test_alignment_and_instants(base):
    truth, wave, rows, dphi, dvco, result = base
    assert result["figures"]["first_conversion"] == FIRST
    assert [entry["conversion"] for entry in result["table"]] == list(truth["take"])
    assert result["figures"]["conversions"] == ROWS
    assert [entry["x_mv"] for entry in result["table"]] == pytest.approx(truth["x"][truth["take"]] * 1e3, abs=1e-3)


def test_residue_error_known_answer(base):
    truth, _, _, _, _, result = base
    assert result["terms"]["e_r_uv"] == pytest.approx(truth["e_r"][truth["take"]] * 1e6, abs=0.05)
    figures = result["figures"]
    planted_rms = np.std(truth["e_r"][truth["take"]], ddof=1)
    assert figures["e_r_rms_uv"] == pytest.approx(planted_rms * 1e6, rel=1e-3)
    assert figures["e_r_mean_uv"] == pytest.approx(np.mean(truth["e_r"][truth["take"]]) * 1e6, abs=0.05)


def test_integrator_error_known_answer(base):
    truth, _, _, _, _, result = base
    assert result["terms"]["e_i_uv"] == pytest.approx(truth["e_i"][truth["take"]] * 1e6, abs=0.05)
    referred = result["figures"]["e_i_y_rms_uv"]
    assert referred == pytest.approx(result["figures"]["e_i_rms_uv"] / ((1 - design.P) * design.S), rel=1e-9)


def test_window_known_answer(base):
    truth, _, _, _, _, result = base
    figures = result["figures"]
    assert figures["k_levels_per_v"] == pytest.approx(K, rel=1e-4)
    assert figures["c_levels"] == pytest.approx(C, abs=2e-3)
    assert [entry["d_levels"] for entry in result["table"]] == pytest.approx(truth["advance"][truth["take"]], abs=2e-3)
    assert result["terms"]["w_levels"] == pytest.approx(truth["w"][truth["take"]], abs=2e-3)
    w = truth["w"][truth["take"]]
    assert figures["w_rms_levels"] == pytest.approx(np.sqrt(np.sum(w ** 2) / (ROWS - 2)), rel=1e-2)
    gain = K * (1 - design.P) * design.S
    assert figures["w_y_rms_uv"] == pytest.approx(figures["w_rms_levels"] / gain * 1e6, rel=1e-3)


def test_readout_known_answer(base):
    _, _, _, dphi, dvco, result = base
    error = dvco - dphi
    assert result["terms"]["e_q_levels"] == pytest.approx(error - np.mean(error), abs=2e-3)
    assert result["figures"]["e_q_mean_levels"] == pytest.approx(np.mean(error), abs=2e-3)
    figures = result["figures"]
    assert figures["readout_rms_levels"] == pytest.approx(np.std(error, ddof=1) / math.sqrt(2), rel=1e-2)
    # the reading's own error, white, through (1 - z^-1)(1 - p z^-1) / G
    gain = K * (1 - design.P) * design.S
    assert figures["readout_y_rms_uv"] == pytest.approx(figures["readout_rms_levels"] / gain * 1e6, rel=1e-3)
    assert figures["readout_inband_factor"] == pytest.approx(2.85e-4, rel=0.01)
    assert figures["readout_inband_v2"] == pytest.approx((figures["readout_y_rms_uv"] * 1e-6) ** 2 * 2.846e-4,
                                                         rel=1e-3)
    assert figures["w_inband_factor"] == pytest.approx(0.0066, rel=0.01)
    assert figures["e_r_inband_factor"] == figures["e_i_inband_factor"] == pytest.approx(0.1)


def test_uneven_crossings_leave_the_timed_phase(base):
    truth, _, _, dphi, _, _ = base
    wave, rows, dphi_warped, dvco = synthetic(truth, warp=0.35)
    result = se.stage_errors(run_of(wave, rows))
    assert result["terms"]["w_levels"] == pytest.approx(truth["w"][truth["take"]], abs=3e-3)
    assert result["terms"]["e_q_levels"] == pytest.approx((dvco - dphi) - np.mean(dvco - dphi), abs=3e-3)


def test_planted_readout_error_is_recovered(base):
    truth = base[0]
    extra = np.zeros(ROWS, dtype=int)
    extra[3] = 1
    wave, rows, dphi, dvco = synthetic(truth, dvco_extra=extra)
    result = se.stage_errors(run_of(wave, rows))
    error = dvco - dphi
    assert result["terms"]["e_q_levels"] == pytest.approx(error - np.mean(error), abs=2e-3)
    assert result["terms"]["e_q_levels"][3] - base[5]["terms"]["e_q_levels"][3] == pytest.approx(1 - 1 / ROWS, abs=2e-3)


# FACTORS OF TWO AND SIGNS

def test_factor_of_two_in_every_term(base):
    result = base[5]["figures"]
    truth = planted(e_r_scale=2.0, e_i_scale=2.0, w_scale=2.0, k=2 * K)
    wave, rows, _, _ = synthetic(truth)
    doubled = se.stage_errors(run_of(wave, rows))["figures"]
    assert doubled["k_levels_per_v"] == pytest.approx(2 * K, rel=1e-4)
    assert doubled["e_i_rms_uv"] == pytest.approx(2 * result["e_i_rms_uv"], rel=1e-3)
    assert doubled["w_rms_levels"] == pytest.approx(2 * result["w_rms_levels"], rel=1e-2)
    # e_r less its mean doubles; its mean carries the fixed shift
    assert doubled["e_r_rms_uv"] == pytest.approx(2 * result["e_r_rms_uv"], rel=1e-3)
    # w in volts at y: twice the levels over twice the gain
    assert doubled["w_y_rms_uv"] == pytest.approx(result["w_y_rms_uv"], rel=1e-2)


def test_swapped_top_plates_fail_or_show(base):
    truth = base[0]
    wave, rows, _, _ = synthetic(truth, swap_top=True)
    with pytest.raises(se.StageError, match="offset"):
        se.stage_errors(run_of(wave, rows))


def test_swapped_rings_turn_k_over(base):
    truth = base[0]
    wave, rows, _, _ = synthetic(truth, swap_rings=True)
    conversions = se.conversion_instants(wave, SUPPLY)
    advance, _ = se.window_advances(wave, conversions, conversions[0]["t_open"] - se.FIRST_IDLE)
    take = truth["take"]
    gain, offset, _, _ = se.window_fit(advance[take], truth["vint"][take])
    assert gain == pytest.approx(-K, rel=1e-4)
    assert offset == pytest.approx(-C, abs=2e-3)
    # and the readouts no longer match dvco at any offset
    with pytest.raises(se.StageError, match="offset"):
        se.stage_errors(run_of(wave, rows))


def test_residue_errors_sign():
    x = np.array([0.1, 0.2, 0.3])
    dsar = np.array([17, 18, 19])
    r = x - design.ALPHA * design.sar_volts(dsar) + 0.001
    assert se.residue_errors(x, r, dsar, 0) == pytest.approx([-0.001] * 3)
    assert se.residue_errors(x, -r, dsar, 0) != pytest.approx([-0.001] * 3, abs=1e-3)


# OFFSET RULE

def test_best_offset_in_either_order():
    small, middle, large = [0.0, 1.0, 0.0, 1.0], [0.0, 3.0, 0.0, 3.0], [0.0, 9.0, 0.0, 9.0]
    assert se.best_offset({0: large, 1: small, 2: middle})[0] == 1
    assert se.best_offset({0: middle, 1: large, 2: small})[0] == 2
    assert se.best_offset({0: small, 1: middle})[0] == 0
    assert se.best_offset({0: middle, 1: small})[0] == 1


def test_best_offset_ignores_the_mean():
    assert se.best_offset({0: [5.0, 5.1, 5.0, 5.1], 1: [0.0, 1.0, 0.0, 1.0]})[0] == 0


def test_best_offset_fails_when_not_clear():
    with pytest.raises(se.StageError, match="clearly"):
        se.best_offset({0: [0.0, 1.0, 0.0, 1.0], 1: [0.0, 1.5, 0.0, 1.5]})
    with pytest.raises(se.StageError, match="clearly"):
        se.best_offset({0: [0.0, 1.5, 0.0, 1.5], 1: [0.0, 1.0, 0.0, 1.0]})
    with pytest.raises(se.StageError, match="compare"):
        se.best_offset({0: [0.0, 1.0]})


# SHAPING, FITS, CORRELATION

def test_inband_factors():
    p = design.P
    assert se.inband_factor([1.0]) == pytest.approx(0.1, rel=1e-12)
    shaped = (1 + p ** 2) / 10 - 2 * p * math.sin(math.pi / 10) / math.pi
    assert se.inband_factor([1.0, -p]) == pytest.approx(shaped, rel=1e-9)
    assert se.inband_factor([1.0, -p]) == pytest.approx(0.0066, rel=0.01)
    assert se.inband_factor(se.DIFFERENCED) == pytest.approx(2.85e-4, rel=0.01)
    # a numerical integral of |H|^2 agrees
    omega = np.linspace(0, math.pi / 10, 200001)
    response = np.abs((1 - np.exp(-1j * omega)) * (1 - p * np.exp(-1j * omega))) ** 2
    assert se.inband_factor(se.DIFFERENCED) == pytest.approx(np.trapezoid(response, omega) / math.pi, rel=1e-6)
    assert se.inband_factor([2.0]) == pytest.approx(0.4, rel=1e-12)
    with pytest.raises(se.StageError):
        se.inband_factor([])


def test_residue_fit_known_answer_and_sign():
    rng = np.random.default_rng(3)
    x = np.linspace(-0.8, 0.4, 12)
    slope = 6.2e5 * np.cos(np.linspace(-1.2, 0.5, 12))
    rest = rng.normal(0, 1e-5, 12)
    e_r = -2e-4 + 1.5e-3 * x + 1.2e-9 * slope + rest
    fit = se.residue_fit(e_r, x, slope)
    assert fit["gain"] == pytest.approx(1.5e-3, abs=1e-4)
    assert fit["delay"] == pytest.approx(1.2e-9, abs=0.1e-9)
    assert fit["offset"] == pytest.approx(-2e-4, abs=5e-5)
    assert 3e-6 < fit["rms"] < 3e-5
    fit = se.residue_fit(-1.2e-9 * slope, x, slope)
    assert fit["delay"] == pytest.approx(-1.2e-9, rel=1e-6)
    with pytest.raises(se.StageError):
        se.residue_fit(e_r[:4], x[:4], slope[:4])


def test_window_fit_fails_on_flat_vint():
    with pytest.raises(se.StageError, match="spans"):
        se.window_fit([1.0, 2.0, 3.0, 4.0], [1e-3, 1e-3, 1e-3, 1e-3])


def test_referred_sndr_known_answer():
    sequence = np.array([1.0, -1.0, 1.0, -1.0, 1.0, -1.0]) * 1e-3
    figures = se.referred("t", sequence, 1.0, [1.0], np.arange(6.0), 0.36)
    rms = 1e-3 * math.sqrt(6 / 5)
    assert figures["t_y_rms_uv"] == pytest.approx(rms * 1e6)
    assert figures["t_inband_v2"] == pytest.approx(rms ** 2 * 0.1)
    assert figures["t_sndr_alone_db"] == pytest.approx(10 * math.log10(0.36 / (rms ** 2 * 0.1)))


def test_pearson_sign():
    assert se.pearson([1, 2, 3, 4], [2, 4, 6, 8]) == pytest.approx(1.0)
    assert se.pearson([1, 2, 3, 4], [8, 6, 4, 2]) == pytest.approx(-1.0)


def test_readout_in_a_window_fails(base):
    wave = base[1]
    conversions = se.conversion_instants(wave, SUPPLY)
    stretches = se.idle_stretches(conversions, conversions[0]["t_open"] - se.FIRST_IDLE)
    inside = conversions[2]["t_open"] + 30e-9
    with pytest.raises(se.StageError, match="idle"):
        se.stretch_of(inside, stretches, conversions)
    assert se.stretch_of(conversions[3]["t_open"] - 50e-9, stretches, conversions) == stretches[3]


# FILES AND COMMAND LINE

def write_run(folder, wave, rows):
    folder.mkdir(parents=True, exist_ok=True)
    names = ["time"] + [name for name in wave if name != "time"]
    table = np.column_stack([wave[name] for name in names])
    np.savetxt(folder / se.WAVE, table, fmt="%.10g", header=" ".join(names), comments="")
    (folder / se.CODES).write_text("".join(f"{row.n} {row.dsar} {row.dvco} {row.ovr}\n" for row in rows))
    (folder / se.SCHEDULE).write_text("cycles 3\nconversions 128\namplitude_fs 0.7079\nphase_deg 0\nsupply 1.8\n")
    (folder / se.LOG).write_text("Total analysis time (seconds) = 12.5\n")


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory, base):
    truth = base[0]
    wave, rows, _, _ = synthetic(truth, step=40e-12)
    folder = tmp_path_factory.mktemp("piece")
    write_run(folder, wave, rows)
    return folder


def cli(*folders):
    return subprocess.run([sys.executable, str(CLI), *map(str, folders)], capture_output=True, text=True)


def test_cli_one_and_two_runs(run_folder, base):
    done = cli(run_folder)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(lines["k_levels_per_v"]) == pytest.approx(K, rel=1e-3)
    assert int(lines["conversions"]) == ROWS
    assert float(lines["cpu_s"]) == 12.5
    done = cli(run_folder, run_folder)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(lines["change.w_levels_change_rms"]) == 0
    assert int(lines["change.shared_conversions"]) == ROWS
    assert float(lines["run2.k_levels_per_v"]) == pytest.approx(K, rel=1e-3)


def test_comparison_shows_a_moved_term(base):
    truth, wave, rows, _, _, result = base
    moved = planted(e_i_scale=2.0)
    wave2, rows2, _, _ = synthetic(moved)
    other = se.stage_errors(run_of(wave2, rows2))
    _, changes = se.comparison(result, other)
    expected = np.sqrt(np.mean((truth["e_i"][truth["take"]] * 1e6) ** 2))
    assert changes["e_i_uv_change_rms"] == pytest.approx(expected, rel=1e-3)
    assert changes["e_r_uv_change_rms"] < 0.1


@pytest.mark.parametrize("name,replacement", [
    (se.WAVE, "piece_wave_garbled.txt"), (se.WAVE, "piece_wave_no_taps.txt"), (se.CODES, "codes_garbled.txt"),
    (se.CODES, "codes_short.txt"), (se.SCHEDULE, "piece_garbled.txt"), (se.LOG, "run_no_rusage.log"),
])
def test_garbled_files_fail(run_folder, tmp_path, name, replacement):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    shutil.copy(CASES / replacement, folder / name)
    with pytest.raises(se.StageError):
        se.read_run(folder)
    done = cli(folder)
    assert done.returncode != 0 and "stage_errors:" in done.stderr


@pytest.mark.parametrize("name", [se.WAVE, se.CODES, se.SCHEDULE, se.LOG])
def test_missing_files_fail(run_folder, tmp_path, name):
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    (folder / name).unlink()
    with pytest.raises(se.StageError):
        se.read_run(folder)
    assert cli(folder).returncode != 0


def test_missing_folder_fails(tmp_path):
    done = cli(tmp_path / "nothing")
    assert done.returncode != 0 and "no such run folder" in done.stderr


def test_short_wave_fails(run_folder, tmp_path):
    # the record cut after three conversions holds too few windows for its code rows
    folder = tmp_path / "run"
    shutil.copytree(run_folder, folder)
    lines = (folder / se.WAVE).read_text().splitlines()
    cut = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < 3 * PERIOD]
    (folder / se.WAVE).write_text("\n".join(cut) + "\n")
    with pytest.raises(se.StageError):
        se.stage_errors(se.read_run(folder))


def test_comparison_stops_at_the_first_differing_code(base):
    result = base[5]
    other = {"figures": dict(result["figures"]), "conversion_times": list(result["conversion_times"]),
             "table": [dict(entry) for entry in result["table"]],
             "terms": {name: np.array(values, dtype=float) for name, values in result["terms"].items()}}
    other["table"][3]["dsar"] += 1
    other["terms"]["w_levels"][1] += 0.3          # before the differing code
    other["terms"]["w_levels"][5] += 2.0          # after it, on another trajectory
    _, changes = se.comparison(result, other)
    assert changes["same_code_conversions"] == 3
    assert changes["w_levels_same_codes_change_rms"] == pytest.approx(0.3 / math.sqrt(3))
    assert changes["w_levels_change_rms"] == pytest.approx(math.sqrt((0.09 + 4.0) / ROWS))
    # in the other order the same
    _, changes = se.comparison(other, result)
    assert changes["same_code_conversions"] == 3
    assert changes["w_levels_same_codes_change_rms"] == pytest.approx(0.3 / math.sqrt(3))


# START-UP

def stalled(wave, until):
    """The rings' taps held still before UNTIL, as a ring whose idle has not settled shows no whole
    period there."""
    held = dict(wave)
    before = wave["time"] < until
    for ring in "pn":
        for tap in range(5):
            name = f"v(xcore.tap{ring}{tap})"
            held[name] = np.where(before, wave[name][np.argmax(~before)], wave[name])
    return held


def test_rows_whose_window_cannot_be_timed_are_left_out_from_the_front(monkeypatch):
    # a longer piece, so that readouts are left to align after the start-up: the idle before the
    # first recorded window has no whole period, that row goes and the rest stand
    monkeypatch.setattr(sys.modules[__name__], "CONVERSIONS", 13)
    monkeypatch.setattr(sys.modules[__name__], "ROWS", 9)
    monkeypatch.setattr(sys.modules[__name__], "SLOTS", SLOTS + [7, 1, 4])
    truth = planted()
    wave, rows, _, _ = synthetic(truth)
    whole = se.stage_errors(run_of(wave, rows))
    held = se.stage_errors(run_of(stalled(wave, truth["take"][1] * PERIOD + 100e-9), rows))
    assert whole["figures"]["rows_skipped"] == 0
    assert held["figures"]["rows_skipped"] >= 1
    kept = held["figures"]["conversions"]
    assert kept == 9 - held["figures"]["rows_skipped"]
    assert held["terms"]["e_r_uv"] == pytest.approx(whole["terms"]["e_r_uv"][-kept:], abs=0.05)


def test_too_few_timed_rows_fail(base):
    truth, wave, rows, _, _, _ = base
    late = truth["take"][ROWS - 3]
    with pytest.raises(se.StageError):
        se.stage_errors(run_of(stalled(wave, late * PERIOD + 100e-9), rows))
