"""Power-up settling of the bias nodes and the idle rings, from the power-up deck's waveforms.

A node's settle time is where it last leaves a band of +/-BAND about its final value (its mean over
the last FINAL of the run); a ring's is its first rising edge after which every period stays within
PERIOD_TOL of its final period (the mean period over the last FINAL). Both are counted from the end
of the supply ramp. A run whose nodes or rings are not final at its end has no figure.
"""

import numpy as np

from vcomash import readout

BIAS_NODES = ("v(xbias.vbn)", "v(vbp)", "v(vbpi)", "v(vbb)", "v(vcm)")
RINGS = {"p": "v(bp0)", "n": "v(bn0)"}
BAND = 5e-3                 # V about the final value
DRIFT = 1e-3                # V between the last two windows' means
FINAL = 1e-6                # s, the window of the final value
PERIOD_TOL = 0.01           # of the final period
MIN_EDGES = 20              # rising edges in the final window
MAX_GAP_PERIODS = 2         # a ring whose last edge is older than this many periods has stopped


class PowerupError(readout.ReadoutError):
    """A run that has no settle time: a node still drifting, a ring stopped, a bad table."""


# FILES

def read_wave(path, columns):
    """The deck's wrdata table, with every named column present."""
    wave = readout.read_columns(path)
    readout.require_columns(wave, columns)
    return wave


def read_schedule(path):
    """'name value' lines of the deck: t_start, t_ramp, t_stop, supply."""
    try:
        return readout.read_schedule(path, ("t_start", "t_ramp", "t_stop", "supply"))
    except readout.ReadoutError as error:
        raise PowerupError(str(error)) from None


# WINDOW MEANS

def window_mean(time, signal, start, stop):
    """Time-weighted mean of a sampled signal over [start, stop], linear between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise PowerupError(f"window [{start:g}, {stop:g}] outside the run [{time[0]:g}, {time[-1]:g}]")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def final_value(time, signal, name, window=FINAL, drift=DRIFT):
    """Mean over the last window; fails when it differs from the window before by more than drift."""
    end = float(time[-1])
    last = window_mean(time, signal, end - window, end)
    before = window_mean(time, signal, end - 2 * window, end - window)
    if abs(last - before) > drift:
        raise PowerupError(f"{name} still drifting: {1e3 * (last - before):+.2f} mV over the last {1e6 * window:g} us")
    return last


# BIAS NODES

def node_settle(time, signal, name, t_ref, band=BAND, window=FINAL):
    """Final value, and time after t_ref where the node last leaves the band about it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    final = final_value(time, signal, name, window)
    error = np.abs(signal - final) - band
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return final, 0.0
    last = outside[-1]
    if last == len(time) - 1 or time[last] >= time[-1] - window:
        raise PowerupError(f"{name} leaves the +/-{1e3 * band:g} mV band inside its final {1e6 * window:g} us")
    fraction = error[last] / (error[last] - error[last + 1])
    leave = time[last] + fraction * (time[last + 1] - time[last])
    return final, max(0.0, leave - t_ref)


# RINGS

def ring_settle(time, signal, name, level, t_ref, tol=PERIOD_TOL, window=FINAL, min_edges=MIN_EDGES):
    """Final period, and time after t_ref of the first rising edge after which every period is within tol of it."""
    time = np.asarray(time, dtype=float)
    edges = readout.crossings(time, signal, level, "rise")
    end = float(time[-1])
    recent = edges[edges >= end - window]
    if len(recent) < min_edges:
        raise PowerupError(f"{name}: {len(recent)} rising edges in the final {1e6 * window:g} us, fewer than {min_edges}")
    final = (recent[-1] - recent[0]) / (len(recent) - 1)
    if end - recent[-1] > MAX_GAP_PERIODS * final:
        raise PowerupError(f"{name}: no edge in the last {1e9 * (end - recent[-1]):.1f} ns, the ring has stopped")
    periods = np.diff(edges)
    bad = np.nonzero(np.abs(periods / final - 1) > tol)[0]
    first = edges[bad[-1] + 1] if len(bad) else edges[0]
    if first >= end - window:
        raise PowerupError(f"{name}: a period off by more than {100 * tol:g} % inside the final {1e6 * window:g} us")
    return final, max(0.0, first - t_ref)


# THE RUN

def settle(wave, schedule, nodes=BIAS_NODES, rings=RINGS):
    """Every node's and ring's final value and settle time, and the latest of each kind."""
    time = wave["time"]
    t_ref = schedule["t_start"] + schedule["t_ramp"]
    level = 0.5 * schedule["supply"]
    if time[-1] - t_ref < 2 * FINAL:
        raise PowerupError(f"run ends {1e6 * (time[-1] - t_ref):.2f} us after the ramp, under two final windows")
    result = {"nodes": {}, "rings": {}}
    for name in nodes:
        result["nodes"][name] = node_settle(time, wave[name], name, t_ref)
    for ring, name in rings.items():
        result["rings"][ring] = ring_settle(time, wave[name], name, level, t_ref)
    result["bias_last"] = max(result["nodes"], key=lambda name: result["nodes"][name][1])
    result["ring_last"] = max(result["rings"], key=lambda ring: result["rings"][ring][1])
    result["bias_settle"] = result["nodes"][result["bias_last"]][1]
    result["ring_settle"] = result["rings"][result["ring_last"]][1]
    result["settle"] = max(result["bias_settle"], result["ring_settle"])
    return result
