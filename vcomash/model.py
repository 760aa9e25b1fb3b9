"""Conversion-by-conversion model of the 1-1 MASH: passive noise-shaping SAR, ring-VCO quantizer,
readout, reconstruction and the zero-input calibration of the inter-stage gain."""

import json
import math
from dataclasses import asdict, dataclass, field, fields, replace

import numpy as np

from vcomash import design, readout, spectrum

BOLTZMANN = 1.380649e-23
T_CYCLE = 1 / design.F_CLK
T_CONVERSION = design.CYCLES * T_CYCLE
WINDOW_START = 10 * T_CYCLE                 # vco_en high in cycles 10-15
BITS = ("b4", "b3", "b2", "b1", "b0", "bt")
SAMPLED_CODE = 0b10000                      # the MSB trial is on the DAC while the input is sampled
LINEAR = 15                                 # levels either side of the running mean
MEAN_LIMIT = 8 << 6                         # the running mean, 6 fraction bits, within +/-8 levels
LFSR_SEED = 0x2B4D
KICK_HARMONICS = 2                          # harmonics of the opening phase in a ring's window kick


class ParamsError(ValueError):
    """Missing, garbled or impossible parameters."""


@dataclass(frozen=True)
class Params:
    """Everything the model takes from the corner's block runs, and where each came from."""
    temp_c: float
    vref: float
    bit_caps_p: tuple          # F, units of b4..bt to tp (16, 8, 4, 2, 1, 1 units)
    bit_caps_n: tuple          # F, to tn
    c_unit: float              # F, one kit unit at the corner
    c1: float                  # F, a side, with its wiring
    c2: float
    alpha: float               # Cdac / Ctop: DAC steps on the top plate and reconstruction
    s: float                   # V1 / r after ns0
    p: float                   # NTF zero, C2 / (C1 + C2)
    g: float                   # integration-pair gain of the comparator
    cmp_noise: float           # V rms a decision (estimate)
    vint: tuple                # V, tuning curve: differential Vint
    f_p: tuple                 # Hz, ring p in the window
    f_n: tuple                 # Hz, ring n in the window
    f_idle_p: float            # Hz, outside the window
    f_idle_n: float
    vco_noise: float           # levels rms a conversion, phase difference (estimate)
    unit_sigma: float          # relative, one unit
    cmp_offset_sigma: float    # V (estimate)
    pair_offset_sigma: float   # V (estimate)
    ring_sigma: float          # relative frequency (estimate)
    widths_p: tuple = (1.0,) * 10   # level widths of ring p through buffer and sampler, in idle
    widths_n: tuple = (1.0,) * 10
    kick: tuple = (0.0,) * 4   # levels: a1 b1 a2 b2 of a ring's phase kick against its opening phase
    w_noise: float = 0.0       # levels rms, window transient beyond the kick's fit
    sources: dict = field(default_factory=dict, compare=False)

    def __post_init__(self):
        for item in fields(self):
            if item.name == "sources":
                continue
            value = getattr(self, item.name)
            values = value if isinstance(value, tuple) else (value,)
            if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                raise ParamsError(f"{item.name}: not a finite number or list of numbers ({value!r})")
        positive = ("vref", "c_unit", "c1", "c2", "alpha", "s", "p", "f_idle_p", "f_idle_n")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParamsError(f"{name} must be positive")
        if min(self.bit_caps_p + self.bit_caps_n) <= 0 or len(self.bit_caps_p) != 6 or len(self.bit_caps_n) != 6:
            raise ParamsError("bit capacitances: six positive values a side (b4..bt)")
        for name in ("alpha", "s", "p"):
            if not getattr(self, name) < 1:
                raise ParamsError(f"{name} must lie below 1")
        if self.temp_c < -273.15:
            raise ParamsError("temperature below absolute zero")
        if not len(self.vint) == len(self.f_p) == len(self.f_n) >= 3:
            raise ParamsError("tuning curve: Vint, f_p and f_n of equal length, at least 3 points")
        if np.any(np.diff(self.vint) <= 0):
            raise ParamsError("tuning curve: Vint must rise")
        if min(self.f_p + self.f_n) <= 0:
            raise ParamsError("tuning curve: frequencies must be positive")
        for name in ("cmp_noise", "vco_noise", "unit_sigma", "cmp_offset_sigma", "pair_offset_sigma", "ring_sigma",
                     "w_noise"):
            if getattr(self, name) < 0:
                raise ParamsError(f"{name} must not be negative")
        for name in ("widths_p", "widths_n"):
            widths = getattr(self, name)
            if len(widths) != design.LEVELS_PER_CYCLE or min(widths) <= 0:
                raise ParamsError(f"{name}: ten positive level widths")
            if abs(sum(widths) - design.LEVELS_PER_CYCLE) > 1e-6 * design.LEVELS_PER_CYCLE:
                raise ParamsError(f"{name}: the widths must add up to a ring period of ten levels")
        if len(self.kick) != 2 * KICK_HARMONICS:
            raise ParamsError(f"kick: {2 * KICK_HARMONICS} coefficients (cosine and sine of each harmonic)")

    # DERIVED
    @property
    def k(self):
        """K = 10 T_w d(f_p - f_n)/dVint, levels per volt, with its sign (straight-line fit)."""
        return tuning_gain(self.vint, self.f_p, self.f_n)

    @property
    def gain(self):
        """The model's own inter-stage gain G_m = K (1 - p) s, levels per volt of residue."""
        return self.k * (1 - self.p) * self.s

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_dict(cls, values):
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in values and name != "sources"]
        if missing:
            raise ParamsError(f"missing parameters: {', '.join(missing)}")
        unknown = [name for name in values if name not in names]
        if unknown:
            raise ParamsError(f"unknown parameters: {', '.join(unknown)}")
        converted = {}
        for name, value in values.items():
            if name == "sources":
                if not isinstance(value, dict):
                    raise ParamsError("sources must be a table of parameter names")
            elif isinstance(value, list):
                value = tuple(value)
            elif isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParamsError(f"{name}: not a number or list of numbers ({value!r})")
            converted[name] = value
        return cls(**converted)

    @classmethod
    def from_json(cls, text):
        try:
            values = json.loads(text)
        except json.JSONDecodeError as error:
            raise ParamsError(f"parameters are not JSON: {error}") from None
        if not isinstance(values, dict):
            raise ParamsError("parameters must be a JSON object")
        return cls.from_dict(values)


def tuning_gain(vint, f_p, f_n):
    """K of a tuning curve: straight-line slope of f_p - f_n over the window, levels per volt."""
    slope, _ = readout.line_fit(vint, np.subtract(f_p, f_n))
    return readout.gain_levels_per_volt(slope, design.T_WINDOW)


@dataclass
class Record:
    dsar: np.ndarray           # SAR codes 0..31
    dvco: np.ndarray           # unwrapped phase advance, levels
    ovr: np.ndarray            # over-range flag
    mean: np.ndarray           # running mean used to unwrap, levels
    vint: np.ndarray           # V, after ns1


# TUNING CURVE
# A quadratic through the transistor points keeps sign and curvature; beyond the points the
# curve goes on straight with its end slope, so an over-range input stays monotonic.

class TuningCurve:
    def __init__(self, vint, frequency):
        self.low, self.high = float(vint[0]), float(vint[-1])
        self.poly = np.polyfit(vint, frequency, 2)
        self.slope = np.polyder(self.poly)

    def __call__(self, v):
        if v < self.low:
            return np.polyval(self.poly, self.low) + np.polyval(self.slope, self.low) * (v - self.low)
        if v > self.high:
            return np.polyval(self.poly, self.high) + np.polyval(self.slope, self.high) * (v - self.high)
        return np.polyval(self.poly, v)


# READOUT HELPERS, as the logic does them

def lfsr_slots(count, seed=LFSR_SEED):
    """Cycle of ph_clk in each conversion: a 15-bit LFSR stepped three times a conversion."""
    state, slots = seed, []
    for _ in range(count):
        low = state & 0b111
        slots.append(1 if low == 0 else low + 2)
        for _ in range(3):
            state = ((state << 1) & 0x7FFF) | (((state >> 14) ^ (state >> 13)) & 1)
    return slots


def boundaries(widths):
    """Phase within a ring period, in levels, at which each of the ten states begins."""
    widths = np.asarray(widths, dtype=float)
    return np.concatenate(([0.0], np.cumsum(widths[:-1]))) * design.LEVELS_PER_CYCLE / widths.sum()


def state(phase, starts):
    """Tap state and count of a ring at PHASE (levels): the state whose span holds the phase."""
    cycle = math.floor(phase / design.LEVELS_PER_CYCLE)
    inside = phase - cycle * design.LEVELS_PER_CYCLE
    return design.LEVELS_PER_CYCLE * cycle + int(np.searchsorted(starts, inside, side="right")) - 1


# WINDOW TRANSIENT
# Each ring's advance over a window moves with its phase when the window opens: h(phi), a short
# Fourier series over the ring period. Both rings are the same circuit, so one h serves both, and a
# window's error in the difference is w = h(phi_p) - h(phi_n).

def kick_terms(phase):
    """Cosine and sine of each harmonic of the opening phase (levels), as columns."""
    angle = 2 * np.pi * np.asarray(phase, dtype=float)[..., None] / design.LEVELS_PER_CYCLE
    harmonics = np.arange(1, KICK_HARMONICS + 1)
    return np.stack((np.cos(harmonics * angle), np.sin(harmonics * angle)), axis=-1).reshape(
        *np.shape(phase), 2 * KICK_HARMONICS)


def kick(coefficients, phase):
    """h(phi): one ring's phase kick in levels at its opening phase."""
    return kick_terms(phase) @ np.asarray(coefficients, dtype=float)


def fit_kick(phase_p, phase_n, w):
    """Least-squares h from windows' opening phases and errors: coefficients and the rms left over,
    with the fit's degrees of freedom taken out."""
    phase_p, phase_n, w = (np.asarray(a, dtype=float) for a in (phase_p, phase_n, w))
    if not len(phase_p) == len(phase_n) == len(w):
        raise ParamsError("kick fit: opening phases and errors of unequal length")
    terms = kick_terms(phase_p) - kick_terms(phase_n)
    free = len(w) - terms.shape[1]
    if free < terms.shape[1]:
        raise ParamsError(f"kick fit: {len(w)} windows, too few for {terms.shape[1]} coefficients")
    if not np.all(np.isfinite(terms)) or not np.all(np.isfinite(w)):
        raise ParamsError("kick fit: a phase or an error is not finite")
    coefficients = np.linalg.lstsq(terms, w, rcond=None)[0]
    left = w - terms @ coefficients
    return tuple(float(c) for c in coefficients), float(math.sqrt(np.sum(left ** 2) / free))


def centred40(value):
    wrapped = value % design.STATES
    return wrapped - design.STATES if wrapped >= design.STATES // 2 else wrapped


class Converter:
    """One converter at one corner: its mismatch is drawn once, from the seed."""

    def __init__(self, params, seed=1):
        self.params = params
        draw = np.random.default_rng(seed)
        units = (16, 8, 4, 2, 1, 1)

        # BIT WEIGHTS
        # each unit of a bit drawn apart: the bit's capacitance moves by sigma_u / sqrt(units)
        def drawn(caps):
            return np.array([c * (1 + params.unit_sigma * draw.standard_normal(n).mean())
                             for c, n in zip(caps, units)])

        caps_p = drawn(params.bit_caps_p)
        caps_n = drawn(params.bit_caps_n)
        top_p = sum(params.bit_caps_p) / params.alpha
        top_n = sum(params.bit_caps_n) / params.alpha
        self.top_p, self.top_n = top_p, top_n
        # a bit moves tp down by vref Cb/Ctop and tn up by the same on its side
        self.weights = params.vref * (caps_p[:5] / top_p + caps_n[:5] / top_n)
        self.shift = params.vref * caps_p[5] / top_p      # P termination unit drops as smp falls
        self.levels = [sum(self.weights[4 - bit] for bit in range(5) if code >> bit & 1)
                       for code in range(2 ** design.BITS)]
        self.sampled = self.levels[SAMPLED_CODE]

        # OFFSETS
        self.cmp_offset = params.cmp_offset_sigma * draw.standard_normal()
        self.pair_offset = params.pair_offset_sigma * draw.standard_normal()
        self.ring_p = 1 + params.ring_sigma * draw.standard_normal()
        self.ring_n = 1 + params.ring_sigma * draw.standard_normal()
        self.curve_p = TuningCurve(params.vint, params.f_p)
        self.curve_n = TuningCurve(params.vint, params.f_n)

        # KT/C, differential variances
        # Sampling and the reset of C1 leave kT/C on a plate tied to a source. Charge sharing between two
        # floating plates leaves kT Cseries in the loop alone, kT Cseries / C^2 on each plate.
        kt = BOLTZMANN * (params.temp_c + 273.15)
        self.kt_sample = 2 * kt / top_p
        self.kt_c1 = 2 * kt / params.c1
        self.kt_share = 2 * kt * top_p / (params.c1 * (top_p + params.c1))
        self.kt_dump = 2 * kt * params.c1 / (params.c2 * (params.c1 + params.c2))

    def run(self, vin, seed=2, ns0=True, phase_seed=None, quiet=False):
        """Convert the differential inputs vin (V), one a conversion, from reset.

        seed draws the noise; phase_seed, if given, draws the rings' phases at the start, so that
        calibration runs can vary the readout pattern alone. ns0 = False holds the residue off C1, a
        record that the logic cannot take, which shows the VCO stage's own variance alone.
        quiet = True leaves out every noise source, as a transient run of the transistors does; the
        window transient stays, because the transistors make it without noise.
        """
        params = self.params
        noise = np.random.default_rng(seed)
        count = len(vin)
        slots = lfsr_slots(count + 1)
        phases = np.random.default_rng(phase_seed).uniform(0, design.STATES, 2) if phase_seed is not None \
            else np.zeros(2)
        phase_p, phase_n = phases

        # one row of draws a conversion, so a longer run repeats a shorter one's noise
        draws = noise.standard_normal((count, 11)) * (not quiet)
        sample_noise = math.sqrt(self.kt_sample) * draws[:, 0]
        c1_noise = math.sqrt(self.kt_c1) * draws[:, 1]
        share_noise = math.sqrt(self.kt_share) * draws[:, 2]
        dump_noise = math.sqrt(self.kt_dump) * draws[:, 3]
        decision_noise = params.cmp_noise * draws[:, 4:9]
        ring_noise = params.vco_noise / math.sqrt(2) * draws[:, 9:11]
        # the part of w that the kick's fit leaves, a stream of its own that quiet keeps
        window_error = params.w_noise / math.sqrt(2) * np.random.default_rng([seed, 1]).standard_normal((count, 2))

        dsar = np.zeros(count, dtype=int)
        dvco = np.zeros(count, dtype=int)
        ovr = np.zeros(count, dtype=bool)
        means = np.zeros(count)
        vints = np.zeros(count)
        vint = 0.0
        mean = 0                                   # fixed point, 6 fraction bits
        flagged = False
        idle_p, idle_n = params.f_idle_p * self.ring_p, params.f_idle_n * self.ring_n

        levels = self.levels
        starts_p, starts_n = boundaries(params.widths_p), boundaries(params.widths_n)
        kicked = any(params.kick)
        harmonics = [(m + 1, params.kick[2 * m], params.kick[2 * m + 1]) for m in range(KICK_HARMONICS)]

        def ring_kick(phase):
            angle = 2 * math.pi * phase / design.LEVELS_PER_CYCLE
            return sum(a * math.cos(m * angle) + b * math.sin(m * angle) for m, a, b in harmonics)

        def read():
            return (state(phase_p, starts_p) - state(phase_n, starts_n)) % design.STATES

        # phases advance in idle up to the first readout
        last_read = slots[0] * T_CYCLE
        phase_p += design.LEVELS_PER_CYCLE * idle_p * last_read
        phase_n += design.LEVELS_PER_CYCLE * idle_n * last_read
        difference = read()

        for n in range(count):
            # STAGE 1: sampling, SAR, passive integration
            sampled = vin[n] + sample_noise[n]
            feedback = params.g * vint + self.cmp_offset
            code = 0
            for trial in range(5):
                bit = 1 << (4 - trial)
                top = sampled - (levels[code | bit] - self.sampled) - self.shift
                if top + feedback + decision_noise[n, trial] > 0:
                    code |= bit
            residue = sampled - (levels[code] - self.sampled) - self.shift
            if ns0:
                v1 = params.s * residue + (1 - params.s) * c1_noise[n] + share_noise[n]
            else:
                v1 = c1_noise[n]
            vint = params.p * vint + (1 - params.p) * v1 + dump_noise[n]
            vints[n] = vint

            # STAGE 2: idle to the window, the window, idle to the next readout
            window = WINDOW_START - slots[n] * T_CYCLE
            after = T_CONVERSION - WINDOW_START + slots[n + 1] * T_CYCLE
            tuned = vint + self.pair_offset
            phase_p += design.LEVELS_PER_CYCLE * idle_p * window
            phase_n += design.LEVELS_PER_CYCLE * idle_n * window
            if kicked:
                phase_p, phase_n = phase_p + ring_kick(phase_p), phase_n + ring_kick(phase_n)
            phase_p += design.LEVELS_PER_CYCLE * (idle_p * (after - design.T_WINDOW)
                                                  + self.ring_p * self.curve_p(tuned) * design.T_WINDOW)
            phase_n += design.LEVELS_PER_CYCLE * (idle_n * (after - design.T_WINDOW)
                                                  + self.ring_n * self.curve_n(tuned) * design.T_WINDOW)
            phase_p += ring_noise[n, 0] + window_error[n, 0]
            phase_n += ring_noise[n, 1] + window_error[n, 1]
            now = read()
            advance = (now - difference) % design.STATES
            difference = now

            # UNWRAP AROUND THE RUNNING MEAN, OVER-RANGE
            mean_level = (mean + 32) >> 6
            deviation = centred40(advance - mean_level)
            level = mean_level + deviation
            end_code = code in (0, 2 ** design.BITS - 1)
            flagged = end_code and (flagged or abs(deviation) > LINEAR)
            if not end_code:
                step = (level << 6) - mean
                mean += (step + (15 if step < 0 else 0)) >> 4
                mean = max(-MEAN_LIMIT, min(MEAN_LIMIT, mean))
            dsar[n], dvco[n], ovr[n], means[n] = code, level, flagged, mean_level
        return Record(dsar, dvco, ovr, means, vints)


# RECONSTRUCTION

def combine(record, alpha, p, gain):
    """y[n] = alpha V(dsar[n]) + (dvco[n] - p dvco[n-1]) / G, in volts, from the second code on.

    Over range, dvco is held at the end of the linear range on the side of the SAR's end code.
    """
    if gain == 0 or not math.isfinite(gain):
        raise ParamsError("the inter-stage gain must be finite and non-zero")
    dvco = record.dvco.astype(float).copy()
    side = np.where(record.dsar == 0, -1, 1)
    dvco[record.ovr] = (record.mean + side * LINEAR)[record.ovr]
    sar = alpha * design.sar_volts(record.dsar.astype(float))
    return sar[1:] + (dvco[1:] - p * dvco[:-1]) / gain


# CALIBRATION
# The logic takes plain zero-input conversions, ns0 in every one. d2 = (1 - p z^-1) dvco holds G times
# the residue, which follows alpha V(dsar), and the VCO stage's own error (the readout through the
# level widths, the rings' noise), which no SAR code predicts. The own variance is what is left of
# var(d2) once its part along alpha V(dsar) is taken out, so from one record
#   G^2 = (var(d2) - var_own) / var(alpha V(dsar));  p is given, the design's sign is kept.

def estimate_gain(record, alpha, p):
    """Inter-stage gain from a record of zero-input conversions, and the VCO stage's own variance
    in d2 (levels^2)."""
    if len(record.dsar) < 100 or len(record.dvco) != len(record.dsar):
        raise ParamsError("a calibration record needs at least 100 conversions of both codes")
    d2 = record.dvco[1:] - p * record.dvco[:-1]
    sar = alpha * design.sar_volts(record.dsar[1:].astype(float))
    d2, sar = d2 - d2.mean(), sar - sar.mean()
    sar_power, d2_power = float(sar @ sar), float(d2 @ d2)
    if sar_power <= 0 or d2_power <= 0:
        raise ParamsError("the calibration record holds no SAR activity or no VCO activity")
    along = float(d2 @ sar) ** 2 / sar_power
    # a chance correlation of unrelated codes explains about 1/N of var(d2)
    if along < 25 / len(d2) * d2_power:
        raise ParamsError("no variance of dvco follows the SAR codes")
    return math.sqrt(along / sar_power), (d2_power - along) / len(d2)


# RECORDS

CALIBRATION_SAMPLES = 5000
CALIBRATION_SEED = 10
CALIBRATION_DRAWS = 8                     # starting phases of the rings and noise streams
SINE_SAMPLES = 8192
SINE_AMPLITUDE = 10 ** (-3 / 20)          # -3 dBFS
BANDWIDTH = 250e3
SINE_TARGET = 60e3


def calibrate(converter, seed=CALIBRATION_SEED, phase_seed=None):
    """G^ from 5000 zero-input conversions as the logic takes them, and the record."""
    record = converter.run(np.zeros(CALIBRATION_SAMPLES), seed=seed, phase_seed=phase_seed)
    gain, _ = estimate_gain(record, converter.params.alpha, converter.params.p)
    return gain, record


def worst_error_pct(gains, gain_t):
    """Largest error of the estimates against G_t, either sign, in %."""
    return 100 * max(abs(gain - gain_t) for gain in gains) / abs(gain_t)


def sine(samples, amplitude, signal_bin, settle=64):
    """Coherent differential sine in volts, with settling conversions ahead of the record."""
    n = np.arange(-settle, samples)
    return amplitude * design.FULL_SCALE * np.sin(2 * np.pi * signal_bin * n / samples)


def sine_record(converter, gain, amplitude=SINE_AMPLITUDE, samples=SINE_SAMPLES, seed=20, settle=64):
    """y over a coherent sine, the settling conversions and the first code left out."""
    signal_bin = spectrum.coherent_bin(samples, design.F_S, SINE_TARGET)
    record = converter.run(sine(samples, amplitude, signal_bin, settle + 1), seed=seed)
    y = combine(record, converter.params.alpha, converter.params.p, gain)
    return y[settle:], signal_bin, record


def sndr(converter, gain, amplitude=SINE_AMPLITUDE, samples=SINE_SAMPLES, seed=20):
    y, signal_bin, _ = sine_record(converter, gain, amplitude, samples, seed)
    return spectrum.sndr_db(y, signal_bin, design.F_S, BANDWIDTH)


def dc_transfer(converter, gain, inputs, conversions=48, settle=16, seed=30):
    """Mean y and over-range share at each DC input (FS units), from reset at each point."""
    means, flags = [], []
    for index, vin in enumerate(inputs):
        record = converter.run(np.full(conversions, vin * design.FULL_SCALE), seed=seed + index)
        y = combine(record, converter.params.alpha, converter.params.p, gain)
        means.append(float(np.mean(y[settle:])) / design.FULL_SCALE)
        flags.append(float(np.mean(record.ovr[settle + 1:])))
    return np.array(means), np.array(flags)


# FIGURES OF THE MODEL BENCH

def evaluate(params, gain_t, seed=1, phase_seed=1):
    """SNDR after calibration, and the calibrated and model gains against the transistor gain G_t."""
    if gain_t == 0 or not math.isfinite(gain_t):
        raise ParamsError("the transistor gain must be finite and non-zero")
    converter = Converter(params, seed=seed)
    gain_hat, main = calibrate(converter, phase_seed=phase_seed)
    upper = np.bincount(main.dsar, minlength=2 ** design.BITS)

    # the row's draw and more draws of the rings' starting phases and of the noise
    draws = [gain_hat] + [calibrate(converter, seed=CALIBRATION_SEED + 3 * draw, phase_seed=phase_seed + draw)[0]
                          for draw in range(1, CALIBRATION_DRAWS)]
    return {
        "sndr_db": sndr(converter, gain_hat),
        "gain_estimate": gain_hat,
        "gain_model": params.gain,
        "gain_estimate_error_pct": 100 * abs(gain_hat - gain_t) / abs(gain_t),
        "gain_agreement_pct": 100 * abs(params.gain - gain_t) / abs(gain_t),
        "gain_estimate_logic_error_pct": worst_error_pct(draws, gain_t),
        "zero_upper_share": float(upper[16] / len(main.dsar)),
        "zero_dvco_mean": float(np.mean(main.dvco)),
    }


# SNDR BY TERM
# Each term's in-band power is what the model loses when that term alone is taken out of it, over
# a few noise seeds with the DAC mismatch of the row's seed. Taken out one at a time, the terms
# leave a remainder: the readout's quantization with the tuning curve's bend and what the terms do
# together. The gain error is what the calibrated G^ adds over the model's own G.

SIGNAL_POWER = (SINE_AMPLITUDE * design.FULL_SCALE) ** 2 / 2
SPLIT_SEEDS = (20, 21, 22, 23)


# each term as the parameters that take it out
TERM_SWITCHES = {
    "kT/C": dict(temp_c=-273.15),
    "DAC mismatch": dict(unit_sigma=0.0),
    "comparator": dict(cmp_noise=0.0),
    "VCO thermal": dict(vco_noise=0.0),
    "window transient w": dict(kick=(0.0,) * (2 * KICK_HARMONICS), w_noise=0.0),
    "readout widths": dict(widths_p=(1.0,) * design.LEVELS_PER_CYCLE, widths_n=(1.0,) * design.LEVELS_PER_CYCLE),
}


def in_band_error(params, gain, seed=1, noise_seeds=SPLIT_SEEDS):
    """In-band noise and distortion power (V^2) of the -3 dBFS sine, from its SNDR, over noise seeds."""
    converter = Converter(params, seed=seed)
    return float(np.mean([SIGNAL_POWER / 10 ** (sndr(converter, gain, seed=noise) / 10) for noise in noise_seeds]))


def split_by_term(params, gain_hat, seed=1):
    """In-band power of each term (V^2), the remainder, the gain error and the total."""
    every = in_band_error(params, params.gain, seed)
    split = {name: every - in_band_error(replace(params, **switch), params.gain, seed)
             for name, switch in TERM_SWITCHES.items()}
    split["quantization and remainder"] = every - sum(split.values())
    split["total"] = in_band_error(params, gain_hat, seed)
    split["gain error"] = split["total"] - every
    return split


def seed_sweep(params, seeds, phase_seed=1):
    """SNDR after calibration for each DAC-mismatch and offset seed."""
    result = []
    for seed in seeds:
        converter = Converter(params, seed=seed)
        gain_hat, _ = calibrate(converter, phase_seed=phase_seed)
        result.append(sndr(converter, gain_hat))
    return np.array(result)
