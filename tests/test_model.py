import dataclasses
import inspect
import json
import math

import numpy as np
import pytest

from vcomash import design, model, spectrum

CU = 24.8e-15                        # extracted unit, matrix bench at tt
UNITS = (16, 8, 4, 2, 1, 1)
VINT = np.linspace(-0.03, 0.03, 7)
F_CENTRE = 189e6                     # window centre at tt, vco bench


def tuning(k, curvature=0.0):
    """Two rings whose frequency difference gives K levels per volt of Vint."""
    half_slope = k / (design.LEVELS_PER_CYCLE * design.T_WINDOW) / 2
    return (tuple(F_CENTRE + half_slope * VINT + curvature * VINT ** 2),
            tuple(F_CENTRE - half_slope * VINT + curvature * VINT ** 2))


def nominal(**changes):
    """tt figures of the CI run on commit 2a1169a: alpha, p (ntf bench), s (matrix bench), g and K
    (comparator and vco benches); noise terms of the size the model bench estimates."""
    f_p, f_n = tuning(492, 2e9)
    values = dict(
        temp_c=27.0, vref=1.2, bit_caps_p=tuple(CU * n for n in UNITS), bit_caps_n=tuple(CU * n for n in UNITS),
        c_unit=23.81e-15, c1=8 * CU + 3e-15, c2=32 * CU + 4e-15, alpha=0.9826, s=0.786, p=0.8003, g=5.04,
        cmp_noise=1.6e-3, vint=tuple(VINT), f_p=f_p, f_n=f_n, f_idle_p=33e6, f_idle_n=33e6, vco_noise=0.05,
        unit_sigma=0.00136, cmp_offset_sigma=0.0, pair_offset_sigma=0.0, ring_sigma=0.0)
    values.update(changes)
    return model.Params(**values)


def ideal(**changes):
    """No noise (0 K), no mismatch, no offset, a straight tuning curve."""
    f_p, f_n = tuning(500)
    values = dict(temp_c=-273.15, cmp_noise=0.0, vco_noise=0.0, unit_sigma=0.0, f_p=f_p, f_n=f_n)
    values.update(changes)
    return nominal(**values)


# TEXTBOOK NTF

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_ideal_blocks_give_the_textbook_in_band_noise(seed):
    # ideal blocks and the true G: SAR quantization cancels, and what stays is the readout error of two
    # rings floored to a level (2/12 level^2) shaped by (1 - z^-1)(1 - p z^-1), and the rings' white phase
    # noise shaped by (1 - p z^-1). Without any phase noise the floored phases of noiseless rings repeat
    # with the signal and the readout error is not white (up to 2.4 dB more in band), so the rings keep
    # 0.03 level rms a conversion
    params = ideal(vco_noise=0.03)
    converter = model.Converter(params)
    samples, settle = 8192, 64
    signal_bin = spectrum.coherent_bin(samples, design.F_S, 60e3)
    vin = model.sine(samples, model.SINE_AMPLITUDE, signal_bin, settle + 1)
    record = converter.run(vin, seed=seed)
    y = model.combine(record, params.alpha, params.p, params.gain)
    error = (y - vin[1:])[settle:]
    measured = spectrum.in_band_power(error, design.F_S, model.BANDWIDTH)

    omega = np.linspace(0, np.pi * 2 * model.BANDWIDTH / design.F_S, 20001)
    zero = np.abs(1 - params.p * np.exp(-1j * omega)) ** 2
    differentiator = np.abs(1 - np.exp(-1j * omega)) ** 2
    textbook = ((2 / 12) * np.trapezoid(differentiator * zero, omega)
                + params.vco_noise ** 2 * np.trapezoid(zero, omega)) / np.pi / params.gain ** 2
    assert 10 * math.log10(measured / textbook) == pytest.approx(0, abs=1.0)


def test_sar_alone_shows_its_quantization():
    # the SAR's own output alone holds its shaped quantization error, far above the combined output
    params = ideal()
    converter = model.Converter(params)
    signal_bin = spectrum.coherent_bin(4096, design.F_S, 60e3)
    vin = model.sine(4096, model.SINE_AMPLITUDE, signal_bin, 65)
    record = converter.run(vin)
    sar = params.alpha * design.sar_volts(record.dsar.astype(float))
    sar_only = spectrum.sndr_db(sar[65:], signal_bin, design.F_S, model.BANDWIDTH)
    combined = spectrum.sndr_db(model.combine(record, params.alpha, params.p, params.gain)[64:], signal_bin,
                                design.F_S, model.BANDWIDTH)
    assert sar_only < 55 and combined > sar_only + 20


# GAIN AND SIGN OF THE VCO

def test_k_twice_too_large_is_caught():
    params = nominal()
    f_p, f_n = tuning(2 * 492, 2e9)
    figures = model.evaluate(dataclasses.replace(params, f_p=f_p, f_n=f_n), params.gain)
    assert figures["gain_agreement_pct"] > 90 and figures["gain_estimate_error_pct"] > 90


def test_k_of_the_wrong_sign_is_caught():
    # swapped gm outputs: both the rings and the transistor chain see K < 0, the reconstruction keeps
    # the design's sign, so the SAR's quantization error doubles instead of cancelling
    params = nominal()
    swapped = dataclasses.replace(params, f_p=params.f_n, f_n=params.f_p)
    assert swapped.k == pytest.approx(-params.k)
    figures = model.evaluate(swapped, -params.gain)
    assert figures["sndr_db"] < 50
    assert figures["gain_estimate_error_pct"] > 190


def test_nominal_meets_the_rows():
    figures = model.evaluate(nominal(), nominal().gain)
    assert figures["sndr_db"] > 64 and figures["gain_estimate_error_pct"] < 3


# ZERO-INPUT PATTERN OF THE SAR AS BUILT
# The adc bench of the CI run on commit 2a1169a (2026-12-20, extracted array, zero input, 8 measured
# conversions) recorded the share of codes at 16 and the mean dvco at each corner. Eight conversions of a
# period-5 pattern hold 3 or 4 upper codes, so the share is held to one code in eight (0.125), and the
# mean of eight integer dvco to half a level.

ADC_RECORD = {                        # corner: (K, g, upper share, mean dvco)
    "tt": (492, 5.04, 0.375, 2.75),
    "ss_cold": (499, 4.78, 0.375, 3.00),
    "ff_hot": (378, 5.10, 0.375, 2.50),
}


@pytest.mark.parametrize("corner", ADC_RECORD)
def test_zero_input_pattern_matches_the_adc_bench(corner):
    k, g, share, dvco_mean = ADC_RECORD[corner]
    f_p, f_n = tuning(k, 2e9)
    params = nominal(f_p=f_p, f_n=f_n, g=g)
    record = model.Converter(params).run(np.zeros(400))
    codes = record.dsar[40:]
    assert set(codes) <= {15, 16}
    assert np.mean(codes == 16) == pytest.approx(share, abs=0.125)
    assert np.mean(record.dvco[40:]) == pytest.approx(dvco_mean, abs=0.5)
    eights = [np.mean(codes[i:i + 8] == 16) for i in range(0, 320, 8)]
    assert set(eights) <= {0.375, 0.5}


# CALIBRATION OVER RING PHASES (DR4)

# Each ring's level widths through buffer and sampler, from the model bench's window deck (schematic)
# at tt and ff_hot, `signoff sim signoff/vco_mash.toml model`, 2026-12-20: ring p, then ring n
WIDTHS = {
    "tt": ((0.892, 1.103, 0.904, 1.085, 0.919, 1.080, 0.905, 1.098, 0.906, 1.109),
           (0.895, 1.092, 0.909, 1.107, 0.922, 1.090, 0.909, 1.075, 0.901, 1.101)),
    "ff_hot": ((0.745, 1.234, 0.754, 1.236, 0.767, 1.232, 0.755, 1.264, 0.754, 1.259),
               (0.741, 1.238, 0.751, 1.250, 0.763, 1.246, 0.751, 1.255, 0.751, 1.255)),
}
GAINS = {"tt": 494, "ff_hot": 351}        # K of the same runs, levels/V


def measured(widths):
    widths = np.asarray(widths, dtype=float)
    return tuple(widths * 10 / widths.sum())


@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("ff_hot", marks=pytest.mark.xfail(
        reason="listed miss: ff_hot's widths (26 % from their mean) put 2 of the 200 draws beyond 3 %, "
               "worst 3.15 %; the readout_widths row is open", strict=False))])
def test_calibration_holds_over_200_ring_phase_draws(corner):
    # VCO-stage noise as large as the plan's review assumed (0.113 level^2 a conversion), gm pair and
    # comparator offsets drawn, the corner's K and measured level widths: every draw of the rings'
    # starting phases within 3 % of the model's G
    f_p, f_n = tuning(GAINS[corner], 2e9)
    params = nominal(f_p=f_p, f_n=f_n, vco_noise=math.sqrt(0.113), pair_offset_sigma=10e-3,
                     cmp_offset_sigma=15e-3, ring_sigma=0.0017, widths_p=measured(WIDTHS[corner][0]),
                     widths_n=measured(WIDTHS[corner][1]))
    converter = model.Converter(params)
    errors = np.array([model.calibrate(converter, seed=10 + 3 * draw, phase_seed=draw)[0] / params.gain - 1
                       for draw in range(200)])
    assert np.max(np.abs(errors)) < 0.03
    assert abs(np.mean(errors)) < 0.005


def test_calibration_takes_the_vco_stage_own_variance_out_of_its_record():
    # the plain ratio var(d2) / var(alpha V(dsar)) keeps the VCO stage's own variance in G^ (R3-3); the
    # part of var(d2) that the SAR codes do not explain is that variance, as a record with ns0 held off
    # (which only the model can take) shows it alone
    params = nominal(vco_noise=math.sqrt(0.113))
    converter = model.Converter(params)
    main = converter.run(np.zeros(model.CALIBRATION_SAMPLES), seed=10, phase_seed=1)
    idle = converter.run(np.zeros(model.CALIBRATION_SAMPLES), seed=11, ns0=False, phase_seed=1)
    gain, own = model.estimate_gain(main, params.alpha, params.p)
    d2 = main.dvco[1:] - params.p * main.dvco[:-1]
    plain = math.sqrt(np.var(d2) / np.var(params.alpha * design.sar_volts(main.dsar[1:].astype(float))))
    assert abs(gain / params.gain - 1) < 0.015 < plain / params.gain - 1
    assert own == pytest.approx(np.var(idle.dvco[1:] - params.p * idle.dvco[:-1]), rel=0.1)


def test_calibration_takes_only_records_that_the_logic_can():
    # the logic pulses ns0 in every conversion: 5000 zero-input conversions in all, none with ns0 off
    calls = []

    class Recording(model.Converter):
        def run(self, vin, *args, **kwargs):
            bound = inspect.signature(model.Converter.run).bind(self, vin, *args, **kwargs)
            bound.apply_defaults()
            calls.append((len(vin), bool(np.all(np.asarray(vin) == 0)), bound.arguments["ns0"]))
            return super().run(vin, *args, **kwargs)

    model.calibrate(Recording(nominal()), phase_seed=1)
    assert sum(count for count, _, _ in calls) == model.CALIBRATION_SAMPLES
    assert all(zero and ns0 for _, zero, ns0 in calls)


def synthetic_record(gain, noise, count=5000, seed=3, sign=1):
    """Zero-input codes: dsar 15 or 16 at random, d2 = -sign G alpha V(dsar) + white noise (levels)."""
    draw = np.random.default_rng(seed)
    dsar = np.where(draw.uniform(size=count) < 0.4, 16, 15)
    alpha, p = 0.98, 0.8
    d2 = -sign * gain * alpha * design.sar_volts(dsar.astype(float)) + noise * draw.standard_normal(count)
    dvco = np.zeros(count)
    for n in range(1, count):
        dvco[n] = d2[n] + p * dvco[n - 1]
    return model.Record(dsar, dvco, np.zeros(count, bool), np.zeros(count), np.zeros(count)), alpha, p


def test_gain_estimate_known_answer():
    # G = 60 levels/V under 0.5 level^2 of own noise: G within 1 % (a factor of 2 fails), the own
    # variance within 10 %; the design's sign is kept, so a record of the other sign reads the same size
    record, alpha, p = synthetic_record(60.0, math.sqrt(0.5))
    gain, own = model.estimate_gain(record, alpha, p)
    assert gain == pytest.approx(60.0, rel=0.01)
    assert own == pytest.approx(0.5, rel=0.1)
    doubled, _ = model.estimate_gain(synthetic_record(120.0, math.sqrt(0.5))[0], alpha, p)
    assert doubled == pytest.approx(120.0, rel=0.01)
    other_sign, _ = model.estimate_gain(synthetic_record(60.0, math.sqrt(0.5), sign=-1)[0], alpha, p)
    assert other_sign == pytest.approx(gain, rel=0.01)


@pytest.mark.parametrize("case", ["short", "unequal", "no_sar", "no_vco", "unrelated"])
def test_gain_estimate_refuses_records_it_cannot_use(case):
    record, alpha, p = synthetic_record(60.0, 0.7)
    if case == "short":
        record = dataclasses.replace(record, dsar=record.dsar[:99], dvco=record.dvco[:99])
    elif case == "unequal":
        record = dataclasses.replace(record, dvco=record.dvco[:-1])
    elif case == "no_sar":
        record = dataclasses.replace(record, dsar=np.full_like(record.dsar, 16))
    elif case == "no_vco":
        record = dataclasses.replace(record, dvco=np.full_like(record.dvco, 3.0))
    else:
        record = dataclasses.replace(record, dvco=np.random.default_rng(9).standard_normal(len(record.dvco)))
    with pytest.raises(model.ParamsError):
        model.estimate_gain(record, alpha, p)


def test_worst_draw_is_the_largest_error_of_either_sign():
    # two draws, one 2 % high and one 4 % low, in both orders: the worst is 4 %
    for gains in ((102.0, 96.0), (96.0, 102.0)):
        assert model.worst_error_pct(gains, 100.0) == pytest.approx(4.0)
    assert model.worst_error_pct((101.0,), -100.0) == pytest.approx(201.0)


# OVER-RANGE (DR7)

def test_dc_sweep_is_monotonic_and_flags_over_range():
    params = nominal()
    inputs = np.linspace(-1.05, 1.05, 43)
    means, flags = model.dc_transfer(model.Converter(params), params.gain, inputs)
    assert np.all(np.diff(means) >= 0)
    assert flags[0] > 0.5 and flags[-1] > 0.5
    inside = np.abs(inputs) <= 0.9
    assert np.all(flags[inside] == 0)
    assert np.max(np.abs(means[inside] - inputs[inside])) < 0.005


# READOUT SLOTS

def test_lfsr_slots_follow_the_logic():
    # seed 0x2b4d: the low three bits are 101, so the first slot is cycle 7; a 15-bit maximal
    # sequence stepped three times a conversion visits all eight slot values
    slots = model.lfsr_slots(400)
    assert slots[0] == 7
    assert set(slots) == {1, 3, 4, 5, 6, 7, 8, 9}
    state = 0x2B4D
    for _ in range(3):
        state = ((state << 1) | (((state >> 14) & 1) ^ ((state >> 13) & 1))) & 0x7FFF
    assert slots[1] == (1 if state & 7 == 0 else (state & 7) + 2)


# PARAMETERS

def test_parameters_round_trip_through_json():
    params = nominal()
    assert model.Params.from_json(params.to_json()) == params


@pytest.mark.parametrize("change", [
    {"p": float("nan")}, {"alpha": 1.2}, {"c1": -1e-15}, {"vint": [0.01, 0.0, 0.02]},
    {"f_p": [1e8, 2e8]}, {"bit_caps_p": [1e-15] * 5}, {"g": "five"}, {"temp_c": -300.0}])
def test_garbled_parameters_fail(change):
    values = json.loads(nominal().to_json())
    values.update(change)
    with pytest.raises(model.ParamsError):
        model.Params.from_dict(values)


def test_missing_parameter_fails():
    values = json.loads(nominal().to_json())
    del values["cmp_noise"]
    with pytest.raises(model.ParamsError, match="cmp_noise"):
        model.Params.from_dict(values)


def test_unparsable_parameters_fail():
    with pytest.raises(model.ParamsError):
        model.Params.from_json('{"p": 0.8,')


# READOUT LEVEL WIDTHS (R4-5)

def test_even_widths_read_as_the_floor():
    starts = model.boundaries((1.0,) * 10)
    for phase in (0.0, 0.999, 1.0, 9.5, 10.0, 37.2, -0.5, -10.01):
        assert model.state(phase, starts) == math.floor(phase)


def test_uneven_widths_move_the_state_boundaries():
    # widths 0.6 and 1.4 in turn: states begin at 0, 0.6, 2.0, 2.6, 4.0 ... of each period
    starts = model.boundaries((0.6, 1.4) * 5)
    assert starts[:4] == pytest.approx([0.0, 0.6, 2.0, 2.6])
    assert model.state(0.59, starts) == 0 and model.state(0.61, starts) == 1
    assert model.state(1.99, starts) == 1 and model.state(2.01, starts) == 2
    assert model.state(10.61, starts) == 11 and model.state(-9.39, starts) == -9
    # swapped order: the narrow level comes second
    swapped = model.boundaries((1.4, 0.6) * 5)
    assert model.state(0.61, swapped) == 0 and model.state(1.41, swapped) == 1


def test_uneven_widths_leave_the_calibration_unbiased():
    # widths of 0.6 and 1.4 level in turn: the readout's own variance is taken out of the same record,
    # so G^ stays within 0.5 % of G on average, as with even widths
    params = nominal(vco_noise=0.1)
    errors = {}
    for widths in ((1.0,) * 10, (0.6, 1.4) * 5):
        converter = model.Converter(dataclasses.replace(params, widths_p=widths, widths_n=widths))
        errors[widths[0]] = np.mean([model.calibrate(converter, seed=10 + 3 * draw, phase_seed=draw)[0]
                                     / params.gain - 1 for draw in range(20)])
    assert abs(errors[1.0]) < 0.005
    assert abs(errors[0.6]) < 0.005


# WINDOW TRANSIENT

def test_kick_fit_recovers_a_known_kick():
    draw = np.random.default_rng(5)
    phase_p, phase_n = draw.uniform(0, 10, 40), draw.uniform(0, 10, 40)
    truth = (0.12, -0.05, 0.03, 0.02)
    w = model.kick(truth, phase_p) - model.kick(truth, phase_n) + 0.01 * draw.standard_normal(40)
    fitted, left = model.fit_kick(phase_p, phase_n, w)
    assert fitted == pytest.approx(truth, abs=0.01)
    assert 0.005 < left < 0.02
    # a kick twice as large, and the rings exchanged, are told apart
    doubled, _ = model.fit_kick(phase_p, phase_n, 2 * w)
    assert doubled[0] == pytest.approx(0.24, abs=0.02)
    exchanged, _ = model.fit_kick(phase_n, phase_p, w)
    assert exchanged[0] == pytest.approx(-0.12, abs=0.01)


@pytest.mark.parametrize("case", ["short", "unequal", "nan"])
def test_kick_fit_refuses_bad_tables(case):
    phase = np.linspace(0, 9, 12)
    w = np.zeros(12)
    if case == "short":
        phase, w = phase[:6], w[:6]
    elif case == "unequal":
        w = w[:11]
    else:
        w[3] = float("nan")
    with pytest.raises(model.ParamsError):
        model.fit_kick(phase, phase[::-1].copy() if case != "unequal" else phase, w)


def test_kick_costs_in_band_as_its_size():
    # w through (1 - p z^-1)/G: a kick of 0.1 level costs several dB of the quiet model, 0.2 level more
    quiet = ideal(vco_noise=0.03)
    figures = {}
    for size in (0.0, 0.1, 0.2):
        params = dataclasses.replace(quiet, kick=(size, 0.0, 0.0, 0.0))
        figures[size] = model.sndr(model.Converter(params), params.gain)
    assert figures[0.0] > figures[0.1] + 1 > figures[0.2] + 2


# SPLIT BY TERM AND SEEDS

def test_split_puts_kt_c_where_the_budget_does():
    # kT/C as the only term besides a little ring noise: 2.76 kT / Cdac in band, within 30 % (a factor
    # of 2 fails); terms that are off cost nothing
    params = nominal(cmp_noise=0.0, vco_noise=0.03, unit_sigma=0.0)
    split = model.split_by_term(params, params.gain)
    cdac = sum(params.bit_caps_p) / params.alpha
    expected = 2.76 * model.BOLTZMANN * (params.temp_c + 273.15) / cdac
    assert split["kT/C"] == pytest.approx(expected, rel=0.3)
    for name in ("DAC mismatch", "comparator", "window transient w", "readout widths", "gain error"):
        assert split[name] == 0.0
    assert split["total"] == pytest.approx(sum(value for name, value in split.items() if name != "total"))


def test_seed_sweep_is_repeatable_and_seeds_differ():
    params = nominal(vco_noise=0.1)
    first = model.seed_sweep(params, [1, 2, 3])
    again = model.seed_sweep(params, [3, 2, 1])
    assert first == pytest.approx(again[::-1])
    assert len(set(np.round(first, 6))) == 3


@pytest.mark.parametrize("change", [
    {"widths_p": (1.0,) * 9}, {"widths_n": (0.0,) + (10 / 9,) * 9}, {"widths_p": (1.1,) * 10},
    {"kick": (0.1, 0.0)}, {"w_noise": -0.1}])
def test_garbled_readout_and_window_parameters_fail(change):
    with pytest.raises(model.ParamsError):
        nominal(**change)
