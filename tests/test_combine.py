import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vcomash import combine, design  # noqa: E402

CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "adc_post.py"

# Known answers, worked by hand with LSB 75 mV and the design's alpha, p and G.
# Constant: dsar 20, dvco 12:  alpha * 0.075 * 4.5 + 12 (1 - p) / G.
P, G = design.P, design.G_NOM
CONSTANT_SAR = design.ALPHA * 0.075 * 4.5
CONSTANT_VCO = 12 * (1 - P) / G
CONSTANT_VOLTS = CONSTANT_SAR + CONSTANT_VCO
# Ramp: dsar 19, 20, ...; dvco[n] = n - 5. Over n = 4..11 the SAR part is alpha * 0.075 * 4
# and dvco[n] - p dvco[n-1] = (1 - p) n - 5 + 6 p averages 2.5 - 1.5 p levels (1.3 at p = 0.8).
RAMP_SAR = design.ALPHA * 0.075 * 4
RAMP_VOLTS = RAMP_SAR + (2.5 - 1.5 * P) / G


def test_constants_assumed():
    assert design.LSB == 0.075
    assert 0.795 <= design.P <= 0.805 and 0.77 <= design.S <= 0.8
    assert design.G_NOM == pytest.approx(design.K_NOM * (1 - design.P) * design.S)
    assert 75 < design.G_NOM < 81
    assert 0.95 < design.ALPHA <= 1


def test_constant_known_answer():
    rows = combine.read_codes(CASES / "codes_constant.txt")
    result = combine.code_error(rows, CONSTANT_VOLTS / 1.2)
    assert result.mean_volts == pytest.approx(CONSTANT_VOLTS, abs=1e-12)
    assert result.error_pct < 1e-9
    assert result.dsar_range == (20, 20)
    assert result.dvco_range == (12, 12)


def test_error_in_percent_of_full_scale():
    rows = combine.read_codes(CASES / "codes_constant.txt")
    # against 0.3 FS (0.36 V) and 0.302 FS (0.3624 V), in % of 1.2 V
    assert combine.code_error(rows, 0.3).error_pct == pytest.approx(
        abs(CONSTANT_VOLTS - 0.36) / 1.2 * 100, abs=1e-9)
    assert combine.code_error(rows, 0.302).error_pct == pytest.approx(
        abs(CONSTANT_VOLTS - 0.3624) / 1.2 * 100, abs=1e-9)


def test_ramp_known_answer():
    rows = combine.read_codes(CASES / "codes_ramp.txt")
    result = combine.code_error(rows, RAMP_VOLTS / 1.2)
    assert result.mean_volts == pytest.approx(RAMP_VOLTS, abs=1e-12)
    assert result.dsar_range == (19, 20)
    assert result.dvco_range == (-5, 6)


@pytest.mark.parametrize("wrong_volts", [
    CONSTANT_SAR + 2 * CONSTANT_VCO,        # dvco term doubled
    CONSTANT_SAR - CONSTANT_VCO,            # dvco sign swapped
    CONSTANT_SAR + 12 * (1 + P) / G,        # p sign swapped
    2 * CONSTANT_SAR + CONSTANT_VCO,        # SAR term doubled
])
def test_constant_catches_slips(wrong_volts):
    rows = combine.read_codes(CASES / "codes_constant.txt")
    assert combine.code_error(rows, wrong_volts / 1.2).error_pct > 1.0


def test_ramp_catches_index_slips():
    rows = combine.read_codes(CASES / "codes_ramp.txt")
    # dvco[n+1] - p dvco[n] averages 3.5 - 2.5 p levels; settling of 3 instead of 4, 1.5 - 0.5 p.
    for wrong_volts in (RAMP_SAR + (3.5 - 2.5 * P) / G, RAMP_SAR + (1.5 - 0.5 * P) / G):
        assert combine.code_error(rows, wrong_volts / 1.2).error_pct > 0.1


def test_ranges_in_both_orders():
    rising = combine.read_codes(CASES / "codes_ramp.txt")
    falling = [combine.Row(row.n, 31 - row.dsar, -row.dvco, 0) for row in rising]
    assert combine.code_error(falling, 0.0).dsar_range == (11, 12)
    assert combine.code_error(falling, 0.0).dvco_range == (-6, 5)


def test_constant_pattern_figures():
    result = combine.code_error(combine.read_codes(CASES / "codes_constant.txt"), 0.0)
    assert (result.dsar_upper, result.dsar_upper_share) == (20, 1.0)
    assert result.dvco_mean == 12


def test_ramp_pattern_figures():
    # n = 4..11: dsar 19, 20 alternating; dvco -1..6
    result = combine.code_error(combine.read_codes(CASES / "codes_ramp.txt"), 0.0)
    assert (result.dsar_upper, result.dsar_upper_share) == (20, 0.5)
    assert result.dvco_mean == pytest.approx(2.5, abs=1e-12)


def test_zero_input_pattern_figures():
    # period 5 (16 15 15 16 15); n = 4..11 hold 3 of 8 at 16; dvco 3 2 4 3 3 sum to 23 there
    result = combine.code_error(combine.read_codes(CASES / "codes_pattern.txt"), 0.0)
    assert (result.dsar_upper, result.dsar_upper_share) == (16, 0.375)
    assert result.dvco_mean == pytest.approx(23 / 8, abs=1e-12)


@pytest.mark.parametrize("codes, upper, share", [
    ([15, 16, 15, 16, 15], 16, 0.4),
    ([16, 15, 16, 16, 16], 16, 0.8),
    ([15, 15, 15, 16, 16, 16, 16, 17], 16, 0.5),       # 17 lies outside the pair (15, 16)
    ([17, 16, 16, 17, 16, 16, 15, 17], 17, 0.375),     # three at 17 beat three at 15
    ([16, 17, 15, 16, 16, 15, 16, 17], 16, 0.5),       # pairs (15, 16) and (16, 17) equal: the lower
    ([16, 16, 16], 16, 1.0),                           # one code: the upper of (15, 16)
    ([31, 30, 31], 31, 2 / 3),
    ([0, 1, 0, 0], 1, 0.25),
])
def test_upper_share(codes, upper, share):
    assert combine.upper_share(codes) == (upper, pytest.approx(share, abs=1e-12))
    assert combine.upper_share(reversed(codes)) == (upper, pytest.approx(share, abs=1e-12))


def test_upper_share_of_nothing_fails():
    with pytest.raises(combine.CodesError):
        combine.upper_share([])


def test_cpu_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1.5\nTotal elapsed time (seconds) = 9 \n"
                   "Total analysis time (seconds) = 151.25\n")
    assert combine.read_cpu_seconds(log) == 151.25


@pytest.mark.parametrize("text", [None, "", "Total analysis time (seconds) = nan\n",
                                  "Total analysis time (seconds) = fast\n",
                                  "Total analysis time (seconds) = 0\n",
                                  "Total elapsed time (seconds) = 12\n"])
def test_cpu_seconds_fail(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(combine.CodesError):
        combine.read_cpu_seconds(log)


@pytest.mark.parametrize("name", ["codes_short.txt", "codes_garbled.txt", "codes_gap.txt", "missing.txt"])
def test_bad_logs_fail(name):
    with pytest.raises(combine.CodesError):
        combine.code_error(combine.read_codes(CASES / name), 0.0)


def run_post(folder, *arguments, log="Total analysis time (seconds) = 151.25\n"):
    if log is not None:
        (folder / "run.log").write_text(log)
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=folder,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_figures(tmp_path):
    shutil.copy(CASES / "codes_ramp.txt", tmp_path / "codes.txt")
    (tmp_path / "vin.txt").write_text(f"{RAMP_VOLTS / 1.2 + 0.01}\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["code_error_pct"]) == pytest.approx(1.0, abs=1e-3)
    assert figures["dsar_min"] == "19" and figures["dsar_max"] == "20"
    assert figures["dvco_min"] == "-5" and figures["dvco_max"] == "6"
    assert figures["dsar_upper"] == "20" and float(figures["dsar_upper_share"]) == 0.5
    assert float(figures["dvco_mean"]) == 2.5
    assert float(figures["cpu_s"]) == pytest.approx(151.2, abs=0.11)


def test_post_fails_without_cpu_time(tmp_path):
    shutil.copy(CASES / "codes_ramp.txt", tmp_path / "codes.txt")
    (tmp_path / "vin.txt").write_text("0.1\n")
    for log in (None, "no rusage here\n"):
        result = run_post(tmp_path, log=log)
        assert result.returncode != 0
        assert "code_error_pct" not in result.stdout


def test_post_argument_overrides_file(tmp_path):
    shutil.copy(CASES / "codes_constant.txt", tmp_path / "codes.txt")
    result = run_post(tmp_path, str(CONSTANT_VOLTS / 1.2))
    assert result.returncode == 0, result.stderr
    assert "code_error_pct = 0.0000" in result.stdout


@pytest.mark.parametrize("codes, vin", [
    (None, "0.3"),                      # no code log
    ("codes_short.txt", "0.3"),
    ("codes_garbled.txt", "0.3"),
    ("codes_constant.txt", None),       # no input given
    ("codes_constant.txt", "0.3 0.4"),  # two inputs
    ("codes_constant.txt", "nan"),
])
def test_post_fails_on_bad_input(tmp_path, codes, vin):
    if codes:
        shutil.copy(CASES / codes, tmp_path / "codes.txt")
    if vin is not None:
        (tmp_path / "vin.txt").write_text(vin + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "code_error_pct" not in result.stdout
