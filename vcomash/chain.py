"""Transistor runs of the model bench: inter-stage gain chain, comparator noise and g, gm-stage noise."""

import math
import re
import resource
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from vcomash import combine, design, readout

ROOT = Path(__file__).resolve().parents[1]
CHAIN_DECK = ROOT / "benches" / "model_chain.sp"
COMPARATOR_DECK = ROOT / "benches" / "model_comparator.sp"
GM_NOISE_DECK = ROOT / "benches" / "model_gm_noise.sp"
TIMEOUT = 3600                # seconds an ngspice run may take before it counts as failed

SCHEMATIC = "schematic"
EXTRACTED_ARRAY = "extracted array"
ESTIMATE = "estimate"

# CONVERSION SCHEDULE OF THE CHAIN DECK
PERIOD = 200e-9               # one conversion
T_REFERENCE = 120e-9          # ring phases read here, late in the idle, before the window opens
T_WINDOW_START = 125e-9
RING_START = 25e-9            # tap crossings before this belong to the rings' start-up
T_WINDOW = design.T_WINDOW
# Each readout of phase_p - phase_n is truncated to a level, and the starved ring's uneven crossings
# move it up to about 0.4 level more, so a decoded dvco may lie up to 2-3 levels from the timed D;
# a misread count is 10 levels off
DECODE_LIMIT = 3
GM_SPOT = 10e6                # spot frequency of the gm stage's density, above its flicker corner
STEP_CONVERSION = 2           # first conversion that samples the stepped input
LEVELS = readout.STATES_PER_CYCLE
STATES = 4 * LEVELS           # tap state and 2-bit count
TAPS = 5
SAMPLED = [f"ph{ring}{tap}" for ring in "pn" for tap in range(TAPS)] + \
          [f"cnt{ring}{bit}" for ring in "pn" for bit in range(4)]

# ngspice log lines that void a run; warnings (a gmin stepping that source stepping then replaced)
# do not
LOG_ERRORS = re.compile(r"^(?!\s*warning)(?=.*(\berror\b|\bfatal\b|timestep too small|singular matrix|aborted"
                        r"|no such vector|\bfailed\b|could not find|unknown (subckt|model|parameter))).*$",
                        re.I | re.M)


class ChainError(RuntimeError):
    """A run that failed or an output that cannot be measured."""


class Run(NamedTuple):
    folder: Path                  # where the deck, its log and its outputs are
    cpu_s: float                  # ngspice process, user and system, model parsing included


# RUNS

def inline(text, depth=0):
    """The body with each `.include $ROOT/...` of the project replaced by that file, as signoff reads
    its decks: an included file's own includes would not find $ROOT."""
    if depth > 4:
        raise ChainError("project includes nested deeper than four levels")

    def expand(found):
        path = Path(found[1].replace("$ROOT", str(ROOT)))
        try:
            return inline(path.read_text(), depth + 1)
        except OSError as error:
            raise ChainError(f"{path}: {error.strerror}") from error

    return re.sub(r"(?im)^\.include\s+(\$ROOT/\S+)\s*$", expand, text).replace("$ROOT", str(ROOT))


def write_deck(folder, name, body, header, netlist, reltol=None, params=None):
    """Deck NAME.sp in FOLDER: the body's title line, the corner's header and netlist, then the body.
    reltol, when given, replaces the body's own on its .option lines, and each of PARAMS the value
    of that name on the body's .param lines."""
    folder = Path(folder)
    try:
        lines = Path(body).read_text().splitlines()
    except OSError as error:
        raise ChainError(f"{body}: {error.strerror}") from error
    if not lines or not lines[0].startswith("*"):
        raise ChainError(f"{body}: no title line")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ChainError(f"{path}: no such file")
    text = inline("\n".join(lines[1:]))
    if reltol is not None:
        text, count = re.subn(r"(?im)^(\.options?\b.*?\breltol=)\S+", rf"\g<1>{reltol:g}", text)
        if count == 0:
            raise ChainError(f"{body}: no reltol on an .option line to replace")
    for key, value in (params or {}).items():
        text, count = re.subn(rf"(?im)^(\.param\b.*?\b{key}=)\S+", rf"\g<1>{value:g}", text)
        if count == 0:
            raise ChainError(f"{body}: no .param {key} to replace")
    deck = folder / f"{name}.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(f"{lines[0]}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n"
                    f"{text}\n")
    return deck


def check_log(log):
    """Fail on an ngspice log that reports an error or lacks the run's CPU line; CPU seconds."""
    log = Path(log)
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ChainError(f"{log}: {error.strerror}") from error
    found = LOG_ERRORS.search(text)
    if found:
        raise ChainError(f"{log}: {found.group(0).strip()}")
    try:
        return combine.read_cpu_seconds(log)
    except combine.CodesError as error:
        raise ChainError(str(error)) from None


def run_deck(folder, name, body, header, netlist, reltol=None, params=None):
    """Write and run one deck in FOLDER (ngspice -b NAME.sp -o NAME.log), and check its log."""
    deck = write_deck(folder, name, body, header, netlist, reltol, params)
    log = Path(folder) / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=TIMEOUT)
    except FileNotFoundError:
        raise ChainError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ChainError(f"{deck}: no result within {TIMEOUT} s") from None
    if done.returncode != 0:
        raise ChainError(f"{deck}: ngspice exit status {done.returncode}")
    check_log(log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return Run(Path(folder), (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime))


# OUTPUT FILES

def read_points(path, required=()):
    """'name value' lines written by a deck's control block."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ChainError(f"{path}: {error.strerror}") from error
    points = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ChainError(f"{path}:{number}: expected 'name value'")
        try:
            value = float(fields[1])
        except ValueError:
            raise ChainError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise ChainError(f"{path}:{number}: {fields[0]} is not finite")
        if fields[0] in points:
            raise ChainError(f"{path}:{number}: {fields[0]} twice")
        points[fields[0]] = value
    missing = [name for name in required if name not in points]
    if missing:
        raise ChainError(f"{path}: no {', '.join(missing)}")
    return points


def log_value(log, name):
    """Last value of an `echo "name = value"` line of an ngspice log."""
    log = Path(log)
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ChainError(f"{log}: {error.strerror}") from error
    found = re.findall(rf"^{re.escape(name)} = (\S+)", text, re.M)
    if not found:
        raise ChainError(f"{log}: no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise ChainError(f"{log}: {name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise ChainError(f"{log}: {name} is not finite")
    return value


# TIMED RING PHASE
# A five-stage ring steps one level at each tap crossing, in the order tap 0 rising, tap 1 falling,
# tap 2 rising, ... tap 0 falling: the logic's tap state k after the crossing of level k.

def crossing_level(tap, edge):
    """Tap state that a crossing of this tap and edge begins."""
    even = (edge == "rise") == (tap % 2 == 0)
    return tap if even else tap + TAPS


def ring_events(time, taps, threshold):
    """Times of every tap crossing of one ring, in order, and the tap state each begins. A crossing
    out of the ring's order (a glitch or a lost edge) fails."""
    if len(taps) != TAPS:
        raise ChainError(f"{len(taps)} taps where {TAPS} are due")
    found = []
    for tap, signal in enumerate(taps):
        for edge in ("rise", "fall"):
            found += [(t, crossing_level(tap, edge)) for t in readout.crossings(time, signal, threshold, edge)]
    found.sort()
    if len(found) < 2 * LEVELS:
        raise ChainError(f"{len(found)} tap crossings, fewer than two ring periods")
    times = np.array([t for t, _ in found])
    levels = np.array([level for _, level in found])
    wrong = np.nonzero((levels[1:] - levels[:-1]) % LEVELS != 1)[0]
    if len(wrong):
        raise ChainError(f"tap crossing out of the ring's order at {times[wrong[0] + 1] * 1e9:.3f} ns")
    return times, levels


def ring_phase(times, levels, at):
    """Ring phase in levels at the instant AT, counted from the state of the first crossing: the
    phase at the last tap 0 rising crossing before AT, plus the time since then at the rate of the
    period that it ends. The crossings within a period are far from even (a starved ring rises
    slowly), so the fraction is taken over a whole period, which is exact while the ring runs steady."""
    anchors = np.nonzero((levels == 0) & (times <= at))[0]
    anchors = anchors[anchors >= LEVELS]
    if len(anchors) == 0:
        raise ChainError(f"fewer than one ring period of crossings before {at * 1e9:.3f} ns")
    last = anchors[-1]
    period = times[last] - times[last - LEVELS]
    fraction = LEVELS * (at - times[last]) / period
    if fraction > 1.2 * LEVELS:
        raise ChainError(f"ring stalled before {at * 1e9:.3f} ns")
    return levels[0] + last + fraction


def phase_threshold(time, supply, instants, span=20e-9):
    """Half the lowest mean of the ring's supply over SPAN before each instant: the taps swing from
    ground to the supply, which is lowest in the idle."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    means = []
    for at in instants:
        inside = (time >= at - span) & (time <= at)
        if np.count_nonzero(inside) < 2:
            raise ChainError(f"no samples before {at * 1e9:.3f} ns")
        means.append(np.mean(supply[inside]))
    return 0.5 * min(means)


def timed_advances(wave, instants, start=RING_START):
    """D: the advance of phase_p - phase_n, in levels, between consecutive instants, from the tap
    crossings after START."""
    readout.require_columns(wave, [f"v(xcore.tap{ring}{tap})" for ring in "pn" for tap in range(TAPS)]
                            + ["v(xcore.rp)", "v(xcore.rn)"])
    time = wave["time"]
    if min(instants) <= start:
        raise ChainError(f"a reading at {min(instants) * 1e9:.3f} ns, within the rings' start-up")
    if max(instants) > time[-1]:
        raise ChainError(f"the run ends at {time[-1] * 1e9:.3f} ns, before {max(instants) * 1e9:.3f} ns")
    difference = 0
    for ring, sign in (("p", 1), ("n", -1)):
        threshold = phase_threshold(time, wave[f"v(xcore.r{ring})"], instants)
        running = time >= start
        times, levels = ring_events(time[running],
                                    [wave[f"v(xcore.tap{ring}{tap})"][running] for tap in range(TAPS)], threshold)
        difference = difference + sign * np.array([ring_phase(times, levels, at) for at in instants])
    return np.diff(difference)


# DECODING BY THE LOGIC'S RULES

def tap_state(taps):
    """State 0-9 of five tap bits (tap 0 first), with the logic's one-bubble majority."""
    level = [bit ^ (index % 2) for index, bit in enumerate(taps)]
    circle = level + [1 - bit for bit in level]
    smooth = [(circle[(i - 1) % LEVELS] + circle[i] + circle[(i + 1) % LEVELS]) >= 2 for i in range(LEVELS)]
    state = 0
    for i in range(LEVELS - 1, -1, -1):
        if smooth[i] and not smooth[(i + 1) % LEVELS]:
            state = i
    return state


def gray_index(high, low):
    return 2 * high + (high ^ low)


def decoded_phase(taps, count):
    """Ring phase 0-39 from five tap bits and the count bits (q0, q1, r0, r1), as the logic reads it:
    the direct count q in states 3-7, the retimed copy r in the rest, one turn on in states 0-2."""
    state = tap_state(taps)
    q0, q1, r0, r1 = count
    if 3 <= state <= 7:
        turns = gray_index(q1, q0)
    elif state <= 2:
        turns = (gray_index(r1, r0) + 1) % 4
    else:
        turns = gray_index(r1, r0)
    return LEVELS * turns + state


def decode_deviation(advance, decoded, limit=DECODE_LIMIT):
    """Largest distance of a decoded dvco from the timed D; beyond LIMIT levels the run fails."""
    if len(advance) != len(decoded) or not advance:
        raise ChainError(f"{len(decoded)} decoded values for {len(advance)} windows")
    deviation = max(abs(a - b) for a, b in zip(advance, decoded))
    if deviation > limit:
        raise ChainError(f"decoded dvco {decoded} against timed D {[round(float(a), 3) for a in advance]}")
    return float(deviation)


def centred(value):
    """Difference modulo 40, in -20..19."""
    return (int(value) + STATES // 2) % STATES - STATES // 2


def decoded_advances(points, conversions, supply):
    """dvco of each window: phase_p - phase_n read at consecutive readouts, modulo 40, centred."""
    bits = {}
    for name in SAMPLED:
        for n in range(conversions):
            key = f"{name}{n}"
            if key not in points:
                raise ChainError(f"no sampler reading {key}")
            bits[key] = int(points[key] > 0.5 * supply)
    difference = []
    for n in range(conversions):
        phases = [decoded_phase([bits[f"ph{ring}{tap}{n}"] for tap in range(TAPS)],
                                [bits[f"cnt{ring}{bit}{n}"] for bit in range(4)]) for ring in "pn"]
        difference.append(phases[0] - phases[1])
    return [centred(b - a) for a, b in zip(difference[:-1], difference[1:])]


# INTER-STAGE GAIN
# Vint[n] = p Vint[n-1] + b r[n] + e, b = (1 - p) s, and D[n] = K Vint[n] + d + eps[n], so that
# D[n] - p D[n-1] = G r[n] + const with G = K b. eps is each window's own error: about 0.15 level
# rms at tt, the same at reltol 1e-5, so it is the circuit's and not the solver's. G_t is taken as
# K b, with K fitted over every window and b from the Vint steps, which eps does not reach; the
# direct form, the step of D[n] - p D[n-1], carries eps of three windows and is kept for the record.
# The first conversion leaves the reset with an offset of its own (the comparator's kickback is not
# stored on C2 while it is reset), and e follows the comparator's decisions, so b and p come from
# conversions 1-3, whose decisions all have the same sign.

def zero_from_pairs(vint, residue, first=1, second=3):
    """NTF zero from two conversions that sample the same residue: (V[j] - V[i]) / (V[j-1] - V[i-1])."""
    if abs(residue[second] - residue[first]) > 1e-3:
        raise ChainError(f"conversions {first} and {second} sample residues "
                         f"{residue[first] * 1e3:.3f} and {residue[second] * 1e3:.3f} mV, not the same")
    change = vint[second - 1] - vint[first - 1]
    if abs(change) < 1e-3:
        raise ChainError(f"Vint of conversions {first - 1} and {second - 1} differs by less than 1 mV")
    return (vint[second] - vint[first]) / change


def residue_step(residue, step):
    change = residue[step] - residue[step - 1]
    if abs(change) < 0.01:
        raise ChainError(f"residue step of {change * 1e3:.2f} mV, under 10 mV")
    return change


def step_gain(advance, residue, zero, step=STEP_CONVERSION):
    """The direct form of G in levels per volt of residue: the change of D[n] - p D[n-1] over the
    change of r[n] as the residue steps at conversion STEP. Before the step the residue is held, so
    D[n-1] - D[n-2] is small and an error in p barely reaches it."""
    if step < 2 or step >= len(advance):
        raise ChainError(f"a step at conversion {step} needs two windows before it and its own")
    shaped = [advance[n] - zero * advance[n - 1] for n in (step - 1, step)]
    return (shaped[1] - shaped[0]) / residue_step(residue, step)


def sharing_gain(vint, residue, zero, step=STEP_CONVERSION):
    """b = (1 - p) s: the change of Vint[n] - p Vint[n-1] over the change of r[n] at the step."""
    if step < 2 or step >= len(vint):
        raise ChainError(f"a step at conversion {step} needs two conversions before it")
    shaped = [vint[n] - zero * vint[n - 1] for n in (step - 1, step)]
    return (shaped[1] - shaped[0]) / residue_step(residue, step)


def vco_fit(vint, advance):
    """K in levels per volt of Vint, the offset d, and the rms of eps, from a line through the windows."""
    vint = np.asarray(vint[:len(advance)], dtype=float)
    advance = np.asarray(advance, dtype=float)
    if len(advance) < 3:
        raise ChainError("a line through the windows needs three of them")
    if np.ptp(vint) < 5e-3:
        raise ChainError(f"Vint spans {np.ptp(vint) * 1e3:.2f} mV over the windows, under 5 mV")
    slope, offset = np.polyfit(vint, advance, 1)
    residual = advance - (slope * vint + offset)
    return float(slope), float(offset), float(np.sqrt(np.sum(residual ** 2) / (len(advance) - 2)))


def window_mean(time, signal, starts, length):
    """Mean of a signal over the second half of each window."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    means = []
    for start in starts:
        inside = (time >= start + length / 2) & (time <= start + length)
        if np.count_nonzero(inside) < 2:
            raise ChainError(f"no samples in the window from {start * 1e9:.1f} ns")
        means.append(np.mean(signal[inside]))
    return float(np.mean(means))


def chain_figures(folder):
    """Figures of the chain run in FOLDER (chain_points.txt, chain_wave.txt), in volts and levels."""
    folder = Path(folder)
    points = read_points(folder / "chain_points.txt", ("conversions", "supply"))
    conversions = int(points["conversions"])
    if conversions != points["conversions"] or conversions != STEP_CONVERSION + 2:
        raise ChainError(f"{points['conversions']:g} conversions where {STEP_CONVERSION + 2} are due")
    names = [f"{quantity}{n}" for n in range(conversions) for quantity in ("vin", "r_sampled", "r", "vint", "c2cm")]
    missing = [name for name in names if name not in points]
    if missing:
        raise ChainError(f"{folder / 'chain_points.txt'}: no {', '.join(missing)}")
    vin, sampled, residue, vint = ([points[f"{quantity}{n}"] for n in range(conversions)]
                                   for quantity in ("vin", "r_sampled", "r", "vint"))
    try:
        wave = readout.read_columns(folder / "chain_wave.txt")
    except (OSError, readout.ReadoutError) as error:
        raise ChainError(str(error)) from None

    # D of windows 0 to conversions - 2, timed between reference instants
    instants = [n * PERIOD + T_REFERENCE for n in range(conversions)]
    try:
        advance = list(timed_advances(wave, instants))
    except readout.ReadoutError as error:
        raise ChainError(str(error)) from None
    decoded = decoded_advances(points, conversions, points["supply"])
    deviation = decode_deviation(advance, decoded)

    step = STEP_CONVERSION
    zero = zero_from_pairs(vint, residue, step - 1, step + 1)
    vco_gain, offset, scatter = vco_fit(vint, advance)
    sharing = sharing_gain(vint, residue, zero, step)
    input_sharing = sharing_gain(vint, vin, zero, step)
    supply = [window_mean(wave["time"], wave[f"v(xcore.r{ring})"],
                          [n * PERIOD + T_WINDOW_START for n in range(conversions - 1)], T_WINDOW)
              for ring in "pn"]
    return {
        "gain": vco_gain * sharing, "gain_input": vco_gain * input_sharing,
        "gain_step": step_gain(advance, residue, zero, step), "zero": zero,
        "vco_gain": vco_gain, "vco_offset": offset, "window_scatter": scatter, "sharing": sharing,
        "advance": advance, "decoded": decoded, "decoded_deviation": deviation,
        "vin": vin, "residue_sampled": sampled, "residue": residue, "vint": vint,
        "ring_supply": float(np.mean(supply)),
        "c2_common": float(np.mean([points[f"c2cm{n}"] for n in range(conversions)])),
    }


# WINDOW RUN
# Each ring's advance between instants late in consecutive idles, less its idle rate over the idle
# part, gives the effective frequency over the 75 ns window: the window's opening and closing are in it.
# Each Vint level is held in several windows, which open at different phases of the rings; w is each
# window's advance of ring p less ring n about a quadratic in Vint through every window.

WINDOW_DECK = ROOT / "benches" / "model_window.sp"
IDLE_SETTLE = 60e-9           # after a window closes, before the idle rate is timed: the ring supply settles
READ_BEFORE = 5e-9            # reference instants this long before each window opens, where the
                              # chain deck and the logic read the rings: the ring is settled longest
LEVEL_SEPARATION = 4          # the gap between two Vint levels over the spread inside one, at least


def level_groups(vint, levels):
    """Indices of the windows at each Vint level, lowest level first: the LEVELS - 1 widest gaps
    between the sorted window means split them, into groups of equal size, each far narrower than
    the gaps."""
    vint = np.asarray(vint, dtype=float)
    if levels < 3 or len(vint) % levels:
        raise ChainError(f"{len(vint)} windows do not make {levels} equal Vint levels")
    order = np.argsort(vint, kind="stable")
    gaps = np.diff(vint[order])
    cuts = np.sort(np.argsort(gaps, kind="stable")[len(gaps) - (levels - 1):]) + 1
    groups = np.split(order, cuts)
    size = len(vint) // levels
    if any(len(group) != size for group in groups):
        raise ChainError(f"Vint levels of {[len(group) for group in groups]} windows, not {size} each")
    spread = max(np.ptp(vint[group]) for group in groups)
    if spread * LEVEL_SEPARATION >= min(gaps[cuts - 1]):
        raise ChainError(f"Vint spreads {spread * 1e3:.3f} mV inside a level, against "
                         f"{min(gaps[cuts - 1]) * 1e3:.3f} mV between levels")
    return [np.sort(group) for group in groups]


def window_error(vint, difference, degree=2):
    """Each window's advance less a polynomial in Vint through every window, and its rms with the
    fit's degree + 1 parameters taken out of the degrees of freedom."""
    vint = np.asarray(vint, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if len(difference) != len(vint) or len(difference) <= degree + 1:
        raise ChainError(f"{len(difference)} windows leave no freedom to a degree-{degree} fit")
    error = difference - np.polyval(np.polyfit(vint, difference, degree), vint)
    return error, float(np.sqrt(np.sum(error ** 2) / (len(difference) - degree - 1)))


def window_events(time, taps, supply):
    """Tap crossings of one ring in order and the tap state each begins, each tap against half its
    ring's supply at that instant. With one threshold for the idle and the window, a slow idle edge
    still under way as the supply steps up read out of order. An edge that the supply's step carries
    back over its threshold and on again reads as two crossings of the same tap with none between:
    both are dropped. Any other crossing out of the ring's order fails."""
    if len(taps) != TAPS:
        raise ChainError(f"{len(taps)} taps where {TAPS} are due")
    supply = np.asarray(supply, dtype=float)
    found = []
    for tap, signal in enumerate(taps):
        relative = np.asarray(signal, dtype=float) - 0.5 * supply
        for edge in ("rise", "fall"):
            found += [(t, tap, crossing_level(tap, edge)) for t in readout.crossings(time, relative, 0.0, edge)]
    found.sort()
    kept = []
    for event in found:
        if kept and kept[-1][1] == event[1]:
            kept.pop()
        else:
            kept.append(event)
    if len(kept) < 2 * LEVELS:
        raise ChainError(f"{len(kept)} tap crossings, fewer than two ring periods")
    times = np.array([t for t, _, _ in kept])
    levels = np.array([level for _, _, level in kept])
    wrong = np.nonzero((levels[1:] - levels[:-1]) % LEVELS != 1)[0]
    if len(wrong):
        raise ChainError(f"tap crossing out of the ring's order at {times[wrong[0] + 1] * 1e9:.3f} ns")
    return times, levels


def window_figures(folder):
    """Effective window frequency of each ring at each Vint level (Hz, the mean of that level's
    windows), idle frequencies (Hz), Vint of each level (V), K from a line through every window
    (levels/V), w (level rms) and the table of windows: Vint, each ring's phase at the opening in
    levels modulo 10, and the window's error in levels."""
    folder = Path(folder)
    points = read_points(folder / "window_points.txt", ("period", "window_start", "levels", "windows", "supply"))
    try:
        wave = readout.read_columns(folder / "window_wave.txt")
        readout.require_columns(wave, [f"v(p{ring}{tap})" for ring in "pn" for tap in range(TAPS)]
                                + ["v(rp)", "v(rn)", "v(intp)", "v(intn)"])
    except (OSError, readout.ReadoutError) as error:
        raise ChainError(str(error)) from None
    period, start = points["period"], points["window_start"]
    levels, windows = int(points["levels"]), int(points["windows"])
    if levels < 3 or levels != points["levels"] or windows != points["windows"]:
        raise ChainError(f"{points['levels']:g} Vint levels in {points['windows']:g} windows")
    time = wave["time"]
    instants = [k * period + start - READ_BEFORE for k in range(1, windows + 2)]
    openings = [k * period + start for k in range(1, windows + 1)]
    if instants[-1] > time[-1]:
        raise ChainError(f"the run ends at {time[-1] * 1e9:.3f} ns, before {instants[-1] * 1e9:.3f} ns")
    per_window, result = {}, {}
    for ring in "pn":
        # the first conversion is the rings' start-up
        running = time >= period
        times, states = window_events(time[running], [wave[f"v(p{ring}{tap})"][running] for tap in range(TAPS)],
                                      wave[f"v(r{ring})"][running])
        phase = [ring_phase(times, states, at) for at in instants]
        per_window["phase_" + ring] = np.mod([ring_phase(times, states, at) for at in openings], LEVELS)
        # idle rate from whole periods between tap 0's rising crossings inside each idle stretch
        anchors = times[states == 0]
        periods, duration = 0, 0.0
        for k in range(2, windows + 2):
            inside = anchors[(anchors >= k * period + IDLE_SETTLE) & (anchors <= k * period + start)]
            if len(inside) >= 2:
                periods += len(inside) - 1
                duration += inside[-1] - inside[0]
        if 2 * periods < windows:
            raise ChainError(f"ring {ring}: {periods} whole idle periods, fewer than {windows} / 2")
        f_idle = periods / duration
        advance = np.diff(phase)
        per_window["f_" + ring] = (advance - LEVELS * f_idle * (period - T_WINDOW)) / (LEVELS * T_WINDOW)
        result["f_idle_" + ring] = f_idle
    vint = wave["v(intp)"] - wave["v(intn)"]
    per_window["vint"] = np.array([np.mean(vint[(time >= at) & (time <= at + T_WINDOW)]) for at in openings])
    groups = level_groups(per_window["vint"], levels)
    for name in ("vint", "f_p", "f_n"):
        result[name] = np.array([np.mean(per_window[name][group]) for group in groups])

    # each window's advance of ring p less ring n, in levels, about a quadratic in Vint
    difference = LEVELS * T_WINDOW * (per_window["f_p"] - per_window["f_n"])
    error, rms = window_error(per_window["vint"], difference)
    result["w"] = rms
    result["scatter"] = rms
    result["vco_gain"], _, line_rms = vco_fit(per_window["vint"], difference)
    spread = np.sum((per_window["vint"] - np.mean(per_window["vint"])) ** 2)
    result["vco_gain_sigma"] = line_rms / math.sqrt(spread)
    result["table"] = [(float(v), float(p), float(n), float(e)) for v, p, n, e in
                       zip(per_window["vint"], per_window["phase_p"], per_window["phase_n"], error)]
    return result


# NOISE ESTIMATES

def read_spectrum(path):
    """Frequency and input-referred density (V/rtHz) written by wrdata after .noise."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ChainError(f"{path}: {error.strerror}") from error
    if not lines or len(lines[0]) != 2 or lines[0][0] != "frequency":
        raise ChainError(f"{path}: no 'frequency' and spectrum header")
    if len(lines) < 10 or any(len(line) != 2 for line in lines[1:]):
        raise ChainError(f"{path}: ragged or short table")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise ChainError(f"{path}: {error}") from None
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) \
            or np.any(density < 0):
        raise ChainError(f"{path}: a value not finite, frequencies not rising or a negative density")
    return frequency, density


def integrated_noise(frequency, density, window):
    """rms of a density through an integrate-and-dump of length WINDOW: the integral of S^2 sinc^2(f T),
    which is S^2 / (2 T) for white noise."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if window <= 0:
        raise ChainError(f"integration time {window:g} s")
    if frequency[-1] * window < 20:
        raise ChainError("the spectrum ends below 20 / T, where sinc^2 still weighs")
    weighted = density ** 2 * np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(frequency))))


def comparator_figures(folder):
    """g, integration time (s) and input-referred noise (V rms) of the comparator run in FOLDER."""
    folder = Path(folder)
    points = read_points(folder / "comparator_points.txt", ("g", "t_integration"))
    if not 0 < points["t_integration"] < 5e-9:
        raise ChainError(f"integration time {points['t_integration']:g} s")
    frequency, density = read_spectrum(folder / "comparator_noise.txt")
    return {"g": points["g"], "t_integration": points["t_integration"],
            "noise": integrated_noise(frequency, density, points["t_integration"])}


def gm_figures(folder, spot=GM_SPOT):
    """Input-referred density of the gm stage at SPOT (V/rtHz) and its rms over one window (V)."""
    frequency, density = read_spectrum(Path(folder) / "gm_noise.txt")
    if not frequency[0] <= spot <= frequency[-1]:
        raise ChainError(f"{spot:g} Hz is outside the spectrum")
    return {"density": float(np.exp(np.interp(np.log(spot), np.log(frequency), np.log(density)))),
            "window": integrated_noise(frequency, density, T_WINDOW)}


# MODEL BENCH

def measure(folder, header, netlist, reltol=None):
    """Run the chain, comparator and gm-noise decks at the corner of HEADER in FOLDER. Returns
    {name: (value, source)}; reltol, when given, replaces the chain deck's own."""
    folder = Path(folder)
    results = {}

    seconds = run_deck(folder, "model_chain", CHAIN_DECK, header, netlist, reltol).cpu_s
    chain = chain_figures(folder)
    results["cpu_chain_s"] = (seconds, EXTRACTED_ARRAY)
    results["gain_t"] = (chain["gain"], EXTRACTED_ARRAY)
    results["gain_t_input"] = (chain["gain_input"], EXTRACTED_ARRAY)
    results["gain_t_step"] = (chain["gain_step"], EXTRACTED_ARRAY)
    results["zero_t"] = (chain["zero"], EXTRACTED_ARRAY)
    results["vco_gain_t"] = (chain["vco_gain"], EXTRACTED_ARRAY)
    results["vco_offset_levels"] = (chain["vco_offset"], EXTRACTED_ARRAY)
    results["window_scatter_levels"] = (chain["window_scatter"], EXTRACTED_ARRAY)
    results["sharing_t"] = (chain["sharing"], EXTRACTED_ARRAY)
    results["ring_supply_window_v"] = (chain["ring_supply"], EXTRACTED_ARRAY)
    results["c2_common_v"] = (chain["c2_common"], EXTRACTED_ARRAY)
    results["decoded_deviation_levels"] = (chain["decoded_deviation"], EXTRACTED_ARRAY)
    for n, value in enumerate(chain["advance"]):
        results[f"advance_levels_{n}"] = (value, EXTRACTED_ARRAY)
    for n, value in enumerate(chain["decoded"]):
        results[f"dvco_decoded_{n}"] = (value, EXTRACTED_ARRAY)
    for key, name in (("vin", "vin_v"), ("residue_sampled", "residue_sampled_v"), ("residue", "residue_v"),
                      ("vint", "vint_v")):
        for n, value in enumerate(chain[key]):
            results[f"{name}_{n}"] = (value, EXTRACTED_ARRAY)

    seconds = run_deck(folder, "model_comparator", COMPARATOR_DECK, header, netlist).cpu_s
    comparator = comparator_figures(folder)
    results["cpu_comparator_s"] = (seconds, SCHEMATIC)
    results["comparator_g"] = (comparator["g"], SCHEMATIC)
    results["comparator_integration_s"] = (comparator["t_integration"], SCHEMATIC)
    results["comparator_noise_estimate_v_rms"] = (comparator["noise"], ESTIMATE)

    seconds = run_deck(folder, "model_gm_noise", GM_NOISE_DECK, header, netlist,
                       params={"vsup": chain["ring_supply"]}).cpu_s
    gm = gm_figures(folder)
    results["cpu_gm_noise_s"] = (seconds, SCHEMATIC)
    results["gm_noise_estimate_v_rthz"] = (gm["density"], ESTIMATE)
    results["gm_noise_estimate_window_v_rms"] = (gm["window"], ESTIMATE)
    return {name: (float(value), source) for name, (value, source) in results.items()}
