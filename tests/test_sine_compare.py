import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sine_compare  # noqa: E402
from test_model import nominal  # noqa: E402
from vcomash import combine, design, model  # noqa: E402

CONVERSIONS = 136


def sine_values(cycles=3):
    return {"cycles": cycles, "conversions": 128, "fin_hz": cycles * design.F_S / 128,
            "amplitude_fs": 10 ** (-3 / 20), "t_fall1": 0.21e-6, "t_fall2": 0.4312e-6, "t_fall3": 0.6312e-6}


def synthetic_rows(params, sine, first):
    """Rows as the logic logs them, made by the model itself, noiseless and without mismatch as a
    transient of the transistors is, from conversion FIRST on."""
    instants = sine_compare.sampling_instants(sine, CONVERSIONS + first)
    vin = sine["amplitude_fs"] * design.FULL_SCALE * np.sin(2 * np.pi * sine["fin_hz"] * instants)
    quiet = dataclasses.replace(params, unit_sigma=0.0, cmp_offset_sigma=0.0, pair_offset_sigma=0.0, ring_sigma=0.0)
    record = model.Converter(quiet).run(vin, quiet=True)
    return [combine.Row(n, int(record.dsar[first + n]), int(record.dvco[first + n]), 0) for n in range(CONVERSIONS)]


def test_the_model_against_itself_agrees_exactly():
    params, sine = nominal(), sine_values()
    rows = synthetic_rows(params, sine, first=2)
    result, scores = sine_compare.compare(rows, sine, params)
    assert result["alignment_offset"] == 2
    assert result["dsar_agreement"] == 1.0
    assert result["dvco_rms_difference_levels"] == 0.0
    assert result["y_rms_difference_pct_fs"] == 0.0
    assert result["sndr_transistor_db"] == result["sndr_model_db"] > 50
    assert result["sndr_model_with_noise_db"] < result["sndr_model_db"]


def test_a_code_one_level_off_shows():
    params, sine = nominal(), sine_values()
    rows = synthetic_rows(params, sine, first=3)
    shifted = [combine.Row(row.n, row.dsar, row.dvco + 1, 0) for row in rows]
    result, _ = sine_compare.compare(shifted, sine, params)
    assert result["alignment_offset"] == 3
    assert result["dvco_rms_difference_levels"] == pytest.approx(1.0)
    expected = 100 * (1 - params.p) / result["gain_estimate"] / design.FULL_SCALE
    assert result["y_rms_difference_pct_fs"] == pytest.approx(expected, rel=1e-6)


def test_inverted_codes_do_not_align():
    params, sine = nominal(), sine_values()
    rows = synthetic_rows(params, sine, first=2)
    inverted = [combine.Row(row.n, 31 - row.dsar, row.dvco, 0) for row in rows]
    with pytest.raises(sine_compare.CompareError, match="alignment"):
        sine_compare.compare(inverted, sine, params)


def test_an_incoherent_sine_fails():
    params, sine = nominal(), sine_values()
    rows = synthetic_rows(params, sine, first=2)
    with pytest.raises(sine_compare.CompareError, match="coherent"):
        sine_compare.compare(rows, dict(sine, fin_hz=sine["fin_hz"] * 1.01), params)


def test_a_short_record_fails():
    params, sine = nominal(), sine_values()
    rows = synthetic_rows(params, sine, first=2)[:100]
    with pytest.raises(sine_compare.CompareError, match="needed"):
        sine_compare.compare(rows, sine, params)


GOOD = "cycles 3\nconversions 128\namplitude_fs 0.7079\nt_fall1 2.2e-07\nt_fall2 2.6e-07\nt_fall3 4.6e-07\n"


def test_the_sine_file_gives_its_frequency(tmp_path):
    (tmp_path / "sine.txt").write_text(GOOD)
    assert sine_compare.read_sine(tmp_path / "sine.txt")["fin_hz"] == 117187.5


@pytest.mark.parametrize("text", [GOOD.replace("cycles 3", "cycles x"), GOOD.replace("conversions 128\n", ""),
                                  GOOD.replace("cycles 3", "cycles 0"), "cycles\n"])
def test_a_garbled_sine_file_fails(tmp_path, text):
    (tmp_path / "sine.txt").write_text(text)
    with pytest.raises(sine_compare.CompareError):
        sine_compare.read_sine(tmp_path / "sine.txt")


def test_smp_not_once_a_conversion_fails():
    with pytest.raises(sine_compare.CompareError, match="conversion"):
        sine_compare.sampling_instants(dict(sine_values(), t_fall3=0.6412e-6), 10)
