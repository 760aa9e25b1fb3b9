"""Frequency readout of the VCO bench: interpolated crossings, straight-line fit, nonlinearity."""

import numpy as np

MIN_PERIODS = 20
IDLE_START = 60e-9                    # idle frequency and counter state after the rings have started
STATES_PER_CYCLE = 10                 # five taps, both edges
GRAY_NEXT = {(0, 0): (0, 1), (0, 1): (1, 1), (1, 1): (1, 0), (1, 0): (0, 0)}   # (q1, q0)


class ReadoutError(ValueError):
    """Input that cannot be measured."""


# FILES

def read_columns(path):
    """Table written by ngspice wrdata (wr_singlescale, wr_vecnames): name -> column."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(names) < 2 or names[0] != "time":
        raise ReadoutError(f"{path}: no 'time' header")
    if len(rows) < 3 or any(len(row) != len(names) for row in rows):
        raise ReadoutError(f"{path}: ragged or short table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ReadoutError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ReadoutError(f"{path}: non-finite values or time not increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def require_columns(table, names):
    """Fail on a table that lacks any of the named columns."""
    missing = [name for name in names if name not in table]
    if missing:
        raise ReadoutError(f"no column {', '.join(missing)}")


VCO_SCHEDULE = ("t_enable", "t_lead", "t_step", "t_settle", "points", "supply")


def read_schedule(path, keys=VCO_SCHEDULE):
    """'name value' lines written by the deck, with every one of keys."""
    schedule = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) != 2:
                raise ReadoutError(f"{path}: bad line {line!r}")
            try:
                schedule[parts[0]] = float(parts[1])
            except ValueError:
                raise ReadoutError(f"{path}: bad number in {line!r}") from None
    for key in keys:
        if key not in schedule or not np.isfinite(schedule[key]):
            raise ReadoutError(f"{path}: no {key}")
    return schedule


# CROSSINGS AND FREQUENCY

def crossings(time, signal, level, edge="rise"):
    """Times where the signal crosses level, linearly interpolated between samples."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - level
    if edge == "rise":
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, start, stop, level=None, min_periods=MIN_PERIODS):
    """Mean frequency over the whole periods between the first and last rising crossing in [start, stop]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ReadoutError(f"no samples in [{start:g}, {stop:g}]")
    if level is None:
        level = 0.5 * (signal[inside].max() + signal[inside].min())
    edges = crossings(time[inside], signal[inside], level, "rise")
    periods = len(edges) - 1
    if periods < min_periods:
        raise ReadoutError(f"{periods} periods in [{start:g}, {stop:g}], fewer than {min_periods}")
    return periods / (edges[-1] - edges[0])


def tuning_points(wave, schedule):
    """Each ring's counter frequency at each Vint step of the vco bench, and in idle before the window."""
    require_columns(wave, ["v(intp)", "v(intn)", "v(cp)", "v(cn)"])
    time = wave["time"]
    vint = wave["v(intp)"] - wave["v(intn)"]
    curve = {"vint": [], "f_p": [], "f_n": []}
    for step in range(int(schedule["points"])):
        start = schedule["t_enable"] + step * schedule["t_step"] + schedule["t_settle"]
        stop = schedule["t_enable"] + (step + 1) * schedule["t_step"]
        inside = (time >= start) & (time <= stop)
        curve["f_p"].append(frequency(time, wave["v(cp)"], start, stop))
        curve["f_n"].append(frequency(time, wave["v(cn)"], start, stop))
        curve["vint"].append(np.mean(vint[inside]))
    curve = {name: np.array(values) for name, values in curve.items()}
    for ring in "pn":
        curve["f_idle_" + ring] = frequency(time, wave[f"v(c{ring})"], IDLE_START,
                                            schedule["t_enable"] - schedule["t_lead"], min_periods=3)
    return curve


# IDLE SWING AND BUFFER TRIP POINT

def high_level(time, signal, start, stop, min_cycles=3):
    """Mean of the cycle peaks of a tap in [start, stop], each cycle taken between rising mid-swing crossings."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ReadoutError(f"no samples in [{start:g}, {stop:g}]")
    time, signal = time[inside], signal[inside]
    middle = 0.5 * (signal.max() + signal.min())
    edges = crossings(time, signal, middle, "rise")
    if len(edges) - 1 < min_cycles:
        raise ReadoutError(f"{len(edges) - 1} cycles in [{start:g}, {stop:g}], fewer than {min_cycles}")
    peaks = [signal[(time >= first) & (time < second)].max() for first, second in zip(edges[:-1], edges[1:])]
    return float(np.mean(peaks))


def trip_point(time, driven, output, level):
    """Input of a slowly ramped buffer at the first time its output crosses level, either way."""
    time = np.asarray(time, dtype=float)
    driven = np.asarray(driven, dtype=float)
    output = np.asarray(output, dtype=float)
    edges = np.sort(np.concatenate([crossings(time, output, level, "rise"), crossings(time, output, level, "fall")]))
    if len(edges) == 0:
        raise ReadoutError(f"the buffer output never crosses {level:g} V")
    return float(np.interp(edges[0], time, driven))


def idle_margin(highs, trip):
    """Lowest idle high level less the trip point, and the tap that sets it."""
    if not highs:
        raise ReadoutError("no idle high levels")
    worst = min(highs, key=highs.get)
    return highs[worst] - trip, worst


# TUNING CURVE

def line_fit(x, y):
    """Least-squares slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 3:
        raise ReadoutError("a line fit needs at least 3 points of x and y")
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def nonlinearity_pct(x, y):
    """Worst deviation from the straight-line fit, in % of the fitted span over the range of x."""
    slope, intercept = line_fit(x, y)
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    deviation = y - (slope * x + intercept)
    span = abs(slope) * (x.max() - x.min())
    if span <= 1e-9 * np.max(np.abs(y)):
        raise ReadoutError("flat tuning curve")
    return 100 * np.max(np.abs(deviation)) / span


def gain_levels_per_volt(slope_hz_per_volt, window):
    """K = 10 T_w d(f_p - f_n)/dVint, with its sign."""
    return STATES_PER_CYCLE * window * slope_hz_per_volt


# COUNTER

def counter_errors(time, clock, q1, q0, r1, r0, start, stop, margin=20e-12):
    """Wrong counter steps. q1q0 must step 00, 01, 11, 10 on each rising clock edge, read at the
    end of the high half; r1r0 read at the end of the low half must equal that q. Reading late
    catches a state that leaks away during the half period."""
    time = np.asarray(time, dtype=float)

    def bits(signal, at):
        signal = np.asarray(signal, dtype=float)
        middle = 0.5 * (signal.max() + signal.min())
        return (np.interp(at, time, signal) > middle).astype(int)

    clock = np.asarray(clock, dtype=float)
    middle = 0.5 * (clock.max() + clock.min())
    rises = crossings(time, clock, middle, "rise")
    falls = crossings(time, clock, middle, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    pairs = []
    for rise in rises[:-1]:
        fall = falls[(falls > rise)][:1]
        following = rises[rises > rise][:1]
        if len(fall) and len(following) and fall[0] < following[0]:
            pairs.append((fall[0] - margin, following[0] - margin))
    if len(pairs) < 2:
        raise ReadoutError("fewer than two clock cycles to check the counter")
    high_end, low_end = np.array(pairs).T
    count = list(zip(bits(q1, high_end), bits(q0, high_end)))
    retimed = list(zip(bits(r1, low_end), bits(r0, low_end)))
    errors = sum(GRAY_NEXT[(int(a[0]), int(a[1]))] != (int(b[0]), int(b[1]))
                 for a, b in zip(count[:-1], count[1:]))
    errors += sum(a != b for a, b in zip(count, retimed))
    return int(errors)
