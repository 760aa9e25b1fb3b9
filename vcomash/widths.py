"""Readout level widths: the share of a ring period that each of the ten phase states holds at the
phase samplers' inputs, in the idle where the logic reads the rings, and the samplers' own part."""

import os
import sys
from pathlib import Path

import numpy as np

from vcomash import chain, readout

LEVELS = chain.LEVELS                 # ten phase states a ring period
TAPS = chain.TAPS
THRESHOLD = 0.6                       # the samplers' inb, on vcm
MIN_COUNT = 2                         # intervals of each level that a figure needs
SLOT = 12.5e-9                        # a logic cycle; ph_clk fires on the rising edge of cycle 1 or 3-9
EARLY = (5e-9, 2 * SLOT)              # around slot 1, from the first crossings in the ring's order
GLITCH = 0.2e-9                       # a net that crosses back within this time: both crossings dropped
GROSS = 0.5e-9                        # a decision this far from every edge of its net must be right
WAVE = "widths_wave.txt"
POINTS = "widths_points.txt"
SAMPLES = "widths_samples.txt"


class WidthsError(ValueError):
    """Input that cannot be measured."""


def buffer_columns(ring):
    """Columns of one ring's five buffer outputs, tap 0 first, as the widths deck names them."""
    return [f"v(b{ring}{tap})" for tap in range(TAPS)]


# SPANS

def idle_spans(period, window_start, conversions, first=2, start=0.0, stop=None):
    """[from, to] of each idle after a window: conversion k's idle runs from k PERIOD to
    k PERIOD + WINDOW_START; START and STOP (default WINDOW_START) pick a part of it."""
    stop = window_start if stop is None else stop
    if not 0 <= start < stop <= window_start:
        raise WidthsError(f"idle part {start:g} to {stop:g} outside 0 to {window_start:g}")
    if conversions < first:
        raise WidthsError(f"{conversions:g} conversions, no idle after a window")
    return [(k * period + start, k * period + stop) for k in range(first, int(conversions) + 1)]


# WIDTHS

def net_crossings(time, net, threshold, glitch=GLITCH):
    """Crossings of THRESHOLD by one net, in order, as (time, edge). A crossing back within GLITCH
    (a sampler's kickback on a slow edge) is dropped with the crossing that it undoes, so the edge
    counts at its last crossing. A net holds each level for half a ring period, far longer."""
    found = sorted([(t, "rise") for t in readout.crossings(time, net, threshold, "rise")]
                   + [(t, "fall") for t in readout.crossings(time, net, threshold, "fall")])
    kept = []
    for crossing in found:
        if kept and kept[-1][1] != crossing[1] and crossing[0] - kept[-1][0] < glitch:
            kept.pop()
            continue
        kept.append(crossing)
    return kept


def span_events(time, nets, threshold, first, last, glitch=GLITCH):
    """Times of every crossing of THRESHOLD by a ring's five nets inside [FIRST, LAST], in order, and
    the state each begins. A crossing out of the ring's order (a lost or reordered edge) fails."""
    if len(nets) != TAPS:
        raise WidthsError(f"{len(nets)} nets where {TAPS} are due")
    time = np.asarray(time, dtype=float)
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 3:
        raise WidthsError(f"no samples in [{first:g}, {last:g}]")
    found = []
    for tap, net in enumerate(nets):
        net = np.asarray(net, dtype=float)[inside]
        found += [(t, chain.crossing_level(tap, edge)) for t, edge in net_crossings(time[inside], net, threshold, glitch)]
    found.sort()
    times = np.array([t for t, _ in found])
    levels = np.array([level for _, level in found], dtype=int)
    wrong = np.nonzero((levels[1:] - levels[:-1]) % LEVELS != 1)[0]
    if len(wrong):
        raise WidthsError(f"crossing out of the ring's order at {times[wrong[0] + 1] * 1e9:.3f} ns")
    return times, levels


def level_intervals(time, nets, threshold, spans):
    """Duration of every interval between consecutive crossings inside a span, with the state that
    it holds."""
    found = []
    for first, last in spans:
        times, levels = span_events(time, nets, threshold, first, last)
        found += [(int(level) % LEVELS, b - a) for level, a, b in zip(levels[:-1], times[:-1], times[1:])]
    return found


def widths_from_intervals(intervals, min_count=MIN_COUNT):
    """Ten widths: each level's mean duration over the sum of the ten means, times ten."""
    sums = np.zeros(LEVELS)
    counts = np.zeros(LEVELS)
    for level, duration in intervals:
        if not duration > 0:
            raise WidthsError(f"interval of {duration:g} s")
        sums[level] += duration
        counts[level] += 1
    if counts.min() < min_count:
        short = [k for k in range(LEVELS) if counts[k] < min_count]
        raise WidthsError(f"levels {short} seen fewer than {min_count} times")
    means = sums / counts
    return LEVELS * means / means.sum()


def worst_deviation_pct(widths):
    """Largest |width / mean - 1| in %, over every ring's widths, and where: (ring, level)."""
    worst, where = -1.0, None
    for ring, values in widths.items():
        values = np.asarray(values, dtype=float)
        if len(values) != LEVELS or not np.all(np.isfinite(values)) or values.mean() <= 0:
            raise WidthsError(f"ring {ring}: widths {values}")
        deviation = np.abs(values / values.mean() - 1)
        level = int(np.argmax(deviation))
        if deviation[level] > worst:
            worst, where = float(deviation[level]), (ring, level)
    if where is None:
        raise WidthsError("no widths")
    return 100 * worst, where


def ring_widths(wave, spans, threshold=THRESHOLD, columns=buffer_columns, min_count=MIN_COUNT):
    """Both rings' ten widths from the crossings of THRESHOLD by the five nets COLUMNS(ring), over
    SPANS, and the worst deviation from the mean in % with its ring and level."""
    names = [name for ring in "pn" for name in columns(ring)]
    try:
        readout.require_columns(wave, ["time"] + names)
    except readout.ReadoutError as error:
        raise WidthsError(str(error)) from None
    if not spans:
        raise WidthsError("no idle spans")
    time = wave["time"]
    if spans[-1][1] > time[-1] or spans[0][0] < time[0]:
        raise WidthsError(f"spans reach beyond the run ({time[0]:g} to {time[-1]:g} s)")
    widths = {}
    for ring in "pn":
        try:
            intervals = level_intervals(time, [wave[name] for name in columns(ring)], threshold, spans)
        except WidthsError as error:
            raise WidthsError(f"ring {ring}: {error}") from None
        widths[ring] = widths_from_intervals(intervals, min_count)
    worst, where = worst_deviation_pct(widths)
    return {"widths": widths, "worst_pct": worst, "worst_at": where}


# SAMPLER DECISIONS
# A strobe's decision on a net is taken as the net's level at the strobe's crossing of half the
# supply plus an aperture delay, one for rising and one for falling edges of the net. Each decision
# within reach of an edge bounds that delay; the samplers add nothing to the widths but the
# difference of the two delays, which lengthens every level that a falling edge ends by
# (d_rise - d_fall) and shortens the others by as much.

def strobe_instants(time, clock, supply):
    """Rising crossings of half the supply by the samplers' clock."""
    edges = readout.crossings(time, clock, 0.5 * supply, "rise")
    if len(edges) < 2:
        raise WidthsError("fewer than two strobes")
    return edges


def aperture_bounds(time, clock, decisions, net_time, nets, supply, spans, threshold=THRESHOLD, gross=GROSS):
    """Bounds of the aperture delay for rising and falling net edges, and the count of decisions
    that disagree with a net further than GROSS from its every edge. DECISIONS (on TIME, with the
    clock) and NETS (on NET_TIME) are lists of sampler outputs and their inputs. Each decision is read
    just before the next strobe."""
    if len(decisions) != len(nets) or not nets:
        raise WidthsError(f"{len(decisions)} sampler outputs for {len(nets)} nets")
    time = np.asarray(time, dtype=float)
    strobes = strobe_instants(time, clock, supply)
    reads = strobes[1:] - 0.05 * np.min(np.diff(strobes))
    strobes = strobes[:-1]
    keep = np.zeros(len(strobes), dtype=bool)
    for first, last in spans:
        keep |= (strobes >= first) & (strobes <= last)
    if not np.any(keep):
        raise WidthsError("no strobe inside the spans")
    strobes, reads = strobes[keep], reads[keep]
    bounds = {"rise": [-np.inf, np.inf], "fall": [-np.inf, np.inf]}
    gross_errors = 0
    for decision, net in zip(decisions, nets):
        bits = np.interp(reads, time, decision) > 0.5 * supply
        net = np.asarray(net, dtype=float)
        edges = {edge: readout.crossings(net_time, net, threshold, edge) for edge in ("rise", "fall")}
        for at, bit in zip(strobes, bits):
            nearest = None
            for edge, found in edges.items():
                if len(found):
                    k = int(np.argmin(np.abs(found - at)))
                    if nearest is None or abs(found[k] - at) < abs(nearest[1] - at):
                        nearest = (edge, found[k])
            if nearest is None:
                raise WidthsError("a sampled net never crosses the threshold")
            edge, crossing = nearest
            offset = crossing - at            # the decision sees the edge if the delay exceeds this
            saw_after = bool(bit) == (edge == "rise")
            if abs(offset) > gross:
                expected = (np.interp(at, net_time, net) > threshold)
                gross_errors += int(bool(bit) != bool(expected))
            elif saw_after:
                bounds[edge][0] = max(bounds[edge][0], offset)
            else:
                bounds[edge][1] = min(bounds[edge][1], offset)
    return {"rise": tuple(bounds["rise"]), "fall": tuple(bounds["fall"]), "gross_errors": gross_errors,
            "decisions": int(len(strobes)) * len(nets)}


# BUFFER DELAY
# From a tap's crossing of the buffers' trip point to its buffer output's crossing of the samplers'
# threshold, for rising and falling taps; each tap crossing is paired with the first output crossing
# of the same edge after it, which must come within MAX_DELAY.

MAX_DELAY = 5e-9


def buffer_delays(time, taps, outputs, trip, spans, threshold=THRESHOLD, max_delay=MAX_DELAY):
    """Mean and largest delay (s) for rising and for falling taps over SPANS."""
    if len(taps) != len(outputs) or not taps:
        raise WidthsError(f"{len(outputs)} buffer outputs for {len(taps)} taps")
    found = {"rise": [], "fall": []}
    for tap, output in zip(taps, outputs):
        for edge in ("rise", "fall"):
            starts = readout.crossings(time, tap, trip, edge)
            ends = readout.crossings(time, output, threshold, edge)
            for first, last in spans:
                for at in starts[(starts >= first) & (starts <= last)]:
                    later = ends[ends >= at]
                    if not len(later) or later[0] - at > max_delay:
                        raise WidthsError(f"no buffer {edge} within {max_delay:g} s of the tap's at {at * 1e9:.3f} ns")
                    found[edge].append(later[0] - at)
    if not found["rise"] or not found["fall"]:
        raise WidthsError("no tap crossings in the spans")
    return {edge: (float(np.mean(values)), float(np.max(values))) for edge, values in found.items()}


# FILES AND REPORT

def read_points(path):
    try:
        return chain.read_points(path, ("period", "window_start", "conversions", "supply", "strobe"))
    except chain.ChainError as error:
        raise WidthsError(str(error)) from None


def read_wave(path):
    try:
        return readout.read_columns(path)
    except (OSError, readout.ReadoutError) as error:
        raise WidthsError(str(error)) from None


def report(folder):
    """Lines 'name = value' of the widths deck's run in FOLDER: widths at the buffer outputs in the
    early and late readout slots and the whole idle, and the samplers' aperture."""
    folder = Path(folder)
    points = read_points(folder / POINTS)
    wave = read_wave(folder / WAVE)
    period, start, conversions = points["period"], points["window_start"], points["conversions"]
    parts = {"early": EARLY, "late": (EARLY[1], start), "idle": (EARLY[0], start)}
    lines = []
    for part, (first, last) in parts.items():
        spans = idle_spans(period, start, conversions, start=first, stop=last)
        result = ring_widths(wave, spans)
        for ring in "pn":
            text = " ".join(f"{w:.3f}" for w in result["widths"][ring])
            lines.append(f"# {part} ring {ring} widths: {text}")
        ring, level = result["worst_at"]
        lines.append(f"widths_worst_pct_{part} = {result['worst_pct']:.2f}")
        lines.append(f"# {part}: worst at ring {ring} level {level}")
    # TRIP POINT, IDLE SWING AND DELAY
    time = wave["time"]
    readout.require_columns(wave, ["v(trip_in)", "v(trip_out)"] + [f"v(p{ring}{tap})" for ring in "pn" for tap in range(TAPS)])
    trip = readout.trip_point(time, wave["v(trip_in)"], wave["v(trip_out)"], 0.5 * points["supply"])
    late = idle_spans(period, start, conversions, start=EARLY[1])
    highs = {f"{ring}{tap}": np.mean([readout.high_level(time, wave[f"v(p{ring}{tap})"], first, last, min_cycles=1)
                                      for first, last in late]) for ring in "pn" for tap in range(TAPS)}
    margin, worst = readout.idle_margin(highs, trip)
    lines.append(f"buffer_trip_mv = {1e3 * trip:.2f}")
    lines.append(f"idle_high_mv = {1e3 * highs[worst]:.2f}")
    lines.append(f"idle_margin_mv = {1e3 * margin:.2f}")
    windows = [(k * period + start + 10e-9, (k + 1) * period - 2e-9) for k in range(2, int(conversions))]
    for ring in "pn":
        delays = buffer_delays(time, [wave[f"v(p{ring}{tap})"] for tap in range(TAPS)],
                               [wave[name] for name in buffer_columns(ring)], trip, windows)
        for edge in ("rise", "fall"):
            mean, largest = delays[edge]
            lines.append(f"delay_window_{edge}_ps_{ring} = {1e12 * mean:.1f}")
            lines.append(f"# ring {ring} window delay on {edge} taps: largest {1e12 * largest:.1f} ps")
    # IDLE FREQUENCY AND COUNTERS
    # each ring's tap 0 over the late idle spans; each counter clocked by its ring's tap-0 buffer,
    # checked from the first idle after a window to the end of the run
    for ring in "pn":
        tap = wave[f"v(p{ring}0)"]
        frequency = np.mean([readout.frequency(time, tap, first, last, min_periods=1) for first, last in late])
        lines.append(f"idle_frequency_mhz_{ring} = {1e-6 * frequency:.3f}")
    counter = [f"v({bit}{ring})" for ring in "pn" for bit in ("q1", "q0", "r1", "r0")]
    readout.require_columns(wave, counter)
    for ring in "pn":
        errors = readout.counter_errors(time, wave[buffer_columns(ring)[0]], wave[f"v(q1{ring})"], wave[f"v(q0{ring})"],
                                        wave[f"v(r1{ring})"], wave[f"v(r0{ring})"], 2 * period, time[-1])
        lines.append(f"counter_errors_{ring} = {errors}")
    samples = read_wave(folder / SAMPLES)
    spans = idle_spans(period, start, conversions, start=EARLY[0])
    for ring in "pn":
        found = aperture_bounds(samples["time"], samples["v(ph_clk_d)"],
                                [samples[f"v(s{ring}{tap})"] for tap in range(TAPS)],
                                wave["time"], [wave[name] for name in buffer_columns(ring)], points["supply"], spans)
        for edge in ("rise", "fall"):
            low, high = found[edge]
            lines.append(f"# ring {ring} aperture on {edge} edges: {low * 1e12:.0f} to {high * 1e12:.0f} ps")
        lines.append(f"sampler_gross_errors_{ring} = {found['gross_errors']}")
        lines.append(f"# ring {ring}: {found['decisions']} decisions in the idle")
    return lines


def main():
    try:
        for line in report(os.environ.get("SIGNOFF_DIR", ".")):
            print(line)
    except (OSError, WidthsError, readout.ReadoutError) as error:
        print(f"widths: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
