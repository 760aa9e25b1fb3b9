import math
from pathlib import Path

import numpy as np

from vcomash import chain, combine, design, readout

# RECORD OF A PIECE RUN
WAVE = "piece_wave.txt"
CODES = "codes.txt"
SCHEDULE = "piece.txt"
LOG = "run.log"
SCHEDULE_KEYS = ("cycles", "conversions", "amplitude_fs", "phase_deg", "supply")
CONTROLS = ["v(xcore.smp_d)", "v(xcore.ns0_d)", "v(xcore.ns1_d)", "v(xcore.vco_en_d)", "v(xcore.ph_clk_d)"]
NODES = ["v(vinp_src)", "v(vinn_src)", "v(xcore.tp)", "v(xcore.tn)", "v(xcore.c2p)", "v(xcore.c2n)"]
TAPS = chain.TAPS
TAP_COLUMNS = {ring: [f"v(xcore.tap{ring}{tap})" for tap in range(TAPS)] for ring in "pn"}
MIN_ROWS = 6                  # code rows: K and c take two degrees of freedom, the offset rule needs spares

# CONVERSION TIMING
PERIOD = 1 / design.F_S       # 200 ns
EDGE_START = 0.1              # a control edge starts where it crosses this fraction of the supply
READ_MARGIN = 0.3e-9          # a node is read this long before the edge that ends its stage starts
READ_BEFORE = chain.READ_BEFORE   # D is timed between instants this long before consecutive windows
IDLE_SETTLE = chain.IDLE_SETTLE   # a ring's idle rate is taken from whole periods this long after a window
RING_SPAN = 20e-9             # the idle high level of a ring: highest tap over this span before a reading
FIRST_IDLE = PERIOD - design.T_WINDOW - IDLE_SETTLE   # idle before the first window, as long as the others

# ALIGNMENT
# Code rows are matched to conversions by the offset whose error, less its mean, has the smallest
# rms; the next best offset must have at least CLEAR times that rms, or the record fails. The mean
# is left out because a fixed residue shift (the half-LSB termination step, charge injection) is
# common to every offset and labels none of them.
CLEAR = 2.0

# SHAPING TO THE OUTPUT
OSR = 10
UNSHAPED = [1.0]
SHAPED = [1.0, -design.P]                                   # (1 - p z^-1)
DIFFERENCED = list(np.convolve([1.0, -1.0], SHAPED))        # (1 - z^-1)(1 - p z^-1)


class StageError(ValueError):
    """A record that cannot be measured."""


# FILES

def read_run(folder):
    """Wave table, code rows, schedule and analysis CPU seconds of one piece run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StageError(f"{folder}: no such run folder")
    try:
        wave = readout.read_columns(folder / WAVE)
        readout.require_columns(wave, CONTROLS + NODES + TAP_COLUMNS["p"] + TAP_COLUMNS["n"])
    except OSError as error:
        raise StageError(f"{folder / WAVE}: {error.strerror}") from None
    except readout.ReadoutError as error:
        raise StageError(f"{folder / WAVE}: {error}") from None
    try:
        rows = combine.read_codes(folder / CODES)
        cpu = combine.read_cpu_seconds(folder / LOG)
    except combine.CodesError as error:
        raise StageError(str(error)) from None
    if len(rows) < MIN_ROWS:
        raise StageError(f"{folder / CODES}: {len(rows)} code rows, fewer than {MIN_ROWS}")
    try:
        schedule = chain.read_points(folder / SCHEDULE, SCHEDULE_KEYS)
    except chain.ChainError as error:
        raise StageError(str(error)) from None
    if not 1.0 < schedule["supply"] < 2.5 or not 0 < schedule["amplitude_fs"] <= 1.2:
        raise StageError(f"{folder / SCHEDULE}: supply {schedule['supply']:g} V or amplitude "
                         f"{schedule['amplitude_fs']:g} FS out of range")
    return {"wave": wave, "rows": rows, "schedule": schedule, "cpu_s": cpu, "folder": folder}


# CONVERSION INSTANTS

def edge_after(time, signal, level, edge, after, before):
    """First crossing of LEVEL in (after, before), or None."""
    found = readout.crossings(time, signal, level, edge)
    found = found[(found > after) & (found < before)]
    return float(found[0]) if len(found) else None


def conversion_instants(wave, supply):
    """Instants of each conversion, one a rising edge of ns0_d: sampling (smp_d falling through
    supply/2, the last before ns0), ns0 and ns1 edges, the window's opening and closing (each
    where it crosses EDGE_START of the supply). A conversion whose window has not closed when the
    run ends is kept with close None; one that lacks any earlier instant fails."""
    time = wave["time"]
    low = EDGE_START * supply
    ns0 = readout.crossings(time, wave["v(xcore.ns0_d)"], low, "rise")
    if len(ns0) < 2:
        raise StageError(f"{len(ns0)} ns0 pulses in the record")
    smp_falls = readout.crossings(time, wave["v(xcore.smp_d)"], supply / 2, "fall")
    conversions = []
    for index, start in enumerate(ns0):
        before = smp_falls[(smp_falls < start) & (smp_falls > start - PERIOD)]
        ns1_fall = edge_after(time, wave["v(xcore.ns1_d)"], low, "fall", start, start + PERIOD / 4)
        opening = edge_after(time, wave["v(xcore.vco_en_d)"], low, "rise", start, start + PERIOD / 4)
        closing = edge_after(time, wave["v(xcore.vco_en_d)"], low, "fall", start, start + PERIOD) \
            if opening is not None else None
        missing = [name for name, value in (("sampling instant", before if len(before) else None),
                                            ("ns1 falling", ns1_fall), ("window opening", opening))
                   if value is None]
        if missing:
            raise StageError(f"conversion with ns0 at {start * 1e9:.3f} ns: no {', '.join(missing)}")
        if not before[-1] < start < ns1_fall < opening:
            raise StageError(f"conversion with ns0 at {start * 1e9:.3f} ns: edges out of order")
        conversions.append({"index": index, "t_smp": float(before[-1]), "t_ns0": float(start),
                            "t_ns1": ns1_fall, "t_open": opening, "t_close": closing})
    return conversions


def node_values(wave, conversions):
    """x at the sampling instant, r just before ns0 and Vint just before the window opens, and the
    input's slope at the sampling instant (V/s)."""
    time = wave["time"]
    vin = wave["v(vinp_src)"] - wave["v(vinn_src)"]
    top = wave["v(xcore.tp)"] - wave["v(xcore.tn)"]
    vint = wave["v(xcore.c2p)"] - wave["v(xcore.c2n)"]
    t_smp = np.array([c["t_smp"] for c in conversions])
    slope = np.gradient(vin, time)
    return {
        "x": np.interp(t_smp, time, vin),
        "slope": np.interp(t_smp, time, slope),
        "r": np.interp([c["t_ns0"] - READ_MARGIN for c in conversions], time, top),
        "vint": np.interp([c["t_open"] - READ_MARGIN for c in conversions], time, vint),
    }


# RING PHASE
# A ring idles at one rate between windows, so its phase at an idle instant is taken from a whole
# period of tap 0's rising crossings in that idle stretch (uneven crossings within a period do not
# move it) and the period's rate, as chain.ring_phase does; the period nearest the instant that
# lies wholly in the stretch is used.

def idle_stretches(conversions, first):
    """(start, end) of the idle before each window: from IDLE_SETTLE after the previous window
    closes (FIRST for the first) to the opening."""
    stretches = []
    for index, conversion in enumerate(conversions):
        previous = conversions[index - 1]["t_close"] if index else None
        start = first if previous is None else previous + IDLE_SETTLE
        stretches.append((start, conversion["t_open"]))
    return stretches


def tap_threshold(time, taps, instants, span=RING_SPAN):
    """Half the lowest idle high level of a ring: the highest tap over SPAN before each instant.
    The taps swing from ground to the ring's supply, which is lowest in the idle."""
    time = np.asarray(time, dtype=float)
    highs = []
    for at in instants:
        inside = (time >= at - span) & (time <= at)
        if np.count_nonzero(inside) < 2:
            raise StageError(f"no samples of the taps before {at * 1e9:.3f} ns")
        highs.append(max(float(np.max(np.asarray(tap)[inside])) for tap in taps))
    return 0.5 * min(highs)


def idle_phase(times, levels, at, stretch):
    """Phase in levels at AT, from the whole period (ten crossings from a tap-0 rising crossing)
    inside STRETCH that lies nearest AT."""
    start, end = stretch
    anchors = np.nonzero(levels == 0)[0]
    anchors = anchors[anchors >= chain.LEVELS]
    best = None
    for last in anchors:
        first = last - chain.LEVELS
        if times[first] < start or times[last] > end:
            continue
        distance = max(times[first] - at, at - times[last], 0.0)
        if best is None or distance < best[0]:
            best = (distance, first, last)
    if best is None:
        raise StageError(f"no whole idle period between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    _, first, last = best
    rate = chain.LEVELS / (times[last] - times[first])
    return float(levels[0] + first + rate * (at - times[first]))


def ring_phases(wave, ring, instants, stretches, threshold_instants):
    """Phase of one ring at each instant, each within its idle stretch."""
    time = wave["time"]
    taps = [wave[name] for name in TAP_COLUMNS[ring]]
    threshold = tap_threshold(time, taps, threshold_instants)
    start = min(stretch[0] for stretch in stretches) - RING_SPAN
    running = time >= start
    try:
        times, levels = chain.ring_events(time[running], [tap[running] for tap in taps], threshold)
    except chain.ChainError as error:
        raise StageError(f"ring {ring}: {error}") from None
    phases = []
    for at, stretch in zip(instants, stretches):
        try:
            phases.append(idle_phase(times, levels, at, stretch))
        except StageError:
            phases.append(math.nan)
    return np.array(phases)


def stretch_of(at, stretches, conversions):
    """The idle stretch that holds the instant AT: the one before the first window that opens after
    it. An instant inside a window fails."""
    for index, conversion in enumerate(conversions):
        if at < conversion["t_open"]:
            closing = conversions[index - 1]["t_close"] if index else None
            if index and (closing is None or at <= closing):
                break
            return stretches[index]
    raise StageError(f"readout at {at * 1e9:.3f} ns lies in no idle stretch")


def phase_difference(wave, instants, stretches, conversions):
    """phase_p - phase_n at each instant, in levels."""
    readings = [conversion["t_open"] - READ_BEFORE for conversion in conversions]
    return ring_phases(wave, "p", instants, stretches, readings) - \
        ring_phases(wave, "n", instants, stretches, readings)


def window_advances(wave, conversions, first):
    """D[c]: advance of phase_p - phase_n between READ_BEFORE before window c opens and READ_BEFORE
    before the next opens; NaN for the last window. The stretches of both instants are used."""
    stretches = idle_stretches(conversions, first)
    instants = [conversion["t_open"] - READ_BEFORE for conversion in conversions]
    difference = phase_difference(wave, instants, stretches, conversions)
    return np.append(np.diff(difference), np.nan), stretches


def readout_instants(wave, supply, conversions, stretches):
    """ph_clk_d rising instants (supply/2) and the idle stretch of each."""
    instants = readout.crossings(wave["time"], wave["v(xcore.ph_clk_d)"], supply / 2, "rise")
    instants = instants[instants < conversions[-1]["t_open"]]
    if len(instants) < 2:
        raise StageError(f"{len(instants)} readouts before the last window")
    return list(instants), [stretch_of(at, stretches, conversions) for at in instants]


# ALIGNMENT

def best_offset(errors, clear=CLEAR):
    """Offset whose errors (offset -> sequence), less their mean, have the smallest rms; fails
    unless the next best has at least CLEAR times that rms."""
    if len(errors) < 2:
        raise StageError(f"{len(errors)} possible offset of the code rows: none to compare it with")
    spread = {offset: float(np.std(np.asarray(values, dtype=float))) for offset, values in errors.items()}
    if not all(math.isfinite(value) for value in spread.values()):
        raise StageError("an offset's errors are not finite")
    ranked = sorted(spread, key=spread.get)
    best, second = ranked[0], ranked[1]
    if spread[second] < clear * spread[best]:
        raise StageError(f"code rows: offset {best} ({spread[best]:.4g} rms) is not clearly better than "
                         f"offset {second} ({spread[second]:.4g} rms); {clear:g} times is required")
    return best, spread


def residue_errors(x, r, dsar, offset):
    """x - alpha V(dsar) - r with row j taken as conversion j + offset."""
    take = np.arange(len(dsar)) + offset
    return x[take] - design.ALPHA * design.sar_volts(np.asarray(dsar)) - r[take]


def align_codes(x, r, dsar):
    """Conversion offset of the first code row, by the residue error."""
    offsets = range(0, len(x) - len(dsar) + 1)
    return best_offset({offset: residue_errors(x, r, dsar, offset) for offset in offsets})


def readout_offsets(advances, dvco):
    """Offsets of the first dvco row among the readout advances that hold a phase for every row."""
    return [offset for offset in range(0, len(advances) - len(dvco) + 1)
            if np.all(np.isfinite(advances[offset:offset + len(dvco)]))]


def align_readouts(advances, dvco, offsets):
    """Offset of the first dvco row among the readout advances, of the OFFSETS given."""
    return best_offset({offset: np.asarray(dvco) - advances[offset:offset + len(dvco)] for offset in offsets})


# TERMS

def integrator_errors(vint, r, take):
    """e_i[n] = Vint[n] - p Vint[n-1] - (1 - p) s r[n] at conversions TAKE (each above 0)."""
    take = np.asarray(take)
    if np.any(take < 1):
        raise StageError("e_i of a conversion needs the one before it")
    return vint[take] - design.P * vint[take - 1] - (1 - design.P) * design.S * r[take]


def window_fit(advance, vint):
    """K, c and w = D - K Vint - c, least squares; the rms of w with the fit's two degrees of
    freedom taken out."""
    advance = np.asarray(advance, dtype=float)
    vint = np.asarray(vint, dtype=float)
    if len(advance) != len(vint) or len(advance) < 3:
        raise StageError("the window fit needs three windows or more")
    if np.ptp(vint) < 1e-3:
        raise StageError(f"Vint spans {np.ptp(vint) * 1e3:.3f} mV over the windows, under 1 mV")
    gain, offset = np.polyfit(vint, advance, 1)
    w = advance - (gain * vint + offset)
    return float(gain), float(offset), w, float(np.sqrt(np.sum(w ** 2) / (len(w) - 2)))


def inband_factor(fir, osr=OSR):
    """In-band share of white noise through the FIR (coefficients of z^0, z^-1, ...):
    (1/pi) times the integral of |H|^2 over 0..pi/OSR, from the FIR's autocorrelation."""
    fir = np.asarray(fir, dtype=float)
    if fir.ndim != 1 or len(fir) == 0 or osr < 1:
        raise StageError("an FIR and an OSR of 1 or more are needed")
    band = math.pi / osr
    correlation = np.correlate(fir, fir, "full")[len(fir) - 1:]
    lags = np.arange(1, len(correlation))
    return float((correlation[0] * band + 2 * np.sum(correlation[1:] * np.sin(lags * band) / lags)) / math.pi)


def pearson(a, b):
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if len(a) != len(b) or len(a) < 3:
        raise StageError("a correlation needs three pairs or more")
    if np.std(a) == 0 or np.std(b) == 0:
        return 0.0
    return float(np.corrcoef(a, b)[0, 1])


def referred(name, sequence, volts_per_unit, fir, x, signal_power, fitted=1):
    """A term referred to y: rms of its white source in V (FITTED degrees of freedom taken out),
    its in-band power through FIR, the SNDR that the term alone allows, and its correlation with
    x and x^2."""
    sequence = np.asarray(sequence, dtype=float)
    if len(sequence) <= fitted:
        raise StageError(f"{name}: {len(sequence)} values for {fitted} fitted degrees of freedom")
    centred = sequence - np.mean(sequence)
    rms = float(np.sqrt(np.sum(centred ** 2) / (len(centred) - fitted))) * abs(volts_per_unit)
    factor = inband_factor(fir)
    power = rms ** 2 * factor
    return {
        f"{name}_y_rms_uv": rms * 1e6,
        f"{name}_inband_factor": factor,
        f"{name}_inband_v2": power,
        f"{name}_sndr_alone_db": 10 * math.log10(signal_power / power) if power > 0 else math.inf,
        f"{name}_corr_x": pearson(sequence, x),
        f"{name}_corr_x2": pearson(sequence, np.asarray(x) ** 2),
    }


def residue_fit(e_r, x, slope):
    """e_r = e0 + g x + tau dx/dt by least squares: the offset (V), the gain error g, the sampling
    delay tau (s) behind smp_d's mid-supply crossing (a later sample takes x + tau dx/dt, whose
    residue is larger), and what is left. An SNDR fits the signal's amplitude and phase, so a gain
    error and a delay of the sampled input cost it nothing; the rest does."""
    e_r = np.asarray(e_r, dtype=float)
    basis = np.column_stack([np.ones(len(e_r)), np.asarray(x, dtype=float), np.asarray(slope, dtype=float)])
    if len(e_r) < 5 or np.linalg.matrix_rank(basis / np.max(np.abs(basis), axis=0)) < 3:
        raise StageError("the residue fit needs five conversions or more, with x and its slope varying apart")
    scale = np.max(np.abs(basis), axis=0)
    coefficients = np.linalg.lstsq(basis / scale, e_r, rcond=None)[0] / scale
    rest = e_r - basis @ coefficients
    return {"offset": float(coefficients[0]), "gain": float(coefficients[1]), "delay": float(coefficients[2]),
            "rest": rest, "rms": float(np.sqrt(np.sum(rest ** 2) / (len(e_r) - 3)))}


def stage_errors(run):
    """Per conversion table and figures of one run (from read_run)."""
    wave, rows, schedule = run["wave"], run["rows"], run["schedule"]
    supply = schedule["supply"]
    conversions = conversion_instants(wave, supply)
    values = node_values(wave, conversions)
    x, r, vint = values["x"], values["r"], values["vint"]
    dsar = np.array([row.dsar for row in rows])
    dvco = np.array([row.dvco for row in rows], dtype=float)

    code_offset, code_spread = align_codes(x, r, dsar)
    take = np.arange(len(rows)) + code_offset
    if take[0] < 1:
        raise StageError("the first code row is the record's first conversion: e_i has no Vint before it")

    # window advances, timed in the idle before each window. The rings' idle settles over the first
    # conversions after reset; leading rows whose window cannot be timed from a whole idle period are
    # left out
    first = conversions[0]["t_open"] - FIRST_IDLE
    advance, stretches = window_advances(wave, conversions, first)
    steady = [k for k in range(len(take)) if np.all(np.isfinite(advance[take[k:]]))]
    if not steady:
        raise StageError("the run ends before the last recorded window's advance can be timed")
    skipped = steady[0]
    if len(take) - skipped < MIN_ROWS:
        raise StageError(f"{len(take) - skipped} code rows with timed windows, fewer than {MIN_ROWS}")
    rows, take, dsar, dvco = rows[skipped:], take[skipped:], dsar[skipped:], dvco[skipped:]

    # readouts: dvco against the timed advance between consecutive ph_clk instants; a readout in an
    # idle with no whole ring period has no phase, and no offset may use it
    instants, readout_stretches = readout_instants(wave, supply, conversions, stretches)
    phi = ring_phases(wave, "p", instants, readout_stretches,
                      [c["t_open"] - READ_BEFORE for c in conversions]) - \
        ring_phases(wave, "n", instants, readout_stretches, [c["t_open"] - READ_BEFORE for c in conversions])
    readout_advance = np.diff(phi)
    # the pairing follows from the code rows' conversions: the readouts either side of each window.
    # Where the readouts leave spares, the smallest-error offset must agree with it
    timed = int(np.searchsorted(instants, conversions[int(take[0])]["t_open"])) - 1
    candidates = readout_offsets(readout_advance, dvco)
    if timed not in candidates:
        raise StageError("the readouts either side of the recorded windows have no phase")
    if len(candidates) > 1:
        read_offset, read_spread = align_readouts(readout_advance, dvco, candidates)
        if read_offset != timed:
            raise StageError(f"readout offset {read_offset} by the smallest error, {timed} by the windows' timing")
    else:
        read_offset, read_spread = timed, {timed: float(np.std(dvco - readout_advance[timed:timed + len(dvco)]))}
    pairs = np.arange(len(rows)) + read_offset
    # the window of each row's conversion must lie between the row's two readouts
    for row, (conversion, pair) in enumerate(zip(take, pairs)):
        window = conversions[conversion]
        if not instants[pair] < window["t_open"] < instants[pair + 1]:
            raise StageError(f"code row {row}: window at {window['t_open'] * 1e9:.1f} ns lies outside "
                             f"its readouts at {instants[pair] * 1e9:.1f} and {instants[pair + 1] * 1e9:.1f} ns")

    e_r = r[take] - (x[take] - design.ALPHA * design.sar_volts(dsar))
    e_i = integrator_errors(vint, r, take)
    gain_k, offset_c, w, w_rms = window_fit(advance[take], vint[take])
    e_q_raw = dvco - readout_advance[pairs]
    e_q = e_q_raw - np.mean(e_q_raw)
    gain = gain_k * (1 - design.P) * design.S
    signal_power = (schedule["amplitude_fs"] * design.FULL_SCALE) ** 2 / 2

    count = len(rows)
    figures = {
        "conversions": count,
        "first_conversion": int(take[0]),
        "rows_skipped": skipped,
        "code_offset_rms_mv": code_spread[code_offset] * 1e3,
        "code_offset_next_rms_mv": sorted(code_spread.values())[1] * 1e3,
        "readout_offset_rms_levels": read_spread[read_offset],
        "readout_offset_next_rms_levels": sorted(read_spread.values())[1] if len(read_spread) > 1 else math.nan,
        "k_levels_per_v": gain_k,
        "c_levels": offset_c,
        "g_levels_per_v": gain,
        "e_r_mean_uv": float(np.mean(e_r)) * 1e6,
        "e_r_rms_uv": float(np.std(e_r, ddof=1)) * 1e6,
        "e_i_mean_uv": float(np.mean(e_i)) * 1e6,
        "e_i_rms_uv": float(np.std(e_i, ddof=1)) * 1e6,
        "w_rms_levels": w_rms,
        "e_q_mean_levels": float(np.mean(e_q_raw)),
        "e_q_rms_levels": float(np.std(e_q, ddof=1)),
        # the readout error e[n] of each reading is white (random ring phases at each readout), and
        # dvco carries e[n] - e[n-1]: half e_q's variance is e's
        "readout_rms_levels": float(np.std(e_q, ddof=1)) / math.sqrt(2),
        "signal_power_v2": signal_power,
    }
    xs = x[take]
    figures.update(referred("e_r", e_r, 1.0, UNSHAPED, xs, signal_power))
    fit = residue_fit(e_r, xs, values["slope"][take])
    figures["e_r_gain_pct"] = fit["gain"] * 100
    figures["e_r_delay_ps"] = fit["delay"] * 1e12
    figures["e_r_rest_rms_uv"] = fit["rms"] * 1e6
    figures.update(referred("e_r_rest", fit["rest"], 1.0, UNSHAPED, xs, signal_power, fitted=3))
    figures.update(referred("e_i", e_i, 1 / ((1 - design.P) * design.S), UNSHAPED, xs, signal_power))
    figures.update(referred("w", w, 1 / gain, SHAPED, xs, signal_power, fitted=2))
    readout_terms = referred("readout", e_q, 1 / (gain * math.sqrt(2)), DIFFERENCED, xs, signal_power)
    figures.update(readout_terms)
    for total_name, names in (("total", ("e_r", "e_i", "w", "readout")),
                              ("total_rest", ("e_r_rest", "e_i", "w", "readout"))):
        total = sum(figures[f"{name}_inband_v2"] for name in names)
        figures[f"{total_name}_inband_v2"] = total
        figures[f"{total_name}_sndr_alone_db"] = 10 * math.log10(signal_power / total) if total > 0 else math.inf
    figures["cpu_s"] = run["cpu_s"]

    table = []
    for row in range(count):
        c = int(take[row])
        table.append({
            "row": row, "conversion": c, "t_smp_ns": conversions[c]["t_smp"] * 1e9,
            "x_mv": x[c] * 1e3, "dsar": int(dsar[row]), "r_mv": r[c] * 1e3, "e_r_uv": e_r[row] * 1e6,
            "vint_mv": vint[c] * 1e3, "e_i_uv": e_i[row] * 1e6, "d_levels": advance[c], "w_levels": w[row],
            "dvco": int(dvco[row]), "dphi_levels": readout_advance[pairs[row]], "e_q_levels": e_q[row],
        })
    return {"figures": figures, "table": table,
            "terms": {"e_r_uv": e_r * 1e6, "e_i_uv": e_i * 1e6, "w_levels": w, "e_q_levels": e_q},
            "conversion_times": [conversions[int(c)]["t_smp"] for c in take]}


# REPORT

COLUMNS = [("row", 3, "d"), ("conversion", 4, "d"), ("t_smp_ns", 9, ".2f"), ("x_mv", 9, ".3f"),
           ("dsar", 4, "d"), ("r_mv", 8, ".3f"), ("e_r_uv", 9, ".1f"), ("vint_mv", 8, ".3f"),
           ("e_i_uv", 8, ".1f"), ("d_levels", 8, ".3f"), ("w_levels", 8, ".3f"), ("dvco", 4, "d"),
           ("dphi_levels", 11, ".3f"), ("e_q_levels", 10, ".3f")]


def table_lines(table):
    """The per-conversion table, one line a recorded conversion under a line of column names."""
    widths = [max(width, len(name)) for name, width, _ in COLUMNS]
    lines = [" ".join(f"{name:>{width}}" for (name, _, _), width in zip(COLUMNS, widths))]
    for entry in table:
        lines.append(" ".join(f"{entry[name]:>{width}{kind}}" for (name, _, kind), width in zip(COLUMNS, widths)))
    return lines


def figure_lines(figures, prefix=""):
    lines = []
    for name, value in figures.items():
        text = f"{value:d}" if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        lines.append(f"{prefix}{name} = {text}")
    return lines


def comparison(first, second):
    """Figures of two runs side by side, and for each term the rms of its change from one run to
    the other: over the conversions both record (matched by sampling instant within 1 ns), and over
    those before the first whose SAR code differs, where both runs still follow one trajectory (a
    code that differs feeds a different residue back; dvco feeds nothing back)."""
    lines = [f"{'figure':<28} {'run 1':>12} {'run 2':>12} {'run 2 - run 1':>14}"]
    for name, value in first["figures"].items():
        other = second["figures"].get(name)
        if other is None:
            continue
        lines.append(f"{name:<28} {value:>12.5g} {other:>12.5g} {other - value:>14.5g}")
    pairs = [(i, j) for i, a in enumerate(first["conversion_times"])
             for j, b in enumerate(second["conversion_times"]) if abs(a - b) < 1e-9]
    if len(pairs) < 2:
        raise StageError(f"the two runs share {len(pairs)} recorded conversions")
    same = 0
    while same < len(pairs) and first["table"][pairs[same][0]]["dsar"] == second["table"][pairs[same][1]]["dsar"]:
        same += 1
    changes = {}
    for term in first["terms"]:
        change = np.array([second["terms"][term][j] - first["terms"][term][i] for i, j in pairs])
        changes[f"{term}_change_rms"] = float(np.sqrt(np.mean(change ** 2)))
        if same:
            changes[f"{term}_same_codes_change_rms"] = float(np.sqrt(np.mean(change[:same] ** 2)))
    for quantity in ("d_levels", "vint_mv", "r_mv"):
        change = np.array([second["table"][j][quantity] - first["table"][i][quantity] for i, j in pairs[:same]])
        if same:
            changes[f"{quantity}_same_codes_change_rms"] = float(np.sqrt(np.mean(change ** 2)))
    changes["shared_conversions"] = len(pairs)
    changes["same_code_conversions"] = same
    return lines, changes
